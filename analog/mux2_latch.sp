* Static 2:1 latch multiplexer, both inputs taken on the falling clock edge
.subckt mux2_latch d0 d1 ck ckb q vdd vss size=1
* size scales the signal path, the keepers stay at one fin

* d0 latch, open while ck is high
Na0p1 a0p d0 vdd vdd pmos_lvt nfin={size} l=20n $ input stage, d-to-q well inside a quarter bit
Na0p2 x0 ckb a0p vdd pmos_lvt nfin={size} l=20n $ input stage
Na0n2 x0 ck a0n vss nmos_lvt nfin={size} l=20n $ input stage
Na0n1 a0n d0 vss vss nmos_lvt nfin={size} l=20n $ input stage
Ny0p y0 x0 vdd vdd pmos_lvt nfin={size} l=20n $ drives the mux stack and the keeper
Ny0n y0 x0 vss vss nmos_lvt nfin={size} l=20n $ matched to the pull-up
Nf0p1 f0p y0 vdd vdd pmos_lvt nfin=1 l=20n $ keeper, clocked so it never fights the input
Nf0p2 x0 ck f0p vdd pmos_lvt nfin=1 l=20n $ keeper
Nf0n2 x0 ckb f0n vss nmos_lvt nfin=1 l=20n $ keeper
Nf0n1 f0n y0 vss vss nmos_lvt nfin=1 l=20n $ keeper

* d1 latch, open while ck is high
Na1p1 a1p d1 vdd vdd pmos_lvt nfin={size} l=20n $ input stage, d-to-q well inside a quarter bit
Na1p2 x1 ckb a1p vdd pmos_lvt nfin={size} l=20n $ input stage
Na1n2 x1 ck a1n vss nmos_lvt nfin={size} l=20n $ input stage
Na1n1 a1n d1 vss vss nmos_lvt nfin={size} l=20n $ input stage
Ny1p y1 x1 vdd vdd pmos_lvt nfin={size} l=20n $ drives the retiming latch and the keeper
Ny1n y1 x1 vss vss nmos_lvt nfin={size} l=20n $ matched to the pull-up
Nf1p1 f1p y1 vdd vdd pmos_lvt nfin=1 l=20n $ keeper, clocked so it never fights the input
Nf1p2 x1 ck f1p vdd pmos_lvt nfin=1 l=20n $ keeper
Nf1n2 x1 ckb f1n vss nmos_lvt nfin=1 l=20n $ keeper
Nf1n1 f1n y1 vss vss nmos_lvt nfin=1 l=20n $ keeper

* d1 retiming latch, open while ck is low
Na2p1 a2p y1 vdd vdd pmos_lvt nfin={size} l=20n $ input stage, d-to-q well inside a quarter bit
Na2p2 x2 ck a2p vdd pmos_lvt nfin={size} l=20n $ input stage
Na2n2 x2 ckb a2n vss nmos_lvt nfin={size} l=20n $ input stage
Na2n1 a2n y1 vss vss nmos_lvt nfin={size} l=20n $ input stage
Ny2p y2 x2 vdd vdd pmos_lvt nfin={size} l=20n $ drives the mux stack and the keeper
Ny2n y2 x2 vss vss nmos_lvt nfin={size} l=20n $ matched to the pull-up
Nf2p1 f2p y2 vdd vdd pmos_lvt nfin=1 l=20n $ keeper, clocked so it never fights the input
Nf2p2 x2 ckb f2p vdd pmos_lvt nfin=1 l=20n $ keeper
Nf2n2 x2 ck f2n vss nmos_lvt nfin=1 l=20n $ keeper
Nf2n1 f2n y2 vss vss nmos_lvt nfin=1 l=20n $ keeper

* output mux, d0 while ck is low and d1 while ck is high
Nm0p1 m0p y0 vdd vdd pmos_lvt nfin={2*size} l=20n $ output stack, twice the latch so q edges stay near 4 ps
Nm0p2 mux ck m0p vdd pmos_lvt nfin={2*size} l=20n $ output stack
Nm0n2 mux ckb m0n vss nmos_lvt nfin={2*size} l=20n $ output stack
Nm0n1 m0n y0 vss vss nmos_lvt nfin={2*size} l=20n $ output stack
Nm1p1 m1p y2 vdd vdd pmos_lvt nfin={2*size} l=20n $ output stack, twice the latch so q edges stay near 4 ps
Nm1p2 mux ckb m1p vdd pmos_lvt nfin={2*size} l=20n $ output stack
Nm1n2 mux ck m1n vss nmos_lvt nfin={2*size} l=20n $ output stack
Nm1n1 m1n y2 vss vss nmos_lvt nfin={2*size} l=20n $ output stack
Nqp q mux vdd vdd pmos_lvt nfin={2*size} l=20n $ about 1.5 fF of predriver input at size 2
Nqn q mux vss vss nmos_lvt nfin={2*size} l=20n $ matched to the pull-up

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
Cw_m0p m0p vss {wire*cscale}
Cw_m0n m0n vss {wire*cscale}
Cw_m1p m1p vss {wire*cscale}
Cw_m1n m1n vss {wire*cscale}
Cw_mux mux vss {wire*cscale}
.ends mux2_latch
