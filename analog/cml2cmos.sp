* CML-to-CMOS clock converter with offset (duty-cycle) trim and a timed park after enable
.subckt cml2cmos inp inn en dcc0 dcc1 dcc2 dcc3 ck ckb vdd vss

* enable and bias reference
Nenp en_b en vdd vdd pmos_lvt nfin=1 l=20n
Nenn en_b en vss vss nmos_lvt nfin=1 l=20n
Nrefsw rtop en_b vdd vdd pmos_lvt nfin=2 l=20n $ under 20 mV drop at 24 uA
Rref rtop vbias {15k*rscale} $ about 24 uA at tt
Nref vbias vbias vss vss nmos_lvt nfin=8 l=20n $ diode, 3 uA per fin
Nrefoff vbias en_b vss vss nmos_lvt nfin=1 l=20n $ holds the tails off in idle

* ck amplifier, inp on the diode side
Ntail1 tail1 vbias vss vss nmos_lvt nfin=24 l=20n $ 72 uA, saturated down to about 0.15 V
N1p da inp tail1 vss nmos_slvt nfin=8 l=20n $ 15 mV sigma pair
N1n oa inn tail1 vss nmos_slvt nfin=8 l=20n
Nl1d da da vdd vdd pmos_slvt nfin=8 l=20n $ low Vsg keeps da near 0.4 V, pair saturated
Nl1m oa da vdd vdd pmos_slvt nfin=8 l=20n

* ckb amplifier, inn on the diode side
Ntail2 tail2 vbias vss vss nmos_lvt nfin=24 l=20n $ as Ntail1
N2n db inn tail2 vss nmos_slvt nfin=8 l=20n $ 15 mV sigma pair
N2p ob inp tail2 vss nmos_slvt nfin=8 l=20n
Nl2d db db vdd vdd pmos_slvt nfin=8 l=20n $ as Nl1d
Nl2m ob db vdd vdd pmos_slvt nfin=8 l=20n

* idle: every amplifier node pulled to vdd, so no path is left through the pairs
Nida da en vdd vdd pmos_lvt nfin=1 l=20n
Nioa oa en vdd vdd pmos_lvt nfin=1 l=20n
Nidb db en vdd vdd pmos_lvt nfin=1 l=20n
Niob ob en vdd vdd pmos_lvt nfin=1 l=20n

* trim bit complements
Ndb0p dcc0_b dcc0 vdd vdd pmos_lvt nfin=1 l=20n
Ndb0n dcc0_b dcc0 vss vss nmos_lvt nfin=1 l=20n
Ndb1p dcc1_b dcc1 vdd vdd pmos_lvt nfin=1 l=20n
Ndb1n dcc1_b dcc1 vss vss nmos_lvt nfin=1 l=20n
Ndb2p dcc2_b dcc2 vdd vdd pmos_lvt nfin=1 l=20n
Ndb2n dcc2_b dcc2 vss vss nmos_lvt nfin=1 l=20n
Ndb3p dcc3_b dcc3 vdd vdd pmos_lvt nfin=1 l=20n
Ndb3n dcc3_b dcc3 vss vss nmos_lvt nfin=1 l=20n

* trim current steering, ck amplifier
* Each bit steers a binary current from the tail mirror to one side of both amplifiers,
* so the total drawn stays fixed and a code acts as an input offset of the same sign in
* both. Offset binary: code 8 is the first step above zero, code 7 the first below.
Nta0 ta0 vbias vss vss nmos_lvt nfin=2 l=80n $ long l for a small unit
Nta1 ta1 vbias vss vss nmos_lvt nfin=4 l=80n
Nta2 ta2 vbias vss vss nmos_lvt nfin=8 l=80n
Nta3 ta3 vbias vss vss nmos_lvt nfin=16 l=80n
Nsa0p da dcc0 ta0 vss nmos_lvt nfin=1 l=20n
Nsa0n oa dcc0_b ta0 vss nmos_lvt nfin=1 l=20n
Nsa1p da dcc1 ta1 vss nmos_lvt nfin=1 l=20n
Nsa1n oa dcc1_b ta1 vss nmos_lvt nfin=1 l=20n
Nsa2p da dcc2 ta2 vss nmos_lvt nfin=2 l=20n
Nsa2n oa dcc2_b ta2 vss nmos_lvt nfin=2 l=20n
Nsa3p da dcc3 ta3 vss nmos_lvt nfin=4 l=20n $ switch grows with the bit so the source stays saturated
Nsa3n oa dcc3_b ta3 vss nmos_lvt nfin=4 l=20n

* trim current steering, ckb amplifier
Ntb0 tb0 vbias vss vss nmos_lvt nfin=2 l=80n
Ntb1 tb1 vbias vss vss nmos_lvt nfin=4 l=80n
Ntb2 tb2 vbias vss vss nmos_lvt nfin=8 l=80n
Ntb3 tb3 vbias vss vss nmos_lvt nfin=16 l=80n
Nsb0p ob dcc0 tb0 vss nmos_lvt nfin=1 l=20n
Nsb0n db dcc0_b tb0 vss nmos_lvt nfin=1 l=20n
Nsb1p ob dcc1 tb1 vss nmos_lvt nfin=1 l=20n
Nsb1n db dcc1_b tb1 vss nmos_lvt nfin=1 l=20n
Nsb2p ob dcc2 tb2 vss nmos_lvt nfin=2 l=20n
Nsb2n db dcc2_b tb2 vss nmos_lvt nfin=2 l=20n
Nsb3p ob dcc3 tb3 vss nmos_lvt nfin=4 l=20n
Nsb3n db dcc3_b tb3 vss nmos_lvt nfin=4 l=20n

* squaring stage
* b1 is a NAND with en so that b1 is high in idle while a1 is low, which keeps the
* cross-coupled pair below free of contention. a1 carries a matching NAND.
Na1p1 a1 oa vdd vdd pmos_lvt nfin=2 l=20n
Na1p2 a1 vdd vdd vdd pmos_lvt nfin=2 l=20n
Na1n1 a1 oa a1m vss nmos_lvt nfin=2 l=20n
Na1n2 a1m vdd vss vss nmos_lvt nfin=2 l=20n
Nb1p1 b1 ob vdd vdd pmos_lvt nfin=2 l=20n
Nb1p2 b1 en vdd vdd pmos_lvt nfin=2 l=20n
Nb1n1 b1 ob b1m vss nmos_lvt nfin=2 l=20n
Nb1n2 b1m en vss vss nmos_lvt nfin=2 l=20n
Na2p a2 a1 vdd vdd pmos_lvt nfin=2 l=20n
Na2n a2 a1 vss vss nmos_lvt nfin=2 l=20n
Nb2p b2 b1 vdd vdd pmos_lvt nfin=2 l=20n
Nb2n b2 b1 vss vss nmos_lvt nfin=2 l=20n

* cross-coupled pair keeps a2 and b2 complementary
Nxabp b2 a2 vdd vdd pmos_lvt nfin=1 l=20n
Nxabn b2 a2 vss vss nmos_lvt nfin=1 l=20n
Nxbap a2 b2 vdd vdd pmos_lvt nfin=1 l=20n
Nxban a2 b2 vss vss nmos_lvt nfin=1 l=20n

* park gates
* Both paths carry the same two NAND stages so their delays match. The ck path
* takes rel in its second stage and the ckb path in its first, so the parked
* state is ck high and ckb low, the forwarded clock's own parked level.
Na3p1 a3 a2 vdd vdd pmos_lvt nfin=2 l=20n
Na3p2 a3 vdd vdd vdd pmos_lvt nfin=2 l=20n
Na3n1 a3 a2 a3m vss nmos_lvt nfin=2 l=20n
Na3n2 a3m vdd vss vss nmos_lvt nfin=2 l=20n
Nckp1 ck a3 vdd vdd pmos_lvt nfin=2 l=20n
Nckp2 ck rel vdd vdd pmos_lvt nfin=2 l=20n
Nckn1 ck a3 ckm vss nmos_lvt nfin=2 l=20n
Nckn2 ckm rel vss vss nmos_lvt nfin=2 l=20n
Nb3p1 b3 b2 vdd vdd pmos_lvt nfin=2 l=20n
Nb3p2 b3 rel vdd vdd pmos_lvt nfin=2 l=20n
Nb3n1 b3 b2 b3m vss nmos_lvt nfin=2 l=20n
Nb3n2 b3m rel vss vss nmos_lvt nfin=2 l=20n
Nckbp1 ckb b3 vdd vdd pmos_lvt nfin=2 l=20n
Nckbp2 ckb vdd vdd vdd pmos_lvt nfin=2 l=20n
Nckbn1 ckb b3 ckbm vss nmos_lvt nfin=2 l=20n
Nckbn2 ckbm vdd vss vss nmos_lvt nfin=2 l=20n

* park timer, seven stacked slow inverters, about 320 ps at tt
* Stacked l=80n stages spread only about 1.5x from ff to ss, so the release stays
* after the parked level (150 ps) and before the first forwarded edge (500 ps).
Nd1p1 d1 en d1u vdd pmos_lvt nfin=1 l=80n $ minimum current, long delay
Nd1p2 d1u en vdd vdd pmos_lvt nfin=1 l=80n
Nd1n1 d1 en d1l vss nmos_lvt nfin=1 l=80n
Nd1n2 d1l en vss vss nmos_lvt nfin=1 l=80n
Nd2p1 d2 d1 d2u vdd pmos_lvt nfin=1 l=80n
Nd2p2 d2u d1 vdd vdd pmos_lvt nfin=1 l=80n
Nd2n1 d2 d1 d2l vss nmos_lvt nfin=1 l=80n
Nd2n2 d2l d1 vss vss nmos_lvt nfin=1 l=80n
Nd3p1 d3 d2 d3u vdd pmos_lvt nfin=1 l=80n
Nd3p2 d3u d2 vdd vdd pmos_lvt nfin=1 l=80n
Nd3n1 d3 d2 d3l vss nmos_lvt nfin=1 l=80n
Nd3n2 d3l d2 vss vss nmos_lvt nfin=1 l=80n
Nd4p1 d4 d3 d4u vdd pmos_lvt nfin=1 l=80n
Nd4p2 d4u d3 vdd vdd pmos_lvt nfin=1 l=80n
Nd4n1 d4 d3 d4l vss nmos_lvt nfin=1 l=80n
Nd4n2 d4l d3 vss vss nmos_lvt nfin=1 l=80n
Nd5p1 d5 d4 d5u vdd pmos_lvt nfin=1 l=80n
Nd5p2 d5u d4 vdd vdd pmos_lvt nfin=1 l=80n
Nd5n1 d5 d4 d5l vss nmos_lvt nfin=1 l=80n
Nd5n2 d5l d4 vss vss nmos_lvt nfin=1 l=80n
Nd6p1 d6 d5 d6u vdd pmos_lvt nfin=1 l=80n
Nd6p2 d6u d5 vdd vdd pmos_lvt nfin=1 l=80n
Nd6n1 d6 d5 d6l vss nmos_lvt nfin=1 l=80n
Nd6n2 d6l d5 vss vss nmos_lvt nfin=1 l=80n
Nd7p1 d7 d6 d7u vdd pmos_lvt nfin=1 l=80n
Nd7p2 d7u d6 vdd vdd pmos_lvt nfin=1 l=80n
Nd7n1 d7 d6 d7l vss nmos_lvt nfin=1 l=80n
Nd7n2 d7l d6 vss vss nmos_lvt nfin=1 l=80n

* rel = en and its delayed copy, so it falls with en at once and rises after the timer
Nrlp1 rlu en_b vdd vdd pmos_lvt nfin=2 l=20n
Nrlp2 rel d7 rlu vdd pmos_lvt nfin=2 l=20n
Nrln1 rel en_b vss vss nmos_lvt nfin=1 l=20n
Nrln2 rel d7 vss vss nmos_lvt nfin=1 l=20n

* wire load
Cw_en_b en_b vss {wire*cscale}
Cw_rtop rtop vss {wire*cscale}
Cw_vbias vbias vss {wire*cscale}
Cw_tail1 tail1 vss {wire*cscale}
Cw_da da vss {wire*cscale}
Cw_oa oa vss {wire*cscale}
Cw_tail2 tail2 vss {wire*cscale}
Cw_db db vss {wire*cscale}
Cw_ob ob vss {wire*cscale}
Cw_dcc0_b dcc0_b vss {wire*cscale}
Cw_dcc1_b dcc1_b vss {wire*cscale}
Cw_dcc2_b dcc2_b vss {wire*cscale}
Cw_dcc3_b dcc3_b vss {wire*cscale}
Cw_ta0 ta0 vss {wire*cscale}
Cw_ta1 ta1 vss {wire*cscale}
Cw_ta2 ta2 vss {wire*cscale}
Cw_ta3 ta3 vss {wire*cscale}
Cw_tb0 tb0 vss {wire*cscale}
Cw_tb1 tb1 vss {wire*cscale}
Cw_tb2 tb2 vss {wire*cscale}
Cw_tb3 tb3 vss {wire*cscale}
Cw_a1 a1 vss {wire*cscale}
Cw_a1m a1m vss {wire*cscale}
Cw_b1 b1 vss {wire*cscale}
Cw_b1m b1m vss {wire*cscale}
Cw_a2 a2 vss {wire*cscale}
Cw_b2 b2 vss {wire*cscale}
Cw_a3 a3 vss {wire*cscale}
Cw_a3m a3m vss {wire*cscale}
Cw_rel rel vss {wire*cscale}
Cw_ckm ckm vss {wire*cscale}
Cw_b3 b3 vss {wire*cscale}
Cw_b3m b3m vss {wire*cscale}
Cw_ckbm ckbm vss {wire*cscale}
Cw_d1 d1 vss {wire*cscale}
Cw_d1u d1u vss {wire*cscale}
Cw_d1l d1l vss {wire*cscale}
Cw_d2 d2 vss {wire*cscale}
Cw_d2u d2u vss {wire*cscale}
Cw_d2l d2l vss {wire*cscale}
Cw_d3 d3 vss {wire*cscale}
Cw_d3u d3u vss {wire*cscale}
Cw_d3l d3l vss {wire*cscale}
Cw_d4 d4 vss {wire*cscale}
Cw_d4u d4u vss {wire*cscale}
Cw_d4l d4l vss {wire*cscale}
Cw_d5 d5 vss {wire*cscale}
Cw_d5u d5u vss {wire*cscale}
Cw_d5l d5l vss {wire*cscale}
Cw_d6 d6 vss {wire*cscale}
Cw_d6u d6u vss {wire*cscale}
Cw_d6l d6l vss {wire*cscale}
Cw_d7 d7 vss {wire*cscale}
Cw_d7u d7u vss {wire*cscale}
Cw_d7l d7l vss {wire*cscale}
Cw_rlu rlu vss {wire*cscale}
.ends cml2cmos
