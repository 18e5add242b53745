* tx_clock_skew: the forwarded clock's crossings against the data's at the transmit pads
* The transmit lane and the clock lane side by side, fed as in the tx_serializer deck, each pad
* pair into a receive termination. The bench (benches/plant_figures.py) reads the crossings
* from 2.6 ns, after the release at 2.37 ns, to 5 ns.

* Phase of the bench clocks: ck4_in rises td4 after ck2_in falls and ck8_in
* rises td8 after ck4_in falls, which centres the 4:2 and 2:1 sampling.
.param td4=30p td8=20p

* supply
Vdd vdd 0 {vdd}

* bench phases, high at t = 0
* Pulse delays sit 6 ps ahead of the 50% point of each falling edge.
Vck2 src_ck2 0 PULSE({vdd} 0 94p 12p 12p 238p 500p)
Vck4 src_ck4 0 PULSE({vdd} 0 {219p+td4} 12p 12p 113p 250p)
Vck8 src_ck8 0 PULSE({vdd} 0 {31.5p+td4+td8} 12p 12p 50.5p 125p)
Rck2 src_ck2 ck2_in {200*rscale}
Rck4 src_ck4 ck4_in {200*rscale}
Rck8 src_ck8 ck8_in {200*rscale}

* enable: two words running, parked, released at a ck2_in rising edge, gated again
Ven src_en 0 PWL(0 {vdd} 1370p {vdd} 1385p 0 2370p 0 2385p {vdd}
+ 7870p {vdd} 7885p 0)
Ren src_en en {1k*rscale}
Crt_en en 0 {1f*route*cscale}

* data lines
* One PRBS7 at 16 Gb/s is dealt out over d0..d7, a word per ck2_in rising
* edge, so every line carries a decimated PRBS7 and q carries the original.
Vd0 src_d0 0 PWL(
+ 0p {vdd} 1370p {vdd} 1385p 0 2370p 0 2385p {vdd} 2870p {vdd} 2885p 0 4370p 0
+ 4385p {vdd} 4870p {vdd} 4885p 0 5370p 0 5385p {vdd} 6370p {vdd} 6385p 0 7370p 0
+ 7385p {vdd} 8870p {vdd} 8885p 0)
Vd1 src_d1 0 PWL(
+ 0p {vdd} 870p {vdd} 885p 0 1370p 0 1385p {vdd} 1870p {vdd} 1885p 0 2370p 0 2385p {vdd}
+ 2870p {vdd} 2885p 0 3870p 0 3885p {vdd} 6370p {vdd} 6385p 0 6870p 0 6885p {vdd}
+ 7370p {vdd} 7385p 0)
Vd2 src_d2 0 PWL(
+ 0p 0 1370p 0 1385p {vdd} 2870p {vdd} 2885p 0 4370p 0 4385p {vdd} 4870p {vdd} 4885p 0
+ 5870p 0 5885p {vdd} 6370p {vdd} 6385p 0 7370p 0 7385p {vdd} 8370p {vdd} 8385p 0
+ 8870p 0 8885p {vdd})
Vd3 src_d3 0 PWL(
+ 0p {vdd} 370p {vdd} 385p 0 870p 0 885p {vdd} 1870p {vdd} 1885p 0 2370p 0 2385p {vdd}
+ 2870p {vdd} 2885p 0 3370p 0 3385p {vdd} 4370p {vdd} 4385p 0 4870p 0 4885p {vdd}
+ 6870p {vdd} 6885p 0 7370p 0 7385p {vdd} 8370p {vdd} 8385p 0)
Vd4 src_d4 0 PWL(
+ 0p {vdd} 370p {vdd} 385p 0 1870p 0 1885p {vdd} 2870p {vdd} 2885p 0 3370p 0 3385p {vdd}
+ 3870p {vdd} 3885p 0 4870p 0 4885p {vdd} 5370p {vdd} 5385p 0 5870p 0 5885p {vdd}
+ 7370p {vdd} 7385p 0 7870p 0 7885p {vdd})
Vd5 src_d5 0 PWL(
+ 0p {vdd} 1370p {vdd} 1385p 0 2370p 0 2385p {vdd} 3370p {vdd} 3385p 0 4370p 0
+ 4385p {vdd} 4870p {vdd} 4885p 0 5370p 0 5385p {vdd} 5870p {vdd} 5885p 0 6370p 0
+ 6385p {vdd} 6870p {vdd} 6885p 0 7370p 0 7385p {vdd})
Vd6 src_d6 0 PWL(
+ 0p {vdd} 2870p {vdd} 2885p 0 5870p 0 5885p {vdd} 6370p {vdd} 6385p 0 8870p 0
+ 8885p {vdd})
Vd7 src_d7 0 PWL(
+ 0p 0 870p 0 885p {vdd} 1870p {vdd} 1885p 0 3870p 0 3885p {vdd} 4370p {vdd} 4385p 0
+ 4870p 0 4885p {vdd} 5370p {vdd} 5385p 0 6870p 0 6885p {vdd} 8870p {vdd} 8885p 0)
Rd0 src_d0 d0 {1k*rscale}
Crt_d0 d0 0 {1f*route*cscale}
Rd1 src_d1 d1 {1k*rscale}
Crt_d1 d1 0 {1f*route*cscale}
Rd2 src_d2 d2 {1k*rscale}
Crt_d2 d2 0 {1f*route*cscale}
Rd3 src_d3 d3 {1k*rscale}
Crt_d3 d3 0 {1f*route*cscale}
Rd4 src_d4 d4 {1k*rscale}
Crt_d4 d4 0 {1f*route*cscale}
Rd5 src_d5 d5 {1k*rscale}
Crt_d5 d5 0 {1f*route*cscale}
Rd6 src_d6 d6 {1k*rscale}
Crt_d6 d6 0 {1f*route*cscale}
Rd7 src_d7 d7 {1k*rscale}
Crt_d7 d7 0 {1f*route*cscale}

* lanes on, the clock gates on en as in the serialiser deck
Vtx_en tx_en 0 {vdd}
Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck4_in ck8_in en tx_en padp padn ckq ckqb vdd 0 lane_tx
Xclock_tx ckq ckqb en tx_en ckpadp ckpadn vdd 0 clock_tx

* pads and far-end termination
Cpad_dp padp 0 {100f*cscale}
Cpad_dn padn 0 {100f*cscale}
Cpad_cp ckpadp 0 {100f*cscale}
Cpad_cn ckpadn 0 {100f*cscale}
Xterm_d padp padn ct_d vdd 0 rx_term
Xterm_c ckpadp ckpadn ct_c vdd 0 rx_term

* The lane deck's charge tolerance, shunt and pivot tolerance
.options chgtol=1e-18 rshunt=1e9 pivtol=1e-20
.tran 0.5p 5n 0 1p

.control
run
write tx_clock_skew.raw v(padp) v(padn) v(ckpadp) v(ckpadn) v(xtx.q) v(xtx.qb) v(ckq) v(ckqb) v(xtx.gp) v(xtx.gn) v(xclock_tx.cgp) v(xclock_tx.cgn)
.endc
