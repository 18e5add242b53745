* 1:8 deserialiser, light data flip-flops and static word clock dividers
.subckt rx_deser e o ck_e ck_o ck_div q0 q1 q2 q3 q4 q5 q6 q7 ck_word vdd vss

* Dividers by 2 and 4 keep the word boundary through any idle with no clock, so they stay static
* and have no reset.
xdiv2 div2_n ck_div div2 div2_n vdd vss dff_static
xdiv4 div4_n div2 div4 div4_n vdd vss dff_static

* The ripple /4 lags ck_div by two clock-to-q delays. Retiming it on ck_div brings the word
* clock edge back to one clock-to-q, between two ck_o shifts of the data below.
xword_ck div4 ck_div ck_word word_ck_n vdd vss dff_static

* even decisions
* The even decision is taken on ck_e first because the slicer changes it just after that edge,
* and every later shift runs on ck_o, away from the word clock edge. The data flip-flops keep
* their bits through a clock parked high, so the first word after an idle starts with bits
* decided before it.
xe0 e ck_e e0 vdd vss dff_tspc
xe1 e0 ck_o e1 vdd vss dff_tspc
xe2 e1 ck_o e2 vdd vss dff_tspc
xe3 e2 ck_o e3 vdd vss dff_tspc
xe4 e3 ck_o e4 vdd vss dff_tspc

* odd decisions
xo0 o ck_o o0 vdd vss dff_tspc
xo1 o0 ck_o o1 vdd vss dff_tspc
xo2 o1 ck_o o2 vdd vss dff_tspc
xo3 o2 ck_o o3 vdd vss dff_tspc

* word register, q0 earliest
xq0 e4 ck_word q0 vdd vss dff_tspc
xq1 o3 ck_word q1 vdd vss dff_tspc
xq2 e3 ck_word q2 vdd vss dff_tspc
xq3 o2 ck_word q3 vdd vss dff_tspc
xq4 e2 ck_word q4 vdd vss dff_tspc
xq5 o1 ck_word q5 vdd vss dff_tspc
xq6 e1 ck_word q6 vdd vss dff_tspc
xq7 o0 ck_word q7 vdd vss dff_tspc

* wire loads
* The inputs and clocks carry theirs at the level above. The word clock and the outputs are
* driven here, so theirs are counted here.
Cw_ck_word ck_word vss {wire*cscale}
Cw_div2 div2 vss {wire*cscale}
Cw_div2_n div2_n vss {wire*cscale}
Cw_div4 div4 vss {wire*cscale}
Cw_div4_n div4_n vss {wire*cscale}
Cw_word_ck_n word_ck_n vss {wire*cscale}
Cw_e0 e0 vss {wire*cscale}
Cw_e1 e1 vss {wire*cscale}
Cw_e2 e2 vss {wire*cscale}
Cw_e3 e3 vss {wire*cscale}
Cw_e4 e4 vss {wire*cscale}
Cw_o0 o0 vss {wire*cscale}
Cw_o1 o1 vss {wire*cscale}
Cw_o2 o2 vss {wire*cscale}
Cw_o3 o3 vss {wire*cscale}
Cw_q0 q0 vss {wire*cscale}
Cw_q1 q1 vss {wire*cscale}
Cw_q2 q2 vss {wire*cscale}
Cw_q3 q3 vss {wire*cscale}
Cw_q4 q4 vss {wire*cscale}
Cw_q5 q5 vss {wire*cscale}
Cw_q6 q6 vss {wire*cscale}
Cw_q7 q7 vss {wire*cscale}
.ends rx_deser
