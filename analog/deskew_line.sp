* Switched-capacitor clock deskew line, 6-bit binary code, non-inverting
.subckt deskew_line ck_in code0 code1 code2 code3 code4 code5 ck_out vdd vss

* code complements for the p halves of the switches
Xcb0p code0_b code0 vdd vdd plvt nfin=1 l=20n $ static, drives only switch gates
Xcb0n code0_b code0 vss vss nlvt nfin=1 l=20n
Xcb1p code1_b code1 vdd vdd plvt nfin=1 l=20n
Xcb1n code1_b code1 vss vss nlvt nfin=1 l=20n
Xcb2p code2_b code2 vdd vdd plvt nfin=1 l=20n
Xcb2n code2_b code2 vss vss nlvt nfin=1 l=20n
Xcb3p code3_b code3 vdd vdd plvt nfin=1 l=20n
Xcb3n code3_b code3 vss vss nlvt nfin=1 l=20n
Xcb4p code4_b code4 vdd vdd plvt nfin=1 l=20n
Xcb4n code4_b code4 vss vss nlvt nfin=1 l=20n
Xcb5p code5_b code5 vdd vdd plvt nfin=1 l=20n
Xcb5n code5_b code5 vss vss nlvt nfin=1 l=20n

* inverter chain, 21 loaded nodes s1..s21, one unloaded stage to ck_out
Xp1 s1 ck_in vdd vdd pslvt nfin=4 l=20n $ 4 fins: three units (about 8.5 ps at ss) stay near 10 ps a stage
Xn1 s1 ck_in vss vss nslvt nfin=4 l=20n
Xp2 s2 s1 vdd vdd pslvt nfin=4 l=20n
Xn2 s2 s1 vss vss nslvt nfin=4 l=20n
Xp3 s3 s2 vdd vdd pslvt nfin=4 l=20n
Xn3 s3 s2 vss vss nslvt nfin=4 l=20n
Xp4 s4 s3 vdd vdd pslvt nfin=4 l=20n
Xn4 s4 s3 vss vss nslvt nfin=4 l=20n
Xp5 s5 s4 vdd vdd pslvt nfin=4 l=20n
Xn5 s5 s4 vss vss nslvt nfin=4 l=20n
Xp6 s6 s5 vdd vdd pslvt nfin=4 l=20n
Xn6 s6 s5 vss vss nslvt nfin=4 l=20n
Xp7 s7 s6 vdd vdd pslvt nfin=4 l=20n
Xn7 s7 s6 vss vss nslvt nfin=4 l=20n
Xp8 s8 s7 vdd vdd pslvt nfin=4 l=20n
Xn8 s8 s7 vss vss nslvt nfin=4 l=20n
Xp9 s9 s8 vdd vdd pslvt nfin=4 l=20n
Xn9 s9 s8 vss vss nslvt nfin=4 l=20n
Xp10 s10 s9 vdd vdd pslvt nfin=4 l=20n
Xn10 s10 s9 vss vss nslvt nfin=4 l=20n
Xp11 s11 s10 vdd vdd pslvt nfin=4 l=20n
Xn11 s11 s10 vss vss nslvt nfin=4 l=20n
Xp12 s12 s11 vdd vdd pslvt nfin=4 l=20n
Xn12 s12 s11 vss vss nslvt nfin=4 l=20n
Xp13 s13 s12 vdd vdd pslvt nfin=4 l=20n
Xn13 s13 s12 vss vss nslvt nfin=4 l=20n
Xp14 s14 s13 vdd vdd pslvt nfin=4 l=20n
Xn14 s14 s13 vss vss nslvt nfin=4 l=20n
Xp15 s15 s14 vdd vdd pslvt nfin=4 l=20n
Xn15 s15 s14 vss vss nslvt nfin=4 l=20n
Xp16 s16 s15 vdd vdd pslvt nfin=4 l=20n
Xn16 s16 s15 vss vss nslvt nfin=4 l=20n
Xp17 s17 s16 vdd vdd pslvt nfin=4 l=20n
Xn17 s17 s16 vss vss nslvt nfin=4 l=20n
Xp18 s18 s17 vdd vdd pslvt nfin=4 l=20n
Xn18 s18 s17 vss vss nslvt nfin=4 l=20n
Xp19 s19 s18 vdd vdd pslvt nfin=4 l=20n
Xn19 s19 s18 vss vss nslvt nfin=4 l=20n
Xp20 s20 s19 vdd vdd pslvt nfin=4 l=20n
Xn20 s20 s19 vss vss nslvt nfin=4 l=20n
Xp21 s21 s20 vdd vdd pslvt nfin=4 l=20n
Xn21 s21 s20 vss vss nslvt nfin=4 l=20n
Xp22 ck_out s21 vdd vdd pslvt nfin=4 l=20n $ unloaded, so the clk_buf load adds no code-dependent delay
Xn22 ck_out s21 vss vss nslvt nfin=4 l=20n

* switched capacitors
* s1: bit 5, 3 units
C1 p1 vss {(3*0.45f+2*wire)*cscale}
Xsn1 p1 code5 s1 vss nslvt nfin=3 l=20n
Xsp1 p1 code5_b s1 vdd pslvt nfin=6 l=20n
* s2: bit 5, 3 units
C2 p2 vss {(3*0.45f+2*wire)*cscale}
Xsn2 p2 code5 s2 vss nslvt nfin=3 l=20n
Xsp2 p2 code5_b s2 vdd pslvt nfin=6 l=20n
* s3: bit 4, 3 units
C3 p3 vss {(3*0.45f+2*wire)*cscale}
Xsn3 p3 code4 s3 vss nslvt nfin=3 l=20n
Xsp3 p3 code4_b s3 vdd pslvt nfin=6 l=20n
* s4: bit 4, 3 units
C4 p4 vss {(3*0.45f+2*wire)*cscale}
Xsn4 p4 code4 s4 vss nslvt nfin=3 l=20n
Xsp4 p4 code4_b s4 vdd pslvt nfin=6 l=20n
* s5: bit 5, 3 units
C5 p5 vss {(3*0.45f+2*wire)*cscale}
Xsn5 p5 code5 s5 vss nslvt nfin=3 l=20n
Xsp5 p5 code5_b s5 vdd pslvt nfin=6 l=20n
* s6: bit 3, 3 units
C6 p6 vss {(3*0.45f+2*wire)*cscale}
Xsn6 p6 code3 s6 vss nslvt nfin=3 l=20n
Xsp6 p6 code3_b s6 vdd pslvt nfin=6 l=20n
* s7: bit 2, 2 units
C7a p7a vss {(2*0.45f+1*wire)*cscale}
Xsn7a p7a code2 s7 vss nslvt nfin=2 l=20n
Xsp7a p7a code2_b s7 vdd pslvt nfin=4 l=20n
* s7: bit 3, 1 unit
C7b p7b vss {0.45f*cscale}
Xsn7b p7b code3 s7 vss nslvt nfin=1 l=20n
Xsp7b p7b code3_b s7 vdd pslvt nfin=2 l=20n
* s8: bit 5, 3 units
C8 p8 vss {(3*0.45f+2*wire)*cscale}
Xsn8 p8 code5 s8 vss nslvt nfin=3 l=20n
Xsp8 p8 code5_b s8 vdd pslvt nfin=6 l=20n
* s9: bit 5, 3 units
C9 p9 vss {(3*0.45f+2*wire)*cscale}
Xsn9 p9 code5 s9 vss nslvt nfin=3 l=20n
Xsp9 p9 code5_b s9 vdd pslvt nfin=6 l=20n
* s10: bit 4, 2 units
C10a p10a vss {(2*0.45f+1*wire)*cscale}
Xsn10a p10a code4 s10 vss nslvt nfin=2 l=20n
Xsp10a p10a code4_b s10 vdd pslvt nfin=4 l=20n
* s10: bit 1, 1 unit
C10b p10b vss {0.45f*cscale}
Xsn10b p10b code1 s10 vss nslvt nfin=1 l=20n
Xsp10b p10b code1_b s10 vdd pslvt nfin=2 l=20n
* s11: bit 5, 2 units
C11a p11a vss {(2*0.45f+1*wire)*cscale}
Xsn11a p11a code5 s11 vss nslvt nfin=2 l=20n
Xsp11a p11a code5_b s11 vdd pslvt nfin=4 l=20n
* s11: bit 0, 1 unit
C11b p11b vss {0.45f*cscale}
Xsn11b p11b code0 s11 vss nslvt nfin=1 l=20n
Xsp11b p11b code0_b s11 vdd pslvt nfin=2 l=20n
* s12: bit 5, 3 units
C12 p12 vss {(3*0.45f+2*wire)*cscale}
Xsn12 p12 code5 s12 vss nslvt nfin=3 l=20n
Xsp12 p12 code5_b s12 vdd pslvt nfin=6 l=20n
* s13: bit 3, 3 units
C13 p13 vss {(3*0.45f+2*wire)*cscale}
Xsn13 p13 code3 s13 vss nslvt nfin=3 l=20n
Xsp13 p13 code3_b s13 vdd pslvt nfin=6 l=20n
* s14: bit 2, 2 units
C14a p14a vss {(2*0.45f+1*wire)*cscale}
Xsn14a p14a code2 s14 vss nslvt nfin=2 l=20n
Xsp14a p14a code2_b s14 vdd pslvt nfin=4 l=20n
* s14: bit 3, 1 unit
C14b p14b vss {0.45f*cscale}
Xsn14b p14b code3 s14 vss nslvt nfin=1 l=20n
Xsp14b p14b code3_b s14 vdd pslvt nfin=2 l=20n
* s15: bit 5, 3 units
C15 p15 vss {(3*0.45f+2*wire)*cscale}
Xsn15 p15 code5 s15 vss nslvt nfin=3 l=20n
Xsp15 p15 code5_b s15 vdd pslvt nfin=6 l=20n
* s16: bit 4, 3 units
C16 p16 vss {(3*0.45f+2*wire)*cscale}
Xsn16 p16 code4 s16 vss nslvt nfin=3 l=20n
Xsp16 p16 code4_b s16 vdd pslvt nfin=6 l=20n
* s17: bit 4, 2 units
C17a p17a vss {(2*0.45f+1*wire)*cscale}
Xsn17a p17a code4 s17 vss nslvt nfin=2 l=20n
Xsp17a p17a code4_b s17 vdd pslvt nfin=4 l=20n
* s17: bit 1, 1 unit
C17b p17b vss {0.45f*cscale}
Xsn17b p17b code1 s17 vss nslvt nfin=1 l=20n
Xsp17b p17b code1_b s17 vdd pslvt nfin=2 l=20n
* s18: bit 5, 3 units
C18 p18 vss {(3*0.45f+2*wire)*cscale}
Xsn18 p18 code5 s18 vss nslvt nfin=3 l=20n
Xsp18 p18 code5_b s18 vdd pslvt nfin=6 l=20n
* s19: bit 4, 3 units
C19 p19 vss {(3*0.45f+2*wire)*cscale}
Xsn19 p19 code4 s19 vss nslvt nfin=3 l=20n
Xsp19 p19 code4_b s19 vdd pslvt nfin=6 l=20n
* s20: bit 5, 3 units
C20 p20 vss {(3*0.45f+2*wire)*cscale}
Xsn20 p20 code5 s20 vss nslvt nfin=3 l=20n
Xsp20 p20 code5_b s20 vdd pslvt nfin=6 l=20n
* s21: bit 5, 3 units
C21 p21 vss {(3*0.45f+2*wire)*cscale}
Xsn21 p21 code5 s21 vss nslvt nfin=3 l=20n
Xsp21 p21 code5_b s21 vdd pslvt nfin=6 l=20n

* wire load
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
Cw_s18 s18 vss {wire*cscale}
Cw_s19 s19 vss {wire*cscale}
Cw_s20 s20 vss {wire*cscale}
Cw_s21 s21 vss {wire*cscale}
Cw_code0_b code0_b vss {wire*cscale}
Cw_code1_b code1_b vss {wire*cscale}
Cw_code2_b code2_b vss {wire*cscale}
Cw_code3_b code3_b vss {wire*cscale}
Cw_code4_b code4_b vss {wire*cscale}
Cw_code5_b code5_b vss {wire*cscale}
Cw_p1 p1 vss {wire*cscale}
Cw_p2 p2 vss {wire*cscale}
Cw_p3 p3 vss {wire*cscale}
Cw_p4 p4 vss {wire*cscale}
Cw_p5 p5 vss {wire*cscale}
Cw_p6 p6 vss {wire*cscale}
Cw_p7a p7a vss {wire*cscale}
Cw_p7b p7b vss {wire*cscale}
Cw_p8 p8 vss {wire*cscale}
Cw_p9 p9 vss {wire*cscale}
Cw_p10a p10a vss {wire*cscale}
Cw_p10b p10b vss {wire*cscale}
Cw_p11a p11a vss {wire*cscale}
Cw_p11b p11b vss {wire*cscale}
Cw_p12 p12 vss {wire*cscale}
Cw_p13 p13 vss {wire*cscale}
Cw_p14a p14a vss {wire*cscale}
Cw_p14b p14b vss {wire*cscale}
Cw_p15 p15 vss {wire*cscale}
Cw_p16 p16 vss {wire*cscale}
Cw_p17a p17a vss {wire*cscale}
Cw_p17b p17b vss {wire*cscale}
Cw_p18 p18 vss {wire*cscale}
Cw_p19 p19 vss {wire*cscale}
Cw_p20 p20 vss {wire*cscale}
Cw_p21 p21 vss {wire*cscale}
.ends deskew_line
