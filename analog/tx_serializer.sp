* 8:1 transmit serialiser with its forwarded-clock replica
.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck4_in ck8_in en q qb ckq ckqb vdd vss

* clock gates
Xgate2 ck2_in en ck2 ck2b vdd vss clk_gate
Xgate4 ck4_in en ck4 ck4b vdd vss clk_gate
Xgate8 ck8_in en ck8 ck8b vdd vss clk_gate

* 8:4 on ck2
* Inputs are paired bit-reversed so the serial order at q is d0 first, d7 last.
* The inner stages leave their qb outputs unused.
Xa0 d0 d4 ck2 ck2b a0 a0b vdd vss mux2_latch size=1
Xa1 d2 d6 ck2 ck2b a1 a1b vdd vss mux2_latch size=1
Xa2 d1 d5 ck2 ck2b a2 a2b vdd vss mux2_latch size=1
Xa3 d3 d7 ck2 ck2b a3 a3b vdd vss mux2_latch size=1

* 4:2 on ck4
Xb0 a0 a1 ck4 ck4b b0 b0b vdd vss mux2_latch size=1
Xb1 a2 a3 ck4 ck4b b1 b1b vdd vss mux2_latch size=1

* 2:1 on ck8
Xc b0 b1 ck8 ck8b q qb vdd vss mux2_latch size=2

* forwarded clock replica
* ckq is low while ck8 is low and high while ck8 is high, so it parks high
* and its first edge after release is falling, like the gated clocks.
Xck vss vdd ck8 ck8b ckq ckqb vdd vss mux2_latch size=2

Cw_ck2 ck2 vss {wire*cscale}
Cw_ck2b ck2b vss {wire*cscale}
Cw_ck4 ck4 vss {wire*cscale}
Cw_ck4b ck4b vss {wire*cscale}
Cw_ck8 ck8 vss {wire*cscale}
Cw_ck8b ck8b vss {wire*cscale}
Cw_a0 a0 vss {wire*cscale}
Cw_a1 a1 vss {wire*cscale}
Cw_a2 a2 vss {wire*cscale}
Cw_a3 a3 vss {wire*cscale}
Cw_a0b a0b vss {wire*cscale}
Cw_a1b a1b vss {wire*cscale}
Cw_a2b a2b vss {wire*cscale}
Cw_a3b a3b vss {wire*cscale}
Cw_b0 b0 vss {wire*cscale}
Cw_b1 b1 vss {wire*cscale}
Cw_b0b b0b vss {wire*cscale}
Cw_b1b b1b vss {wire*cscale}
.ends tx_serializer
