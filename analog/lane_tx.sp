* Transmit data lane: serialiser, data driver and its loop
.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck4_in ck8_in ck_en tx_en padp padn ckq ckqb vdd vss

* ckq and ckqb feed the group's clock_tx from the lane that hosts it, and stay unloaded elsewhere
xser d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck4_in ck8_in ck_en q qb ckq ckqb vdd vss tx_serializer

* enables from tx_en, en_b ahead of en on both edges
xen tx_en en en_b vdd vss enable_buf

* data
xpre q qb gp gn vdd vss predriver
xdrv gp gn padp padn tailg en vdd vss cml_driver
xcm padp padn en en_b vref tailg vdd vss cm_loop

* The lane keeps a reference of its own, because its pad hold resistors return their charge to
* vref at every gating, and Cdec_ref is sized for one lane's pads.
xref vdd vref vbias vdd vss ref_gen

Cw_q q vss {wire*cscale}
Cw_qb qb vss {wire*cscale}
* The replica's ckq and ckqb also drive the clock lane's park gate, about 1 fF that q and qb do
* not carry, and the forwarded clock left the pads 4 to 6 ps after the data (tx_skew bench). At
* about 5 ps a fF on q, 0.5 fF leaves the clock's rising edge 2.1 to 2.5 ps and its falling edge
* -1.1 to +1.7 ps behind the data at tt, ss and ff, which centres the even and odd slicers about
* the clock's own duty error at the far end.
Cmatch_q q vss {0.5f*cscale}
Cmatch_qb qb vss {0.5f*cscale}
Cw_ckq ckq vss {wire*cscale}
Cw_ckqb ckqb vss {wire*cscale}
Cw_en en vss {wire*cscale}
Cw_en_b en_b vss {wire*cscale}
Cw_gp gp vss {wire*cscale}
Cw_gn gn vss {wire*cscale}
Cw_tailg tailg vss {wire*cscale}
Cw_vref vref vss {wire*cscale}
Cw_vbias vbias vss {wire*cscale}
.ends lane_tx
