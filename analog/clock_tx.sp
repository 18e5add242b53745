* Transmit clock lane of the group: forwarded clock driver, its loop, park pair and reference
.subckt clock_tx ckq ckqb ck_en clock_tx_en ckpadp ckpadn vdd vss

* The 8 GHz replica stage stays in the hosting lane's serialiser (ckq, ckqb), on the group's gated
* ck8 and never on tx_en. Taken out, it would need a clock gate of its own, which moves the data
* tree's ck8 load and the data to clock skew that the lane is timed on.

* enables from clock_tx_en, en_b ahead of en on both edges
xen clock_tx_en en en_b vdd vss enable_buf

* driver and loop
xprec ckq ckqb cgp cgn vdd vss predriver
xdrvc cgp cgn ckpadp ckpadn ctailg en vdd vss cml_driver
xcmc ckpadp ckpadn en en_b vref ctailg vdd vss cm_loop

* park pair, a quarter of the clock driver against it until the first clock cycle
xparkg ckq ckqb ck_en ckp ckpb vdd vss clk_park_gate
* Scaled to 0.35 of the clock predriver, not a quarter: the 2-fin first stage of a quarter is
* slowed by its wire, and with the pass gate in front the park gates crossed 3.5 ps late.
xprep ckp ckpb pgp pgn vdd vss predriver size=0.35
xpark pgp pgn ckpadp ckpadn ctailg vss clk_park_pair

* reference, on through idle
xref vdd vref vbias vdd vss ref_gen

Cw_en en vss {wire*cscale}
Cw_en_b en_b vss {wire*cscale}
Cw_cgp cgp vss {wire*cscale}
Cw_cgn cgn vss {wire*cscale}
Cw_ckp ckp vss {wire*cscale}
Cw_ckpb ckpb vss {wire*cscale}
Cw_pgp pgp vss {wire*cscale}
Cw_pgn pgn vss {wire*cscale}
Cw_ctailg ctailg vss {wire*cscale}
Cw_vref vref vss {wire*cscale}
Cw_vbias vbias vss {wire*cscale}
.ends clock_tx
