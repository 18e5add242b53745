* Park-high latch clock gate with a matched ck/ckb pair
.subckt clk_gate ck_in en ck ckb vdd vss

* input stage
Xckp ckn ck_in vdd vdd plvt nfin=3 l=20n $ drives the NAND and the latch clocks with 5 ps edges
Xckn ckn ck_in vss vss nlvt nfin=3 l=20n $ matched to the pull-up
Xckdp ckd ckn vdd vdd plvt nfin=2 l=20n $ two latch gates only
Xckdn ckd ckn vss vss nlvt nfin=2 l=20n $ matched to the pull-up

* enable latch, open while ck_in is high
* It is clocked by the node that blocks the NAND, so a change of en reaches
* the NAND only while ck_in is high and the output is held high anyway.
Xlip1 lip en vdd vdd plvt nfin=2 l=20n $ gating edge, widened with the release stack's drain load
Xlip2 enlb ckn lip vdd plvt nfin=2 l=20n $ same stack
* The series device on ck_in shuts the pull-down before ckn can open the
* NAND at the falling edge, one inverter earlier than ckd would.
* The release must pass between ckd rising and ck_in falling, under 50 ps
* in the ck8 gate, so the three-high stack is 3 fins wide. With 1 fin the
* ck8 gate at ss with doubled wire let its first pulse go.
Xlin3 enlb ck_in lin3 vss nlvt nfin=3 l=20n $ release stack, enl 14 ps ahead of ck_in at ss 2x
Xlin2 lin3 ckd lin vss nlvt nfin=3 l=20n $ release stack
Xlin1 lin en vss vss nlvt nfin=3 l=20n $ release stack
Xlop enl enlb vdd vdd plvt nfin=2 l=20n $ drives the NAND and the keeper
Xlon enl enlb vss vss nlvt nfin=2 l=20n $ matched to the pull-up
Xlfp1 lfp enl vdd vdd plvt nfin=1 l=20n $ keeper, clocked so it never fights the input
Xlfp2 enlb ckd lfp vdd plvt nfin=1 l=20n $ keeper
Xlfn2 enlb ckn lfn vss nlvt nfin=1 l=20n $ keeper
Xlfn1 lfn enl vss vss nlvt nfin=1 l=20n $ keeper

* gating NAND, high while ck_in is high or enl is low
Xgp1 gate ckn vdd vdd plvt nfin=3 l=20n $ rising edge of ck
Xgp2 gate enl vdd vdd plvt nfin=3 l=20n $ parks gate high
Xgn1 gate ckn gmid vss nlvt nfin=5 l=20n $ stack sized so ck has 50% duty from a 50% ck_in
Xgn2 gmid enl vss vss nlvt nfin=5 l=20n $ same stack

* phase splitter
* The always-on transmission gate stands in for the inverter of the other
* branch, and the weak cross-coupled pair pulls both crossings together.
Xsip gateb gate vdd vdd plvt nfin=3 l=20n $ predrives the 8-fin ck driver
Xsin gateb gate vss vss nlvt nfin=3 l=20n $ matched to the pull-up
Xtgn gated vdd gate vss nlvt nfin=2 l=20n $ delay equal to the inverter, under 1 ps of ck/ckb skew
Xtgp gated vss gate vdd plvt nfin=2 l=20n $ same
Xxap gated gateb vdd vdd plvt nfin=1 l=20n $ weak, aligns crossings only
Xxan gated gateb vss vss nlvt nfin=1 l=20n $ weak
Xxbp gateb gated vdd vdd plvt nfin=1 l=20n $ weak
Xxbn gateb gated vss vss nlvt nfin=1 l=20n $ weak

* output drivers
Xckop ck gateb vdd vdd plvt nfin=8 l=20n $ about 80 fins of latch clock gates at 6 ps edges
Xckon ck gateb vss vss nlvt nfin=8 l=20n $ same load
Xckbp ckb gated vdd vdd plvt nfin=8 l=20n $ same load on ckb
Xckbn ckb gated vss vss nlvt nfin=8 l=20n $ same load on ckb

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
