* Transmit lane: serialiser, data driver and forwarded clock driver
.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck4_in ck8_in ck_en tx_en tx_en_b padp padn ckpadp ckpadn vdd vdd_clk vss

xser d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck4_in ck8_in ck_en q qb ckq ckqb vdd vss tx_serializer

* data
xpre q qb gp gn vdd vss predriver
xdrv gp gn padp padn tailg tx_en vdd vss cml_driver
xcm padp padn tx_en tx_en_b vref tailg vdd vss cm_loop

* forwarded clock
xprec ckq ckqb cgp cgn vdd_clk vss predriver
xdrvc cgp cgn ckpadp ckpadn ctailg tx_en vdd_clk vss cml_driver
xcmc ckpadp ckpadn tx_en tx_en_b vref ctailg vdd_clk vss cm_loop

* clock park pair, a quarter of the clock driver against it until the first clock cycle
xparkg ckq ckqb ck_en ckp ckpb vdd_clk vss clk_park_gate
* Scaled to 0.35 of the clock predriver, not a quarter: the 2-fin first stage of a quarter is
* slowed by its wire, and with the pass gate in front the park gates crossed 3.5 ps late.
xprep ckp ckpb pgp pgn vdd_clk vss predriver size=0.35
xpark pgp pgn ckpadp ckpadn ctailg vss clk_park_pair

* references stay on through idle
xref vdd_clk vref vbias vdd_clk vss ref_gen

Cw_q q vss {wire*cscale}
Cw_qb qb vss {wire*cscale}
Cw_ckq ckq vss {wire*cscale}
Cw_ckqb ckqb vss {wire*cscale}
Cw_gp gp vss {wire*cscale}
Cw_gn gn vss {wire*cscale}
Cw_cgp cgp vss {wire*cscale}
Cw_cgn cgn vss {wire*cscale}
Cw_ckp ckp vss {wire*cscale}
Cw_ckpb ckpb vss {wire*cscale}
Cw_pgp pgp vss {wire*cscale}
Cw_pgn pgn vss {wire*cscale}
Cw_tailg tailg vss {wire*cscale}
Cw_ctailg ctailg vss {wire*cscale}
Cw_vref vref vss {wire*cscale}
Cw_vbias vbias vss {wire*cscale}
.ends lane_tx
