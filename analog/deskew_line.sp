* Segmented clock deskew line with switched gate loads, non-inverting
.subckt deskew_line ck_in code0 code1 code2 code3 code4 code5 ck_out vdd vss

* code complements
Xc0p code0_b code0 vdd vdd plvt nfin=1 l=20n $ static, drives only switch gates
Xc0n code0_b code0 vss vss nlvt nfin=1 l=20n
Xc1p code1_b code1 vdd vdd plvt nfin=1 l=20n
Xc1n code1_b code1 vss vss nlvt nfin=1 l=20n
Xc2p code2_b code2 vdd vdd plvt nfin=1 l=20n
Xc2n code2_b code2 vss vss nlvt nfin=1 l=20n
Xc5p t4_b code5 vdd vdd plvt nfin=1 l=20n
Xc5n t4_b code5 vss vss nlvt nfin=1 l=20n

* thermometer decode of code5..3
* tk is high from code 8k on, so the groups switch in node order and each one joins next to
* a loaded node, whatever the code. t4 is code5 itself. Minimum static gates, each output
* drives two or three switch gates.
Xt1p1 t1u1 code3 vdd vdd plvt nfin=1 l=20n
Xt1p2 t1u2 code4 t1u1 vdd plvt nfin=1 l=20n
Xt1p3 t1_b code5 t1u2 vdd plvt nfin=1 l=20n
Xt1n1 t1_b code3 vss vss nlvt nfin=1 l=20n
Xt1n2 t1_b code4 vss vss nlvt nfin=1 l=20n
Xt1n3 t1_b code5 vss vss nlvt nfin=1 l=20n
Xt2p1 t2u code4 vdd vdd plvt nfin=1 l=20n
Xt2p2 t2_b code5 t2u vdd plvt nfin=1 l=20n
Xt2n1 t2_b code4 vss vss nlvt nfin=1 l=20n
Xt2n2 t2_b code5 vss vss nlvt nfin=1 l=20n
Xt3p1 t3u code5 vdd vdd plvt nfin=1 l=20n
Xt3p2 t3_b code4 t3u vdd plvt nfin=1 l=20n
Xt3p3 t3_b code3 t3u vdd plvt nfin=1 l=20n
Xt3n1 t3_b code5 vss vss nlvt nfin=1 l=20n
Xt3n2 t3_b code4 t3m vss nlvt nfin=1 l=20n
Xt3n3 t3m code3 vss vss nlvt nfin=1 l=20n
Xt5p1 t5_b code5 vdd vdd plvt nfin=1 l=20n
Xt5p2 t5_b code4 t5u vdd plvt nfin=1 l=20n
Xt5p3 t5u code3 vdd vdd plvt nfin=1 l=20n
Xt5n1 t5_b code5 t5m vss nlvt nfin=1 l=20n
Xt5n2 t5m code4 vss vss nlvt nfin=1 l=20n
Xt5n3 t5m code3 vss vss nlvt nfin=1 l=20n
Xt6p1 t6_b code4 vdd vdd plvt nfin=1 l=20n
Xt6p2 t6_b code5 vdd vdd plvt nfin=1 l=20n
Xt6n1 t6_b code4 t6m vss nlvt nfin=1 l=20n
Xt6n2 t6m code5 vss vss nlvt nfin=1 l=20n
Xt7p1 t7_b code3 vdd vdd plvt nfin=1 l=20n
Xt7p2 t7_b code4 vdd vdd plvt nfin=1 l=20n
Xt7p3 t7_b code5 vdd vdd plvt nfin=1 l=20n
Xt7n1 t7_b code3 t7m1 vss nlvt nfin=1 l=20n
Xt7n2 t7m1 code4 t7m2 vss nlvt nfin=1 l=20n
Xt7n3 t7m2 code5 vss vss nlvt nfin=1 l=20n
Xt1ip t1 t1_b vdd vdd plvt nfin=1 l=20n
Xt1in t1 t1_b vss vss nlvt nfin=1 l=20n
Xt2ip t2 t2_b vdd vdd plvt nfin=1 l=20n
Xt2in t2 t2_b vss vss nlvt nfin=1 l=20n
Xt3ip t3 t3_b vdd vdd plvt nfin=1 l=20n
Xt3in t3 t3_b vss vss nlvt nfin=1 l=20n
Xt5ip t5 t5_b vdd vdd plvt nfin=1 l=20n
Xt5in t5 t5_b vss vss nlvt nfin=1 l=20n
Xt6ip t6 t6_b vdd vdd plvt nfin=1 l=20n
Xt6in t6 t6_b vss vss nlvt nfin=1 l=20n
Xt7ip t7 t7_b vdd vdd plvt nfin=1 l=20n
Xt7in t7 t7_b vss vss nlvt nfin=1 l=20n

* inverter chain, 17 loaded nodes s1..s17 and an unloaded output stage
Xp1 s1 ck_in vdd vdd pslvt nfin=4 l=20n $ one line input on ck16, about 4 ps a stage at code 0
Xn1 s1 ck_in vss vss nslvt nfin=4 l=20n
Xp2 s2 s1 vdd vdd pslvt nfin=6 l=20n
Xn2 s2 s1 vss vss nslvt nfin=6 l=20n
Xp3 s3 s2 vdd vdd pslvt nfin=6 l=20n
Xn3 s3 s2 vss vss nslvt nfin=6 l=20n
Xp4 s4 s3 vdd vdd pslvt nfin=6 l=20n
Xn4 s4 s3 vss vss nslvt nfin=6 l=20n
Xp5 s5 s4 vdd vdd pslvt nfin=6 l=20n
Xn5 s5 s4 vss vss nslvt nfin=6 l=20n
Xp6 s6 s5 vdd vdd pslvt nfin=6 l=20n
Xn6 s6 s5 vss vss nslvt nfin=6 l=20n
Xp7 s7 s6 vdd vdd pslvt nfin=6 l=20n
Xn7 s7 s6 vss vss nslvt nfin=6 l=20n
Xp8 s8 s7 vdd vdd pslvt nfin=6 l=20n
Xn8 s8 s7 vss vss nslvt nfin=6 l=20n
Xp9 s9 s8 vdd vdd pslvt nfin=6 l=20n
Xn9 s9 s8 vss vss nslvt nfin=6 l=20n
Xp10 s10 s9 vdd vdd pslvt nfin=6 l=20n
Xn10 s10 s9 vss vss nslvt nfin=6 l=20n
Xp11 s11 s10 vdd vdd pslvt nfin=6 l=20n
Xn11 s11 s10 vss vss nslvt nfin=6 l=20n
Xp12 s12 s11 vdd vdd pslvt nfin=6 l=20n
Xn12 s12 s11 vss vss nslvt nfin=6 l=20n
Xp13 s13 s12 vdd vdd pslvt nfin=6 l=20n
Xn13 s13 s12 vss vss nslvt nfin=6 l=20n
Xp14 s14 s13 vdd vdd pslvt nfin=6 l=20n
Xn14 s14 s13 vss vss nslvt nfin=6 l=20n
Xp15 s15 s14 vdd vdd pslvt nfin=6 l=20n
Xn15 s15 s14 vss vss nslvt nfin=6 l=20n
Xp16 s16 s15 vdd vdd pslvt nfin=6 l=20n
Xn16 s16 s15 vss vss nslvt nfin=6 l=20n
Xp17 s17 s16 vdd vdd pslvt nfin=6 l=20n
Xn17 s17 s16 vss vss nslvt nfin=6 l=20n
Xp18 ck_out s17 vdd vdd pslvt nfin=6 l=20n $ unloaded, so the clk_buf load adds no code-dependent delay
Xn18 ck_out s17 vss vss nslvt nfin=6 l=20n

* switched gate loads
* Each piece is a pass gate to the gates of an n and a p device. Gate capacitance does not
* follow cscale, so a piece spreads about 1.45 times from ss to ff against 2.2 times for a
* capacitor, and 16 loaded nodes of about 8 ps each at ss reach 78 ps at ff. Every group has
* four units on an odd node and four on the next even one, so it slows rising and falling
* edges alike and the duty holds at code 63. The binary bits sit ahead of the groups, all
* on odd nodes, with an unloaded node between them so that bit 2 does not change the weight
* of bits 1 and 0.
* s1: bit 2
Xs1b2n p1b2 code2 s1 vss nslvt nfin=3 l=20n $ sized with its gate load, as the groups
Xs1b2p p1b2 code2_b s1 vdd pslvt nfin=6 l=20n
Xg1b2n vss p1b2 vss vss nlvt nfin=19 l=20n $ binary weights fitted at ss and tt
Xg1b2p vdd p1b2 vdd vdd plvt nfin=19 l=20n
* s3: bit 1 and bit 0
Xs3b1n p3b1 code1 s3 vss nslvt nfin=3 l=20n
Xs3b1p p3b1 code1_b s3 vdd pslvt nfin=5 l=20n
Xg3b1n vss p3b1 vss vss nlvt nfin=17 l=20n
Xg3b1p vdd p3b1 vdd vdd plvt nfin=17 l=20n
Xs3b0n p3b0 code0 s3 vss nslvt nfin=1 l=20n
Xs3b0p p3b0 code0_b s3 vdd pslvt nfin=2 l=20n
Xg3b0n vss p3b0 vss vss nlvt nfin=8 l=20n
Xg3b0p vdd p3b0 vdd vdd plvt nfin=8 l=20n
* s4 and s5: group 1 on t1, 8 units
Xs4t1n p4t1 t1 s4 vss nslvt nfin=5 l=20n $ a seventh of the gate load, hides little of it at ss
Xs4t1p p4t1 t1_b s4 vdd pslvt nfin=9 l=20n
Xg4t1n vss p4t1 vss vss nlvt nfin=31 l=20n $ 7.5 fins a unit, two units of 4 about 8 ps a node at ss
Xg4t1p vdd p4t1 vdd vdd plvt nfin=31 l=20n
Xs5t1n p5t1 t1 s5 vss nslvt nfin=5 l=20n
Xs5t1p p5t1 t1_b s5 vdd pslvt nfin=9 l=20n
Xg5t1n vss p5t1 vss vss nlvt nfin=31 l=20n
Xg5t1p vdd p5t1 vdd vdd plvt nfin=31 l=20n
* s6 and s7: group 2 on t2, 8 units
Xs6t2n p6t2 t2 s6 vss nslvt nfin=4 l=20n
Xs6t2p p6t2 t2_b s6 vdd pslvt nfin=9 l=20n
Xg6t2n vss p6t2 vss vss nlvt nfin=30 l=20n
Xg6t2p vdd p6t2 vdd vdd plvt nfin=30 l=20n
Xs7t2n p7t2 t2 s7 vss nslvt nfin=4 l=20n
Xs7t2p p7t2 t2_b s7 vdd pslvt nfin=9 l=20n
Xg7t2n vss p7t2 vss vss nlvt nfin=30 l=20n
Xg7t2p vdd p7t2 vdd vdd plvt nfin=30 l=20n
* s8 and s9: group 3 on t3, 8 units
Xs8t3n p8t3 t3 s8 vss nslvt nfin=4 l=20n
Xs8t3p p8t3 t3_b s8 vdd pslvt nfin=9 l=20n
Xg8t3n vss p8t3 vss vss nlvt nfin=30 l=20n
Xg8t3p vdd p8t3 vdd vdd plvt nfin=30 l=20n
Xs9t3n p9t3 t3 s9 vss nslvt nfin=4 l=20n
Xs9t3p p9t3 t3_b s9 vdd pslvt nfin=9 l=20n
Xg9t3n vss p9t3 vss vss nlvt nfin=30 l=20n
Xg9t3p vdd p9t3 vdd vdd plvt nfin=30 l=20n
* s10 and s11: group 4 on t4, 8 units
Xs10t4n p10t4 code5 s10 vss nslvt nfin=4 l=20n
Xs10t4p p10t4 t4_b s10 vdd pslvt nfin=9 l=20n
Xg10t4n vss p10t4 vss vss nlvt nfin=30 l=20n
Xg10t4p vdd p10t4 vdd vdd plvt nfin=30 l=20n
Xs11t4n p11t4 code5 s11 vss nslvt nfin=4 l=20n
Xs11t4p p11t4 t4_b s11 vdd pslvt nfin=9 l=20n
Xg11t4n vss p11t4 vss vss nlvt nfin=30 l=20n
Xg11t4p vdd p11t4 vdd vdd plvt nfin=30 l=20n
* s12 and s13: group 5 on t5, 8 units
Xs12t5n p12t5 t5 s12 vss nslvt nfin=4 l=20n
Xs12t5p p12t5 t5_b s12 vdd pslvt nfin=9 l=20n
Xg12t5n vss p12t5 vss vss nlvt nfin=30 l=20n
Xg12t5p vdd p12t5 vdd vdd plvt nfin=30 l=20n
Xs13t5n p13t5 t5 s13 vss nslvt nfin=4 l=20n
Xs13t5p p13t5 t5_b s13 vdd pslvt nfin=9 l=20n
Xg13t5n vss p13t5 vss vss nlvt nfin=30 l=20n
Xg13t5p vdd p13t5 vdd vdd plvt nfin=30 l=20n
* s14 and s15: group 6 on t6, 8 units
Xs14t6n p14t6 t6 s14 vss nslvt nfin=4 l=20n
Xs14t6p p14t6 t6_b s14 vdd pslvt nfin=9 l=20n
Xg14t6n vss p14t6 vss vss nlvt nfin=30 l=20n
Xg14t6p vdd p14t6 vdd vdd plvt nfin=30 l=20n
Xs15t6n p15t6 t6 s15 vss nslvt nfin=4 l=20n
Xs15t6p p15t6 t6_b s15 vdd pslvt nfin=9 l=20n
Xg15t6n vss p15t6 vss vss nlvt nfin=30 l=20n
Xg15t6p vdd p15t6 vdd vdd plvt nfin=30 l=20n
* s16 and s17: group 7 on t7, 8 units
Xs16t7n p16t7 t7 s16 vss nslvt nfin=5 l=20n
Xs16t7p p16t7 t7_b s16 vdd pslvt nfin=9 l=20n
Xg16t7n vss p16t7 vss vss nlvt nfin=31 l=20n
Xg16t7p vdd p16t7 vdd vdd plvt nfin=31 l=20n
Xs17t7n p17t7 t7 s17 vss nslvt nfin=5 l=20n
Xs17t7p p17t7 t7_b s17 vdd pslvt nfin=9 l=20n
Xg17t7n vss p17t7 vss vss nlvt nfin=31 l=20n
Xg17t7p vdd p17t7 vdd vdd plvt nfin=31 l=20n

* wire load
Cw_code0_b code0_b vss {wire*cscale}
Cw_code1_b code1_b vss {wire*cscale}
Cw_code2_b code2_b vss {wire*cscale}
Cw_t4_b t4_b vss {wire*cscale}
Cw_t1u1 t1u1 vss {wire*cscale}
Cw_t1u2 t1u2 vss {wire*cscale}
Cw_t2u t2u vss {wire*cscale}
Cw_t3u t3u vss {wire*cscale}
Cw_t3m t3m vss {wire*cscale}
Cw_t5u t5u vss {wire*cscale}
Cw_t5m t5m vss {wire*cscale}
Cw_t6m t6m vss {wire*cscale}
Cw_t7m1 t7m1 vss {wire*cscale}
Cw_t7m2 t7m2 vss {wire*cscale}
Cw_t1 t1 vss {wire*cscale}
Cw_t2 t2 vss {wire*cscale}
Cw_t3 t3 vss {wire*cscale}
Cw_t5 t5 vss {wire*cscale}
Cw_t6 t6 vss {wire*cscale}
Cw_t7 t7 vss {wire*cscale}
Cw_t1_b t1_b vss {wire*cscale}
Cw_t2_b t2_b vss {wire*cscale}
Cw_t3_b t3_b vss {wire*cscale}
Cw_t5_b t5_b vss {wire*cscale}
Cw_t6_b t6_b vss {wire*cscale}
Cw_t7_b t7_b vss {wire*cscale}
Cw_s1 s1 vss {wire*cscale}
Cw_s2 s2 vss {wire*cscale}
Cw_s3 s3 vss {wire*cscale}
Cw_s4 s4 vss {wire*cscale}
Cw_s5 s5 vss {wire*cscale}
Cw_s6 s6 vss {wire*cscale}
Cw_s7 s7 vss {wire*cscale}
Cw_s8 s8 vss {wire*cscale}
Cw_s9 s9 vss {wire*cscale}
Cw_s10 s10 vss {wire*cscale}
Cw_s11 s11 vss {wire*cscale}
Cw_s12 s12 vss {wire*cscale}
Cw_s13 s13 vss {wire*cscale}
Cw_s14 s14 vss {wire*cscale}
Cw_s15 s15 vss {wire*cscale}
Cw_s16 s16 vss {wire*cscale}
Cw_s17 s17 vss {wire*cscale}
Cw_p1b2 p1b2 vss {wire*cscale}
Cw_p3b1 p3b1 vss {wire*cscale}
Cw_p3b0 p3b0 vss {wire*cscale}
Cw_p4t1 p4t1 vss {wire*cscale}
Cw_p5t1 p5t1 vss {wire*cscale}
Cw_p6t2 p6t2 vss {wire*cscale}
Cw_p7t2 p7t2 vss {wire*cscale}
Cw_p8t3 p8t3 vss {wire*cscale}
Cw_p9t3 p9t3 vss {wire*cscale}
Cw_p10t4 p10t4 vss {wire*cscale}
Cw_p11t4 p11t4 vss {wire*cscale}
Cw_p12t5 p12t5 vss {wire*cscale}
Cw_p13t5 p13t5 vss {wire*cscale}
Cw_p14t6 p14t6 vss {wire*cscale}
Cw_p15t6 p15t6 vss {wire*cscale}
Cw_p16t7 p16t7 vss {wire*cscale}
Cw_p17t7 p17t7 vss {wire*cscale}
.ends deskew_line
