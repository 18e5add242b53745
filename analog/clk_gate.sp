* Park-high latch clock gate with a matched ck/ckb pair
.subckt clk_gate ck_in en ck ckb vdd vss

* input stage
Nckp ckn ck_in vdd vdd pmos_lvt nfin=3 l=20n $ drives the NAND and the latch clocks with 5 ps edges
Nckn ckn ck_in vss vss nmos_lvt nfin=3 l=20n $ matched to the pull-up
Nckdp ckd ckn vdd vdd pmos_lvt nfin=2 l=20n $ two latch gates only
Nckdn ckd ckn vss vss nmos_lvt nfin=2 l=20n $ matched to the pull-up

* enable latch, open while ck_in is high
* It is clocked by the node that blocks the NAND, so a change of en reaches
* the NAND only while ck_in is high and the output is held high anyway.
Nlip1 lip en vdd vdd pmos_lvt nfin=1 l=20n $ minimum, en is slow
Nlip2 enlb ckn lip vdd pmos_lvt nfin=1 l=20n $ minimum
* The series device on ck_in shuts the pull-down before ckn can open the
* NAND at the falling edge, one inverter earlier than ckd would.
Nlin3 enlb ck_in lin3 vss nmos_lvt nfin=1 l=20n $ minimum
Nlin2 lin3 ckd lin vss nmos_lvt nfin=1 l=20n $ minimum
Nlin1 lin en vss vss nmos_lvt nfin=1 l=20n $ minimum
Nlop enl enlb vdd vdd pmos_lvt nfin=2 l=20n $ drives the NAND and the keeper
Nlon enl enlb vss vss nmos_lvt nfin=2 l=20n $ matched to the pull-up
Nlfp1 lfp enl vdd vdd pmos_lvt nfin=1 l=20n $ keeper, clocked so it never fights the input
Nlfp2 enlb ckd lfp vdd pmos_lvt nfin=1 l=20n $ keeper
Nlfn2 enlb ckn lfn vss nmos_lvt nfin=1 l=20n $ keeper
Nlfn1 lfn enl vss vss nmos_lvt nfin=1 l=20n $ keeper

* gating NAND, high while ck_in is high or enl is low
Ngp1 gate ckn vdd vdd pmos_lvt nfin=3 l=20n $ rising edge of ck
Ngp2 gate enl vdd vdd pmos_lvt nfin=3 l=20n $ parks gate high
Ngn1 gate ckn gmid vss nmos_lvt nfin=5 l=20n $ stack sized so ck has 50% duty from a 50% ck_in
Ngn2 gmid enl vss vss nmos_lvt nfin=5 l=20n $ same stack

* phase splitter
* The always-on transmission gate stands in for the inverter of the other
* branch, and the weak cross-coupled pair pulls both crossings together.
Nsip gateb gate vdd vdd pmos_lvt nfin=3 l=20n $ predrives the 8-fin ck driver
Nsin gateb gate vss vss nmos_lvt nfin=3 l=20n $ matched to the pull-up
Ntgn gated vdd gate vss nmos_lvt nfin=2 l=20n $ delay equal to the inverter, under 1 ps of ck/ckb skew
Ntgp gated vss gate vdd pmos_lvt nfin=2 l=20n $ same
Nxap gated gateb vdd vdd pmos_lvt nfin=1 l=20n $ weak, aligns crossings only
Nxan gated gateb vss vss nmos_lvt nfin=1 l=20n $ weak
Nxbp gateb gated vdd vdd pmos_lvt nfin=1 l=20n $ weak
Nxbn gateb gated vss vss nmos_lvt nfin=1 l=20n $ weak

* output drivers
Nckop ck gateb vdd vdd pmos_lvt nfin=8 l=20n $ about 80 fins of latch clock gates at 6 ps edges
Nckon ck gateb vss vss nmos_lvt nfin=8 l=20n $ same load
Nckbp ckb gated vdd vdd pmos_lvt nfin=8 l=20n $ same load on ckb
Nckbn ckb gated vss vss nmos_lvt nfin=8 l=20n $ same load on ckb

Cw_ckn ckn vss {wire*cscale}
Cw_ckd ckd vss {wire*cscale}
Cw_lip lip vss {wire*cscale}
Cw_lin lin vss {wire*cscale}
Cw_lin3 lin3 vss {wire*cscale}
Cw_enlb enlb vss {wire*cscale}
Cw_enl enl vss {wire*cscale}
Cw_lfp lfp vss {wire*cscale}
Cw_lfn lfn vss {wire*cscale}
Cw_gate gate vss {wire*cscale}
Cw_gmid gmid vss {wire*cscale}
Cw_gateb gateb vss {wire*cscale}
Cw_gated gated vss {wire*cscale}
.ends clk_gate
