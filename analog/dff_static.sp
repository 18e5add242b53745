* Static master-slave flip-flop, rising edge, with clocked keepers in both latches
.subckt dff_static d ck q qb vdd vss

* local clock phases
Nckn_p ckn ck vdd vdd pmos_lvt nfin=2 l=20n $ light load on the shared clock
Nckn_n ckn ck vss vss nmos_lvt nfin=2 l=20n
Nckp_p ckp ckn vdd vdd pmos_lvt nfin=2 l=20n $ drives four pass and keeper gates
Nckp_n ckp ckn vss vss nmos_lvt nfin=2 l=20n

* input buffer
Ndi_p di d vdd vdd pmos_lvt nfin=2 l=20n $ keeps the slicer latch off the pass gate
Ndi_n di d vss vss nmos_lvt nfin=2 l=20n

* master latch, open while ck is low
Nmt_n di ckn m vss nmos_lvt nfin=1 l=20n $ one inverter load behind it
Nmt_p di ckp m vdd pmos_lvt nfin=1 l=20n
Nmi_p mb m vdd vdd pmos_lvt nfin=2 l=20n $ drives the slave pass gate
Nmi_n mb m vss vss nmos_lvt nfin=2 l=20n
Nmk_p1 mkp mb vdd vdd pmos_lvt nfin=1 l=20n $ minimum, clocked off while the pass gate writes
Nmk_p2 m ckn mkp vdd pmos_lvt nfin=1 l=20n
Nmk_n2 m ckp mkn vss nmos_lvt nfin=1 l=20n
Nmk_n1 mkn mb vss vss nmos_lvt nfin=1 l=20n

* slave latch, open while ck is high
Nst_n mb ckp s vss nmos_lvt nfin=1 l=20n $ two inverter loads behind it
Nst_p mb ckn s vdd pmos_lvt nfin=1 l=20n
Nsi_p sb s vdd vdd pmos_lvt nfin=2 l=20n $ drives the 3-fin q stage and the keeper
Nsi_n sb s vss vss nmos_lvt nfin=2 l=20n
Nsk_p1 skp sb vdd vdd pmos_lvt nfin=1 l=20n $ minimum, clocked off while the pass gate writes
Nsk_p2 s ckp skp vdd pmos_lvt nfin=1 l=20n
Nsk_n2 s ckn skn vss nmos_lvt nfin=1 l=20n
Nsk_n1 skn sb vss vss nmos_lvt nfin=1 l=20n

* outputs
Nq_p q sb vdd vdd pmos_lvt nfin=3 l=20n $ the word clock drives eight clock inputs
Nq_n q sb vss vss nmos_lvt nfin=3 l=20n
Nqb_p qb s vdd vdd pmos_lvt nfin=2 l=20n $ divider feedback or one data input
Nqb_n qb s vss vss nmos_lvt nfin=2 l=20n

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
