* Static master-slave flip-flop, rising edge, with clocked keepers in both latches
.subckt dff_static d ck q qb vdd vss

* local clock phases
Xckn_p ckn ck vdd vdd plvt nfin=2 l=20n $ light load on the shared clock
Xckn_n ckn ck vss vss nlvt nfin=2 l=20n
Xckp_p ckp ckn vdd vdd plvt nfin=2 l=20n $ drives four pass and keeper gates
Xckp_n ckp ckn vss vss nlvt nfin=2 l=20n

* input buffer
Xdi_p di d vdd vdd plvt nfin=2 l=20n $ keeps the slicer latch off the pass gate
Xdi_n di d vss vss nlvt nfin=2 l=20n

* master latch, open while ck is low
Xmt_n di ckn m vss nlvt nfin=1 l=20n $ one inverter load behind it
Xmt_p di ckp m vdd plvt nfin=1 l=20n
Xmi_p mb m vdd vdd plvt nfin=2 l=20n $ drives the slave pass gate
Xmi_n mb m vss vss nlvt nfin=2 l=20n
Xmk_p1 mkp mb vdd vdd plvt nfin=1 l=20n $ minimum, clocked off while the pass gate writes
Xmk_p2 m ckn mkp vdd plvt nfin=1 l=20n
Xmk_n2 m ckp mkn vss nlvt nfin=1 l=20n
Xmk_n1 mkn mb vss vss nlvt nfin=1 l=20n

* slave latch, open while ck is high
Xst_n mb ckp s vss nlvt nfin=1 l=20n $ two inverter loads behind it
Xst_p mb ckn s vdd plvt nfin=1 l=20n
Xsi_p sb s vdd vdd plvt nfin=2 l=20n $ drives the 3-fin q stage and the keeper
Xsi_n sb s vss vss nlvt nfin=2 l=20n
Xsk_p1 skp sb vdd vdd plvt nfin=1 l=20n $ minimum, clocked off while the pass gate writes
Xsk_p2 s ckp skp vdd plvt nfin=1 l=20n
Xsk_n2 s ckn skn vss nlvt nfin=1 l=20n
Xsk_n1 skn sb vss vss nlvt nfin=1 l=20n

* outputs
Xq_p q sb vdd vdd plvt nfin=3 l=20n $ the word clock drives eight clock inputs
Xq_n q sb vss vss nlvt nfin=3 l=20n
Xqb_p qb s vdd vdd plvt nfin=2 l=20n $ divider feedback or one data input
Xqb_n qb s vss vss nlvt nfin=2 l=20n

* wire loads
Cw_ckn ckn vss {wire*cscale}
Cw_ckp ckp vss {wire*cscale}
Cw_di di vss {wire*cscale}
Cw_m m vss {wire*cscale}
Cw_mb mb vss {wire*cscale}
Cw_mkp mkp vss {wire*cscale}
Cw_mkn mkn vss {wire*cscale}
Cw_s s vss {wire*cscale}
Cw_sb sb vss {wire*cscale}
Cw_skp skp vss {wire*cscale}
Cw_skn skn vss {wire*cscale}
.ends dff_static
