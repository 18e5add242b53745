* Receive lane: terminations, preamps, slicers, clock path and deserialiser
.subckt lane_rx padp padn ckpadp ckpadn rx_en
+ te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6 dcc0 dcc1 dcc2 dcc3
+ sk0 sk1 sk2 sk3 sk4 sk5 q0 q1 q2 q3 q4 q5 q6 q7 ck_word ck16 ck16b vdd vdd_clk vss

* terminations and bias
xterm padp padn ct vdd vss rx_term
xtermc ckpadp ckpadn cct vdd_clk vss rx_term
xref vdd_clk vref vbias vdd_clk vss ref_gen

* data slicers
xpre padp padn rx_en dp dn vbias vdd vss preamp
xtde te0 te1 te2 te3 te4 te5 te6 tep ten vdd vss trim_dac
xtdo to0 to1 to2 to3 to4 to5 to6 top ton vdd vss trim_dac
xse dp dn ck_e tep ten ep en vdd vss strongarm
xso dp dn ck_o top ton op on vdd vss strongarm

* clock path, shared part
xprec ckpadp ckpadn rx_en cp cn vbias vdd_clk vss preamp
xc2c cp cn rx_en dcc0 dcc1 dcc2 dcc3 ck ckb vdd_clk vss cml2cmos
xdist ck ckb ck16 ck16b vdd_clk vss clk_dist

* clock path, this lane
xdsk ck16 sk0 sk1 sk2 sk3 sk4 sk5 ckd vdd vss deskew_line
xdskb ck16b sk0 sk1 sk2 sk3 sk4 sk5 ckdb vdd vss deskew_line
xbuf ckd ckdb ck_e ck_o ck_div vdd vss clk_buf

xdes ep op ck_e ck_o ck_div q0 q1 q2 q3 q4 q5 q6 q7 ck_word vdd vss rx_deser
.ends lane_rx
