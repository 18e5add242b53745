* Transmit lane: serialiser, data driver and forwarded clock driver
.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b
+ ck2_in ck4_in ck8_in ck_en tx_en tx_en_b padp padn ckpadp ckpadn vdd vdd_clk vss

xser d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b ck2_in ck4_in ck8_in ck_en
+ q qb ckq ckqb vdd vss tx_serializer

* data
xpre q qb gp gn vdd vss predriver
xdrv gp gn padp padn tailg tx_en vdd vss cml_driver
xcm padp padn tx_en tx_en_b vref tailg vdd vss cm_loop

* forwarded clock
xprec ckq ckqb cgp cgn vdd_clk vss predriver
xdrvc cgp cgn ckpadp ckpadn ctailg tx_en vdd_clk vss cml_driver
xcmc ckpadp ckpadn tx_en tx_en_b vref ctailg vdd_clk vss cm_loop

* references stay on through idle
xref vdd_clk vref vbias vdd_clk vss ref_gen
.ends lane_tx
