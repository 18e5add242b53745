* Predriver for the CML pair, last stage skewed so the gates cross high
.subckt predriver in inb outp outn vdd vss size=1
* size scales every stage to the pair it drives, rounded up to whole fins

* outp chain from inb
Xbuf1_pp mid_p1 inb vdd vdd plvt nfin={ceil(6*size)} l=20n $ about 0.7 fF on the serialiser output
Xbuf1_pn mid_p1 inb vss vss nlvt nfin={ceil(6*size)} l=20n
Xbuf2_pp mid_p2 mid_p1 vdd vdd plvt nfin={ceil(14*size)} l=20n
Xbuf2_pn mid_p2 mid_p1 vss vss nlvt nfin={ceil(14*size)} l=20n
* A strong pull-up and a weak pull-down make the rising gate lead the falling one,
* so both pair devices conduct through the crossing and the tail keeps its headroom.
Xout_pp outp mid_p2 vdd vdd plvt nfin={ceil(56*size)} l=20n $ rise about 5 ps into the pair gate
Xout_pn outp mid_p2 vss vss nlvt nfin={ceil(16*size)} l=20n $ fall about 14 ps at ss, crossing near 0.85 vdd

* outn chain from in
Xbuf1_np mid_n1 in vdd vdd plvt nfin={ceil(6*size)} l=20n
Xbuf1_nn mid_n1 in vss vss nlvt nfin={ceil(6*size)} l=20n
Xbuf2_np mid_n2 mid_n1 vdd vdd plvt nfin={ceil(14*size)} l=20n
Xbuf2_nn mid_n2 mid_n1 vss vss nlvt nfin={ceil(14*size)} l=20n
Xout_np outn mid_n2 vdd vdd plvt nfin={ceil(56*size)} l=20n
Xout_nn outn mid_n2 vss vss nlvt nfin={ceil(16*size)} l=20n

Cw_mid_p1 mid_p1 vss {wire*cscale}
Cw_mid_p2 mid_p2 vss {wire*cscale}
Cw_mid_n1 mid_n1 vss {wire*cscale}
Cw_mid_n2 mid_n2 vss {wire*cscale}
.ends predriver
