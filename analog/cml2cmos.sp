* CML-to-CMOS clock converter with offset (duty-cycle) trim and a timed park after enable
.subckt cml2cmos inp inn en dcc0 dcc1 dcc2 dcc3 ck ckb vdd vss

* enable and bias reference
Xenp en_b en vdd vdd plvt nfin=1 l=20n $ minimum, static
Xenn en_b en vss vss nlvt nfin=1 l=20n
Xrefsw rtop en_b vdd vdd plvt nfin=2 l=20n $ under 20 mV drop at 24 uA
Rref rtop vbias {15k*rscale} $ about 24 uA at tt
Xref vbias vbias vss vss nlvt nfin=8 l=20n $ diode, 3 uA per fin
Xrefoff vbias en_b vss vss nlvt nfin=1 l=20n $ holds the tails off in idle

* ck amplifier, inp on the diode side
Xtail1 tail1 vbias vss vss nlvt nfin=24 l=20n $ 72 uA, saturated down to about 0.15 V
X1p da inp tail1 vss nslvt nfin=8 l=20n $ 15 mV sigma pair
X1n oa inn tail1 vss nslvt nfin=8 l=20n
Xl1d da da vdd vdd pslvt nfin=8 l=20n $ low Vsg keeps da near 0.4 V, pair saturated
Xl1m oa da vdd vdd pslvt nfin=8 l=20n

* ckb amplifier, inn on the diode side
Xtail2 tail2 vbias vss vss nlvt nfin=24 l=20n $ as Ntail1
X2n db inn tail2 vss nslvt nfin=8 l=20n $ 15 mV sigma pair
X2p ob inp tail2 vss nslvt nfin=8 l=20n
Xl2d db db vdd vdd pslvt nfin=8 l=20n $ as Nl1d
Xl2m ob db vdd vdd pslvt nfin=8 l=20n

* idle: every amplifier node pulled to vdd, so no path is left through the pairs
Xida da en vdd vdd plvt nfin=1 l=20n $ minimum, only holds nodes in idle
Xioa oa en vdd vdd plvt nfin=1 l=20n
Xidb db en vdd vdd plvt nfin=1 l=20n
Xiob ob en vdd vdd plvt nfin=1 l=20n

* trim bit complements
Xdb0p dcc0_b dcc0 vdd vdd plvt nfin=1 l=20n $ minimum, static
Xdb0n dcc0_b dcc0 vss vss nlvt nfin=1 l=20n
Xdb1p dcc1_b dcc1 vdd vdd plvt nfin=1 l=20n
Xdb1n dcc1_b dcc1 vss vss nlvt nfin=1 l=20n
Xdb2p dcc2_b dcc2 vdd vdd plvt nfin=1 l=20n
Xdb2n dcc2_b dcc2 vss vss nlvt nfin=1 l=20n
Xdb3p dcc3_b dcc3 vdd vdd plvt nfin=1 l=20n
Xdb3n dcc3_b dcc3 vss vss nlvt nfin=1 l=20n

* trim current steering, ck amplifier
* Each bit steers a binary current from the tail mirror to one side of both amplifiers,
* so the total drawn stays fixed and a code acts as an input offset of the same sign in
* both. Offset binary: code 8 is the first step above zero, code 7 the first below.
Xta0 ta0 vbias vss vss nslvt nfin=1 l=170n $ slvt on the lvt diode, a ratio that falls with heat and current where the pair's I/gm rises
Xta1 ta1 vbias vss vss nslvt nfin=2 l=170n
Xta2 ta2 vbias vss vss nslvt nfin=4 l=170n
Xta3 ta3 vbias vss vss nslvt nfin=8 l=170n
Xsa0p da dcc0 ta0 vss nlvt nfin=1 l=20n
Xsa0n oa dcc0_b ta0 vss nlvt nfin=1 l=20n
Xsa1p da dcc1 ta1 vss nlvt nfin=1 l=20n
Xsa1n oa dcc1_b ta1 vss nlvt nfin=1 l=20n
Xsa2p da dcc2 ta2 vss nlvt nfin=2 l=20n
Xsa2n oa dcc2_b ta2 vss nlvt nfin=2 l=20n
Xsa3p da dcc3 ta3 vss nlvt nfin=4 l=20n $ switch grows with the bit so the source stays saturated
Xsa3n oa dcc3_b ta3 vss nlvt nfin=4 l=20n

* trim current steering, ckb amplifier
Xtb0 tb0 vbias vss vss nslvt nfin=1 l=170n $ as Xta0
Xtb1 tb1 vbias vss vss nslvt nfin=2 l=170n
Xtb2 tb2 vbias vss vss nslvt nfin=4 l=170n
Xtb3 tb3 vbias vss vss nslvt nfin=8 l=170n
Xsb0p ob dcc0 tb0 vss nlvt nfin=1 l=20n
Xsb0n db dcc0_b tb0 vss nlvt nfin=1 l=20n
Xsb1p ob dcc1 tb1 vss nlvt nfin=1 l=20n
Xsb1n db dcc1_b tb1 vss nlvt nfin=1 l=20n
Xsb2p ob dcc2 tb2 vss nlvt nfin=2 l=20n
Xsb2n db dcc2_b tb2 vss nlvt nfin=2 l=20n
Xsb3p ob dcc3 tb3 vss nlvt nfin=4 l=20n
Xsb3n db dcc3_b tb3 vss nlvt nfin=4 l=20n

* squaring stage
* a2 keeps a NAND with its second input tied high, so it shares its threshold with b2's NAND
* on en. The threshold sits near the middle of the amplifier swing (0.22 to 0.66 V at tt),
* where an inverter would leave ck's falling edge 11 ps behind its rising one. No
* cross-coupled pair follows, because on a2 and b2 its hysteresis lost the clock at the
* outer trim codes at ss.
Xa2p1 a2 oa vdd vdd plvt nfin=5 l=20n $ pull-up against a stack of two 3-fin devices, ck duty near 51%
Xa2p2 a2 vdd vdd vdd plvt nfin=3 l=20n $ as Xb2p2, off
Xa2n1 a2 oa a2m vss nlvt nfin=3 l=20n $ drives the 12-fin ck NAND, fan-out near 3
Xa2n2 a2m vdd vss vss nlvt nfin=3 l=20n
Xb2p1 b2 ob vdd vdd plvt nfin=5 l=20n $ as Xa2p1
Xb2p2 b2 en vdd vdd plvt nfin=3 l=20n $ holds b2 high in idle
Xb2n1 b2 ob b2m vss nlvt nfin=3 l=20n $ as Xa2n1
Xb2n2 b2m en vss vss nlvt nfin=3 l=20n

* park gates
* ck takes rel in a NAND and ckb takes its complement in a NOR, so the parked state is ck
* high and ckb low, the forwarded clock's own parked level.
Xckp1 ck a2 vdd vdd plvt nfin=4 l=20n $ clk_dist input of 16 fins in about 8 ps
Xckp2 ck rel vdd vdd plvt nfin=4 l=20n
Xckn1 ck a2 ckm vss nlvt nfin=8 l=20n $ stack twice the pull-up, equal edges
Xckn2 ckm rel vss vss nlvt nfin=8 l=20n
Xckbp1 ckbu b2 vdd vdd plvt nfin=4 l=20n $ ckb only drives the balancing input of clk_dist
Xckbp2 ckb rel_b ckbu vdd plvt nfin=4 l=20n
Xckbn1 ckb b2 vss vss nlvt nfin=4 l=20n
Xckbn2 ckb rel_b vss vss nlvt nfin=4 l=20n
Xrbp rel_b rel vdd vdd plvt nfin=1 l=20n $ static after the park, one NOR gate
Xrbn rel_b rel vss vss nlvt nfin=1 l=20n

* park timer, a short stage, five slow 4-fin stages and a short one, about 280 ps at tt
* Every slow stage is one long device a side on one net, with four fins so that its own gate and
* junction charge outweighs the wire. Doubled wire then adds about 10% at ss, where six 1-fin
* stacked stages added 22%. No node is left between two off devices in idle.
Xd1p d1 en vdd vdd plvt nfin=1 l=20n $ minimum, keeps en's load small
Xd1n d1 en vss vss nlvt nfin=1 l=20n
Xd2p d2 d1 vdd vdd plvt nfin=4 l=200n $ slow stage, spread from ff to ss about 1.6x
Xd2n d2 d1 vss vss nlvt nfin=4 l=200n
Xd3p d3 d2 vdd vdd plvt nfin=4 l=200n
Xd3n d3 d2 vss vss nlvt nfin=4 l=200n
Xd4p d4 d3 vdd vdd plvt nfin=4 l=200n
Xd4n d4 d3 vss vss nlvt nfin=4 l=200n
Xd5p d5 d4 vdd vdd plvt nfin=4 l=200n
Xd5n d5 d4 vss vss nlvt nfin=4 l=200n
Xd6p d6 d5 vdd vdd plvt nfin=4 l=200n
Xd6n d6 d5 vss vss nlvt nfin=4 l=200n
Xd7p d7 d6 vdd vdd plvt nfin=1 l=20n $ short stage, sharpens the edge into rel
Xd7n d7 d6 vss vss nlvt nfin=1 l=20n

* rel = en and its delayed copy, so it falls with en at once and rises after the timer
Xrlp1 rlu en_b vdd vdd plvt nfin=2 l=20n $ two-high stack, drives two gates and rel_b
Xrlp2 rel d7 rlu vdd plvt nfin=2 l=20n
Xrln1 rel en_b vss vss nlvt nfin=1 l=20n
Xrln2 rel d7 vss vss nlvt nfin=1 l=20n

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
Cw_a2 a2 vss {wire*cscale}
Cw_b2 b2 vss {wire*cscale}
Cw_a2m a2m vss {wire*cscale}
Cw_b2m b2m vss {wire*cscale}
Cw_rel rel vss {wire*cscale}
Cw_rel_b rel_b vss {wire*cscale}
Cw_ckm ckm vss {wire*cscale}
Cw_ckbu ckbu vss {wire*cscale}
Cw_d1 d1 vss {wire*cscale}
Cw_d2 d2 vss {wire*cscale}
Cw_d3 d3 vss {wire*cscale}
Cw_d4 d4 vss {wire*cscale}
Cw_d5 d5 vss {wire*cscale}
Cw_d6 d6 vss {wire*cscale}
Cw_d7 d7 vss {wire*cscale}
Cw_rlu rlu vss {wire*cscale}
.ends cml2cmos
