* Transmit data lane: serialiser, data driver and its loop
.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck4_in ck8_in ck_en tx_en tx_en_b padp padn ckq ckqb vdd vss

* ckq and ckqb feed the group's clock_tx from the lane that hosts it, and stay unloaded elsewhere
xser d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck4_in ck8_in ck_en q qb ckq ckqb vdd vss tx_serializer

* data
xpre q qb gp gn vdd vss predriver
xdrv gp gn padp padn tailg tx_en vdd vss cml_driver
xcm padp padn tx_en tx_en_b vref tailg vdd vss cm_loop

* The lane keeps a reference of its own, because its pad hold resistors return their charge to
* vref at every gating, and Cdec_ref is sized for one lane's pads.
xref vdd vref vbias vdd vss ref_gen

Cw_q q vss {wire*cscale}
Cw_qb qb vss {wire*cscale}
Cw_ckq ckq vss {wire*cscale}
Cw_ckqb ckqb vss {wire*cscale}
Cw_gp gp vss {wire*cscale}
Cw_gn gn vss {wire*cscale}
Cw_tailg tailg vss {wire*cscale}
Cw_vref vref vss {wire*cscale}
Cw_vbias vbias vss {wire*cscale}
.ends lane_tx
