* Park pair input: ckq passed once armed, held opposite to the parked clock until then
.subckt clk_park_gate ckq ckqb en ckp ckpb vdd vss

* arming latch, set while ckq is low and en is high
* It can only set in the low phase that follows the first falling ckq edge after en rises, so the
* pass gates turn on while ckq and ckp are both low and ckp has no edge at the release.
Xset_n2 hold ckqb set_mid vss nlvt nfin=2 l=20n $ arm rises 16 ps after the falling ckq edge at tt, 23 ps at ss
Xset_n1 set_mid en vss vss nlvt nfin=2 l=20n $ same stack
* Clearing does not wait for a clock edge, because the clock gates park on a rising edge and no
* falling edge may follow the fall of en.
Xclear hold en vdd vdd plvt nfin=1 l=20n $ minimum, en is slow
Xkeep_p1 keep_p arm vdd vdd plvt nfin=1 l=20n $ keeper, clocked off while the latch sets
Xkeep_p2 hold ckqb keep_p vdd plvt nfin=1 l=20n $ keeper
Xkeep_n2 hold en keep_n vss nlvt nfin=1 l=20n $ keeper, off while the latch clears
Xkeep_n1 keep_n arm vss vss nlvt nfin=1 l=20n $ keeper
Xload_p ckq_load ckq vdd vdd plvt nfin=1 l=20n $ the latch's clock load on ckqb, so ckq and ckqb keep their skew
Xload_n ckq_load ckq vss vss nlvt nfin=2 l=20n $ same

* arm and its complement for the pass gates
Xarm_p arm hold vdd vdd plvt nfin=2 l=20n $ drives the pass gates, the keeper and disarm
Xarm_n arm hold vss vss nlvt nfin=2 l=20n $ matched to the pull-up
Xdisarm_p disarm arm vdd vdd plvt nfin=2 l=20n $ same load as arm
Xdisarm_n disarm arm vss vss nlvt nfin=2 l=20n $ matched to the pull-up

* pass gates, one for each output so that the edges match
* Pass gates in place of an AND gate keep ckp about 2 ps behind ckq, where a gate would add a
* whole stage of delay against the main predriver.
Xpass_pn ckp arm ckq vss nlvt nfin=3 l=20n $ about 2 ps into the park predriver
Xpass_pp ckp disarm ckq vdd plvt nfin=3 l=20n $ same
Xpass_bn ckpb arm ckqb vss nlvt nfin=3 l=20n $ same as ckp
Xpass_bp ckpb disarm ckqb vdd plvt nfin=3 l=20n $ same as ckp

* park levels, opposite to the parked clock
Xpark_n ckp disarm vss vss nlvt nfin=1 l=20n $ holds one predriver input, no edge to drive
Xpark_p ckpb arm vdd vdd plvt nfin=1 l=20n $ same on ckpb

Cw_hold hold vss {wire*cscale}
Cw_set_mid set_mid vss {wire*cscale}
Cw_keep_p keep_p vss {wire*cscale}
Cw_keep_n keep_n vss {wire*cscale}
Cw_ckq_load ckq_load vss {wire*cscale}
Cw_arm arm vss {wire*cscale}
Cw_disarm disarm vss {wire*cscale}
.ends clk_park_gate
