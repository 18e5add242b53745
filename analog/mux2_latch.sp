* Static 2:1 latch multiplexer with complementary outputs, both inputs taken on the falling clock edge
.subckt mux2_latch d0 d1 ck ckb q qb vdd vss size=1
* size scales the signal path, the keepers stay at one fin

* d0 latch, open while ck is high
Xa0p1 a0p d0 vdd vdd plvt nfin={size} l=20n $ input stage, d-to-q well inside a quarter bit
Xa0p2 x0 ckb a0p vdd plvt nfin={size} l=20n $ input stage
Xa0n2 x0 ck a0n vss nlvt nfin={size} l=20n $ input stage
Xa0n1 a0n d0 vss vss nlvt nfin={size} l=20n $ input stage
Xy0p y0 x0 vdd vdd plvt nfin={size} l=20n $ drives the qb stack and the keeper
Xy0n y0 x0 vss vss nlvt nfin={size} l=20n $ matched to the pull-up
Xf0p1 f0p y0 vdd vdd plvt nfin=1 l=20n $ keeper, clocked so it never fights the input
Xf0p2 x0 ck f0p vdd plvt nfin=1 l=20n $ keeper
Xf0n2 x0 ckb f0n vss nlvt nfin=1 l=20n $ keeper
Xf0n1 f0n y0 vss vss nlvt nfin=1 l=20n $ keeper

* d1 latch, open while ck is high
Xa1p1 a1p d1 vdd vdd plvt nfin={size} l=20n $ input stage, d-to-q well inside a quarter bit
Xa1p2 x1 ckb a1p vdd plvt nfin={size} l=20n $ input stage
Xa1n2 x1 ck a1n vss nlvt nfin={size} l=20n $ input stage
Xa1n1 a1n d1 vss vss nlvt nfin={size} l=20n $ input stage
Xy1p y1 x1 vdd vdd plvt nfin={size} l=20n $ drives the retiming latch and the keeper
Xy1n y1 x1 vss vss nlvt nfin={size} l=20n $ matched to the pull-up
Xf1p1 f1p y1 vdd vdd plvt nfin=1 l=20n $ keeper, clocked so it never fights the input
Xf1p2 x1 ck f1p vdd plvt nfin=1 l=20n $ keeper
Xf1n2 x1 ckb f1n vss nlvt nfin=1 l=20n $ keeper
Xf1n1 f1n y1 vss vss nlvt nfin=1 l=20n $ keeper

* d1 retiming latch, open while ck is low
Xa2p1 a2p y1 vdd vdd plvt nfin={size} l=20n $ input stage, d-to-q well inside a quarter bit
Xa2p2 x2 ck a2p vdd plvt nfin={size} l=20n $ input stage
Xa2n2 x2 ckb a2n vss nlvt nfin={size} l=20n $ input stage
Xa2n1 a2n y1 vss vss nlvt nfin={size} l=20n $ input stage
Xy2p y2 x2 vdd vdd plvt nfin={size} l=20n $ drives the qb stack and the keeper
Xy2n y2 x2 vss vss nlvt nfin={size} l=20n $ matched to the pull-up
Xf2p1 f2p y2 vdd vdd plvt nfin=1 l=20n $ keeper, clocked so it never fights the input
Xf2p2 x2 ckb f2p vdd plvt nfin=1 l=20n $ keeper
Xf2n2 x2 ck f2n vss nlvt nfin=1 l=20n $ keeper
Xf2n1 f2n y2 vss vss nlvt nfin=1 l=20n $ keeper

* output muxes, d0 while ck is low and d1 while ck is high
* Both muxes switch on the clock edge from levels that settled half a period
* earlier, so q and qb stay complementary and their skew is the mux mismatch.
* q is driven from x0 and x2, which only the keepers hold while selected.
* They must drive gates only, because a pass gate would share their charge.
Xq0p1 q0p x0 vdd vdd plvt nfin={3*size} l=20n $ output stack, 3:2 so the stacked pull-up matches the pull-down
Xq0p2 q ck q0p vdd plvt nfin={3*size} l=20n $ output stack
Xq0n2 q ckb q0n vss nlvt nfin={2*size} l=20n $ output stack
Xq0n1 q0n x0 vss vss nlvt nfin={2*size} l=20n $ output stack, q edges near 6 ps into the predriver at size 2
Xq1p1 q1p x2 vdd vdd plvt nfin={3*size} l=20n $ output stack
Xq1p2 q ckb q1p vdd plvt nfin={3*size} l=20n $ output stack
Xq1n2 q ck q1n vss nlvt nfin={2*size} l=20n $ output stack
Xq1n1 q1n x2 vss vss nlvt nfin={2*size} l=20n $ output stack
Xb0p1 b0p y0 vdd vdd plvt nfin={3*size} l=20n $ same stack as q, so the loads and edges match
Xb0p2 qb ck b0p vdd plvt nfin={3*size} l=20n $ same as q
Xb0n2 qb ckb b0n vss nlvt nfin={2*size} l=20n $ same as q
Xb0n1 b0n y0 vss vss nlvt nfin={2*size} l=20n $ same as q
Xb1p1 b1p y2 vdd vdd plvt nfin={3*size} l=20n $ same as q
Xb1p2 qb ckb b1p vdd plvt nfin={3*size} l=20n $ same as q
Xb1n2 qb ck b1n vss nlvt nfin={2*size} l=20n $ same as q
Xb1n1 b1n y2 vss vss nlvt nfin={2*size} l=20n $ same as q

Cw_a0p a0p vss {wire*cscale}
Cw_a0n a0n vss {wire*cscale}
Cw_x0 x0 vss {wire*cscale}
Cw_y0 y0 vss {wire*cscale}
Cw_f0p f0p vss {wire*cscale}
Cw_f0n f0n vss {wire*cscale}
Cw_a1p a1p vss {wire*cscale}
Cw_a1n a1n vss {wire*cscale}
Cw_x1 x1 vss {wire*cscale}
Cw_y1 y1 vss {wire*cscale}
Cw_f1p f1p vss {wire*cscale}
Cw_f1n f1n vss {wire*cscale}
Cw_a2p a2p vss {wire*cscale}
Cw_a2n a2n vss {wire*cscale}
Cw_x2 x2 vss {wire*cscale}
Cw_y2 y2 vss {wire*cscale}
Cw_f2p f2p vss {wire*cscale}
Cw_f2n f2n vss {wire*cscale}
Cw_q0p q0p vss {wire*cscale}
Cw_q0n q0n vss {wire*cscale}
Cw_q1p q1p vss {wire*cscale}
Cw_q1n q1n vss {wire*cscale}
Cw_b0p b0p vss {wire*cscale}
Cw_b0n b0n vss {wire*cscale}
Cw_b1p b1p vss {wire*cscale}
Cw_b1n b1n vss {wire*cscale}
.ends mux2_latch
