* 1:8 deserialiser and word clock dividers, static flip-flops only
.subckt rx_deser e o ck_e ck_o ck_div q0 q1 q2 q3 q4 q5 q6 q7 ck_word vdd vss

* dividers by 2 and 4, no reset
xdiv2 div2_n ck_div div2 div2_n vdd vss dff_static
xdiv4 div4_n div2 div4 div4_n vdd vss dff_static

* The ripple /4 lags ck_div by two clock-to-q delays. Retiming it on ck_div brings the word
* clock edge back to one clock-to-q, midway between two ck_o shifts of the data below.
xword_ck div4 ck_div ck_word word_ck_n vdd vss dff_static

* Every shift runs on ck_o, half a period away from the word clock edge. The even decision is
* taken on ck_e first because the slicer changes it just after that edge.
xe0 e ck_e e0 e0_n vdd vss dff_static
xe1 e0 ck_o e1 e1_n vdd vss dff_static
xe2 e1 ck_o e2 e2_n vdd vss dff_static
xe3 e2 ck_o e3 e3_n vdd vss dff_static
xe4 e3 ck_o e4 e4_n vdd vss dff_static

* odd decisions
xo0 o ck_o o0 o0_n vdd vss dff_static
xo1 o0 ck_o o1 o1_n vdd vss dff_static
xo2 o1 ck_o o2 o2_n vdd vss dff_static
xo3 o2 ck_o o3 o3_n vdd vss dff_static

* word register, q0 earliest
xq0 e4 ck_word q0 q0_n vdd vss dff_static
xq1 o3 ck_word q1 q1_n vdd vss dff_static
xq2 e3 ck_word q2 q2_n vdd vss dff_static
xq3 o2 ck_word q3 q3_n vdd vss dff_static
xq4 e2 ck_word q4 q4_n vdd vss dff_static
xq5 o1 ck_word q5 q5_n vdd vss dff_static
xq6 e1 ck_word q6 q6_n vdd vss dff_static
xq7 o0 ck_word q7 q7_n vdd vss dff_static
.ends rx_deser
