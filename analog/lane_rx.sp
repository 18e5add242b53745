* Receive data lane: termination, preamp, slicers, the lane's clock from ck16, and deserialiser
.subckt lane_rx padp padn rx_en
+ te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6
+ sk0 sk1 sk2 sk3 sk4 sk5 dcl0 dcl1 dcl2 dcl3 dcl4 q0 q1 q2 q3 q4 q5 q6 q7 ck_word ck16 vdd vdd_clk vss

* termination and bias
xterm padp padn ct vdd vss rx_term
xref vdd vref vbias vdd vss ref_gen

* data slicers
xpre padp padn rx_en dp dn vbias vdd vss preamp
xtde te0 te1 te2 te3 te4 te5 te6 tep ten vdd vss trim_dac
xtdo to0 to1 to2 to3 to4 to5 to6 top ton vdd vss trim_dac
xse dp dn ck_e tep ten ep en vdd vss strongarm
xso dp dn ck_o top ton op on vdd vss strongarm

* lane clock from the group's ck16
* vdd_clk is the lane's own clock supply pin, straight to the receive die supply like the group's.
* The line and splitter run whatever rx_en does, so a disabled lane still loads ck16 as in use.
xdsk ck16 sk0 sk1 sk2 sk3 sk4 sk5 ckd vdd_clk vss deskew_line
xbuf ckd dcl0 dcl1 dcl2 dcl3 dcl4 ck_e ck_o ck_div vdd_clk vss clk_buf

xdes ep op ck_e ck_o ck_div q0 q1 q2 q3 q4 q5 q6 q7 ck_word vdd vss rx_deser

* wire, with route estimates from the preamp to both slicers and on the slicer clocks
Crt_dp dp vss {1f*route*cscale}
Crt_dn dn vss {1f*route*cscale}
Crt_ck_e ck_e vss {1f*route*cscale}
Crt_ck_o ck_o vss {1f*route*cscale}
Cw_ct ct vss {wire*cscale}
Cw_vref vref vss {wire*cscale}
Cw_vbias vbias vss {wire*cscale}
Cw_tep tep vss {wire*cscale}
Cw_ten ten vss {wire*cscale}
Cw_top top vss {wire*cscale}
Cw_ton ton vss {wire*cscale}
Cw_ep ep vss {wire*cscale}
Cw_en en vss {wire*cscale}
Cw_op op vss {wire*cscale}
Cw_on on vss {wire*cscale}
Cw_ckd ckd vss {wire*cscale}
Cw_ck_div ck_div vss {wire*cscale}
.ends lane_rx
