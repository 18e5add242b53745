* dff_tspc_park: state held through a 1 us park with the clock high, as the deserialiser parks

.subckt bench_inv a y vdd vss
Xp y a vdd vdd plvt nfin=8 l=20n
Xn y a vss vss nlvt nfin=8 l=20n
.ends bench_inv

* the data input of a word register flop
.subckt load_in a vdd vss
Xp y a vdd vdd plvt nfin=2 l=20n
Xn y a vss vss nlvt nfin=1 l=20n
Cw_y y vss {wire*cscale}
.ends load_in

vvdd vdd 0 {vdd}
vvss vss 0 0
vhigh vdd_high 0 {vdd}
vlow vdd_low 0 {vdd}

* four rising edges at 8 GHz, then the clock parks high from 475 ps on
vck_src ck_src vss pwl(0 {vdd} 92.5p {vdd} 107.5p 0 140p 0 155p {vdd} 217.5p {vdd} 232.5p 0 265p 0
+ 280p {vdd} 342.5p {vdd} 357.5p 0 390p 0 405p {vdd} 467.5p {vdd} 482.5p 0)
xckdrv ck_src ck vdd vss bench_inv

* one flop holds a one and one a zero, each on its own supply
rdhigh vdd dhigh {1k*rscale}
rdlow dlow vss {1k*rscale}
xhigh dhigh ck qhigh vdd_high vss dff_tspc
xlow dlow ck qlow vdd_low vss dff_tspc
xloadhigh qhigh vdd vss load_in
xloadlow qlow vdd vss load_in

* As in the lane: 1 Gohm shunts for the nodes with no DC path, and a 1 ns step through the park
.options method=trap reltol=0.001 chgtol=1e-18 trtol=14 rshunt=1e9

.control
set noaskquit
tran 1p 1u 0 1n
let supply = v(vdd)[0]
meas tran high_min min v(qhigh) from=0.6n to=1u
meas tran low_max max v(qlow) from=0.6n to=1u
meas tran i_high find i(vhigh) at=0.999u
meas tran i_low find i(vlow) at=0.999u
let park_q_move_mv = 1e3 * max(supply - high_min, low_max)
let park_current_na = -1e9 * min(i_high, i_low)
print park_q_move_mv park_current_na
.endc
