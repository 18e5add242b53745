* Switched-capacitor clock deskew line, 6-bit binary code, non-inverting
.subckt deskew_line ck_in code0 code1 code2 code3 code4 code5 ck_out vdd vss

* inverter chain, 32 loaded nodes s1..s32, then two unloaded stages to ck_out
* Spreading the load over 32 nodes keeps each stage near 15 ps at ss, slow enough
* to hold the 62.5 ps half period. Fewer, heavier nodes lost the clock at code 63.
Np0 s1 ck_in vdd vdd pmos_lvt nfin=2 l=20n  $ 2 fins: 0.465 fF unit is about 1.3 ps at ff
Nn0 s1 ck_in vss vss nmos_lvt nfin=2 l=20n
Np1 s2 s1 vdd vdd pmos_lvt nfin=2 l=20n
Nn1 s2 s1 vss vss nmos_lvt nfin=2 l=20n
Np2 s3 s2 vdd vdd pmos_lvt nfin=2 l=20n
Nn2 s3 s2 vss vss nmos_lvt nfin=2 l=20n
Np3 s4 s3 vdd vdd pmos_lvt nfin=2 l=20n
Nn3 s4 s3 vss vss nmos_lvt nfin=2 l=20n
Np4 s5 s4 vdd vdd pmos_lvt nfin=2 l=20n
Nn4 s5 s4 vss vss nmos_lvt nfin=2 l=20n
Np5 s6 s5 vdd vdd pmos_lvt nfin=2 l=20n
Nn5 s6 s5 vss vss nmos_lvt nfin=2 l=20n
Np6 s7 s6 vdd vdd pmos_lvt nfin=2 l=20n
Nn6 s7 s6 vss vss nmos_lvt nfin=2 l=20n
Np7 s8 s7 vdd vdd pmos_lvt nfin=2 l=20n
Nn7 s8 s7 vss vss nmos_lvt nfin=2 l=20n
Np8 s9 s8 vdd vdd pmos_lvt nfin=2 l=20n
Nn8 s9 s8 vss vss nmos_lvt nfin=2 l=20n
Np9 s10 s9 vdd vdd pmos_lvt nfin=2 l=20n
Nn9 s10 s9 vss vss nmos_lvt nfin=2 l=20n
Np10 s11 s10 vdd vdd pmos_lvt nfin=2 l=20n
Nn10 s11 s10 vss vss nmos_lvt nfin=2 l=20n
Np11 s12 s11 vdd vdd pmos_lvt nfin=2 l=20n
Nn11 s12 s11 vss vss nmos_lvt nfin=2 l=20n
Np12 s13 s12 vdd vdd pmos_lvt nfin=2 l=20n
Nn12 s13 s12 vss vss nmos_lvt nfin=2 l=20n
Np13 s14 s13 vdd vdd pmos_lvt nfin=2 l=20n
Nn13 s14 s13 vss vss nmos_lvt nfin=2 l=20n
Np14 s15 s14 vdd vdd pmos_lvt nfin=2 l=20n
Nn14 s15 s14 vss vss nmos_lvt nfin=2 l=20n
Np15 s16 s15 vdd vdd pmos_lvt nfin=2 l=20n
Nn15 s16 s15 vss vss nmos_lvt nfin=2 l=20n
Np16 s17 s16 vdd vdd pmos_lvt nfin=2 l=20n
Nn16 s17 s16 vss vss nmos_lvt nfin=2 l=20n
Np17 s18 s17 vdd vdd pmos_lvt nfin=2 l=20n
Nn17 s18 s17 vss vss nmos_lvt nfin=2 l=20n
Np18 s19 s18 vdd vdd pmos_lvt nfin=2 l=20n
Nn18 s19 s18 vss vss nmos_lvt nfin=2 l=20n
Np19 s20 s19 vdd vdd pmos_lvt nfin=2 l=20n
Nn19 s20 s19 vss vss nmos_lvt nfin=2 l=20n
Np20 s21 s20 vdd vdd pmos_lvt nfin=2 l=20n
Nn20 s21 s20 vss vss nmos_lvt nfin=2 l=20n
Np21 s22 s21 vdd vdd pmos_lvt nfin=2 l=20n
Nn21 s22 s21 vss vss nmos_lvt nfin=2 l=20n
Np22 s23 s22 vdd vdd pmos_lvt nfin=2 l=20n
Nn22 s23 s22 vss vss nmos_lvt nfin=2 l=20n
Np23 s24 s23 vdd vdd pmos_lvt nfin=2 l=20n
Nn23 s24 s23 vss vss nmos_lvt nfin=2 l=20n
Np24 s25 s24 vdd vdd pmos_lvt nfin=2 l=20n
Nn24 s25 s24 vss vss nmos_lvt nfin=2 l=20n
Np25 s26 s25 vdd vdd pmos_lvt nfin=2 l=20n
Nn25 s26 s25 vss vss nmos_lvt nfin=2 l=20n
Np26 s27 s26 vdd vdd pmos_lvt nfin=2 l=20n
Nn26 s27 s26 vss vss nmos_lvt nfin=2 l=20n
Np27 s28 s27 vdd vdd pmos_lvt nfin=2 l=20n
Nn27 s28 s27 vss vss nmos_lvt nfin=2 l=20n
Np28 s29 s28 vdd vdd pmos_lvt nfin=2 l=20n
Nn28 s29 s28 vss vss nmos_lvt nfin=2 l=20n
Np29 s30 s29 vdd vdd pmos_lvt nfin=2 l=20n
Nn29 s30 s29 vss vss nmos_lvt nfin=2 l=20n
Np30 s31 s30 vdd vdd pmos_lvt nfin=2 l=20n
Nn30 s31 s30 vss vss nmos_lvt nfin=2 l=20n
Np31 s32 s31 vdd vdd pmos_lvt nfin=2 l=20n
Nn31 s32 s31 vss vss nmos_lvt nfin=2 l=20n
Np32 s33 s32 vdd vdd pmos_lvt nfin=2 l=20n
Nn32 s33 s32 vss vss nmos_lvt nfin=2 l=20n
Np33 ck_out s33 vdd vdd pmos_lvt nfin=2 l=20n
Nn33 ck_out s33 vss vss nmos_lvt nfin=2 l=20n

* Every weight is built from separate unit cells (capacitor, switch, own bottom net),
* so the bottom-plate wire scales with the weight and the binary ratio holds. No node
* carries more than one unit of code0..code4, so a major carry (31 to 32) moves the
* same load pattern by one unit.
* code5, one unit on every loaded node
Cu5_0 s1 m5_0 {0.465f*cscale}
Nsw5_0 m5_0 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_1 s2 m5_1 {0.465f*cscale}
Nsw5_1 m5_1 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_2 s3 m5_2 {0.465f*cscale}
Nsw5_2 m5_2 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_3 s4 m5_3 {0.465f*cscale}
Nsw5_3 m5_3 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_4 s5 m5_4 {0.465f*cscale}
Nsw5_4 m5_4 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_5 s6 m5_5 {0.465f*cscale}
Nsw5_5 m5_5 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_6 s7 m5_6 {0.465f*cscale}
Nsw5_6 m5_6 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_7 s8 m5_7 {0.465f*cscale}
Nsw5_7 m5_7 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_8 s9 m5_8 {0.465f*cscale}
Nsw5_8 m5_8 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_9 s10 m5_9 {0.465f*cscale}
Nsw5_9 m5_9 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_10 s11 m5_10 {0.465f*cscale}
Nsw5_10 m5_10 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_11 s12 m5_11 {0.465f*cscale}
Nsw5_11 m5_11 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_12 s13 m5_12 {0.465f*cscale}
Nsw5_12 m5_12 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_13 s14 m5_13 {0.465f*cscale}
Nsw5_13 m5_13 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_14 s15 m5_14 {0.465f*cscale}
Nsw5_14 m5_14 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_15 s16 m5_15 {0.465f*cscale}
Nsw5_15 m5_15 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_16 s17 m5_16 {0.465f*cscale}
Nsw5_16 m5_16 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_17 s18 m5_17 {0.465f*cscale}
Nsw5_17 m5_17 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_18 s19 m5_18 {0.465f*cscale}
Nsw5_18 m5_18 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_19 s20 m5_19 {0.465f*cscale}
Nsw5_19 m5_19 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_20 s21 m5_20 {0.465f*cscale}
Nsw5_20 m5_20 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_21 s22 m5_21 {0.465f*cscale}
Nsw5_21 m5_21 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_22 s23 m5_22 {0.465f*cscale}
Nsw5_22 m5_22 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_23 s24 m5_23 {0.465f*cscale}
Nsw5_23 m5_23 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_24 s25 m5_24 {0.465f*cscale}
Nsw5_24 m5_24 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_25 s26 m5_25 {0.465f*cscale}
Nsw5_25 m5_25 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_26 s27 m5_26 {0.465f*cscale}
Nsw5_26 m5_26 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_27 s28 m5_27 {0.465f*cscale}
Nsw5_27 m5_27 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_28 s29 m5_28 {0.465f*cscale}
Nsw5_28 m5_28 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_29 s30 m5_29 {0.465f*cscale}
Nsw5_29 m5_29 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_30 s31 m5_30 {0.465f*cscale}
Nsw5_30 m5_30 code5 vss vss nmos_lvt nfin=1 l=20n
Cu5_31 s32 m5_31 {0.465f*cscale}
Nsw5_31 m5_31 code5 vss vss nmos_lvt nfin=1 l=20n

* code4, nodes s1..s16
Cu4_0 s1 m4_0 {0.465f*cscale}
Nsw4_0 m4_0 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_1 s2 m4_1 {0.465f*cscale}
Nsw4_1 m4_1 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_2 s3 m4_2 {0.465f*cscale}
Nsw4_2 m4_2 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_3 s4 m4_3 {0.465f*cscale}
Nsw4_3 m4_3 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_4 s5 m4_4 {0.465f*cscale}
Nsw4_4 m4_4 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_5 s6 m4_5 {0.465f*cscale}
Nsw4_5 m4_5 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_6 s7 m4_6 {0.465f*cscale}
Nsw4_6 m4_6 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_7 s8 m4_7 {0.465f*cscale}
Nsw4_7 m4_7 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_8 s9 m4_8 {0.465f*cscale}
Nsw4_8 m4_8 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_9 s10 m4_9 {0.465f*cscale}
Nsw4_9 m4_9 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_10 s11 m4_10 {0.465f*cscale}
Nsw4_10 m4_10 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_11 s12 m4_11 {0.465f*cscale}
Nsw4_11 m4_11 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_12 s13 m4_12 {0.465f*cscale}
Nsw4_12 m4_12 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_13 s14 m4_13 {0.465f*cscale}
Nsw4_13 m4_13 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_14 s15 m4_14 {0.465f*cscale}
Nsw4_14 m4_14 code4 vss vss nmos_lvt nfin=1 l=20n
Cu4_15 s16 m4_15 {0.465f*cscale}
Nsw4_15 m4_15 code4 vss vss nmos_lvt nfin=1 l=20n

* code3, nodes s17..s24
Cu3_0 s17 m3_0 {0.465f*cscale}
Nsw3_0 m3_0 code3 vss vss nmos_lvt nfin=1 l=20n
Cu3_1 s18 m3_1 {0.465f*cscale}
Nsw3_1 m3_1 code3 vss vss nmos_lvt nfin=1 l=20n
Cu3_2 s19 m3_2 {0.465f*cscale}
Nsw3_2 m3_2 code3 vss vss nmos_lvt nfin=1 l=20n
Cu3_3 s20 m3_3 {0.465f*cscale}
Nsw3_3 m3_3 code3 vss vss nmos_lvt nfin=1 l=20n
Cu3_4 s21 m3_4 {0.465f*cscale}
Nsw3_4 m3_4 code3 vss vss nmos_lvt nfin=1 l=20n
Cu3_5 s22 m3_5 {0.465f*cscale}
Nsw3_5 m3_5 code3 vss vss nmos_lvt nfin=1 l=20n
Cu3_6 s23 m3_6 {0.465f*cscale}
Nsw3_6 m3_6 code3 vss vss nmos_lvt nfin=1 l=20n
Cu3_7 s24 m3_7 {0.465f*cscale}
Nsw3_7 m3_7 code3 vss vss nmos_lvt nfin=1 l=20n

* code2, nodes s25..s28
Cu2_0 s25 m2_0 {0.465f*cscale}
Nsw2_0 m2_0 code2 vss vss nmos_lvt nfin=1 l=20n
Cu2_1 s26 m2_1 {0.465f*cscale}
Nsw2_1 m2_1 code2 vss vss nmos_lvt nfin=1 l=20n
Cu2_2 s27 m2_2 {0.465f*cscale}
Nsw2_2 m2_2 code2 vss vss nmos_lvt nfin=1 l=20n
Cu2_3 s28 m2_3 {0.465f*cscale}
Nsw2_3 m2_3 code2 vss vss nmos_lvt nfin=1 l=20n

* code1, nodes s29 and s30
Cu1_0 s29 m1_0 {0.465f*cscale}
Nsw1_0 m1_0 code1 vss vss nmos_lvt nfin=1 l=20n
Cu1_1 s30 m1_1 {0.465f*cscale}
Nsw1_1 m1_1 code1 vss vss nmos_lvt nfin=1 l=20n

* code0, node s31
* The code0 unit sits on a falling node, where a unit adds less delay to the rising
* edge at ss than on a rising one, so it is drawn 20% larger.
Cu0_0 s31 m0_0 {0.56f*cscale}
Nsw0_0 m0_0 code0 vss vss nmos_lvt nfin=1 l=20n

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
Cw_s22 s22 vss {wire*cscale}
Cw_s23 s23 vss {wire*cscale}
Cw_s24 s24 vss {wire*cscale}
Cw_s25 s25 vss {wire*cscale}
Cw_s26 s26 vss {wire*cscale}
Cw_s27 s27 vss {wire*cscale}
Cw_s28 s28 vss {wire*cscale}
Cw_s29 s29 vss {wire*cscale}
Cw_s30 s30 vss {wire*cscale}
Cw_s31 s31 vss {wire*cscale}
Cw_s32 s32 vss {wire*cscale}
Cw_s33 s33 vss {wire*cscale}
Cw_m5_0 m5_0 vss {wire*cscale}
Cw_m5_1 m5_1 vss {wire*cscale}
Cw_m5_2 m5_2 vss {wire*cscale}
Cw_m5_3 m5_3 vss {wire*cscale}
Cw_m5_4 m5_4 vss {wire*cscale}
Cw_m5_5 m5_5 vss {wire*cscale}
Cw_m5_6 m5_6 vss {wire*cscale}
Cw_m5_7 m5_7 vss {wire*cscale}
Cw_m5_8 m5_8 vss {wire*cscale}
Cw_m5_9 m5_9 vss {wire*cscale}
Cw_m5_10 m5_10 vss {wire*cscale}
Cw_m5_11 m5_11 vss {wire*cscale}
Cw_m5_12 m5_12 vss {wire*cscale}
Cw_m5_13 m5_13 vss {wire*cscale}
Cw_m5_14 m5_14 vss {wire*cscale}
Cw_m5_15 m5_15 vss {wire*cscale}
Cw_m5_16 m5_16 vss {wire*cscale}
Cw_m5_17 m5_17 vss {wire*cscale}
Cw_m5_18 m5_18 vss {wire*cscale}
Cw_m5_19 m5_19 vss {wire*cscale}
Cw_m5_20 m5_20 vss {wire*cscale}
Cw_m5_21 m5_21 vss {wire*cscale}
Cw_m5_22 m5_22 vss {wire*cscale}
Cw_m5_23 m5_23 vss {wire*cscale}
Cw_m5_24 m5_24 vss {wire*cscale}
Cw_m5_25 m5_25 vss {wire*cscale}
Cw_m5_26 m5_26 vss {wire*cscale}
Cw_m5_27 m5_27 vss {wire*cscale}
Cw_m5_28 m5_28 vss {wire*cscale}
Cw_m5_29 m5_29 vss {wire*cscale}
Cw_m5_30 m5_30 vss {wire*cscale}
Cw_m5_31 m5_31 vss {wire*cscale}
Cw_m4_0 m4_0 vss {wire*cscale}
Cw_m4_1 m4_1 vss {wire*cscale}
Cw_m4_2 m4_2 vss {wire*cscale}
Cw_m4_3 m4_3 vss {wire*cscale}
Cw_m4_4 m4_4 vss {wire*cscale}
Cw_m4_5 m4_5 vss {wire*cscale}
Cw_m4_6 m4_6 vss {wire*cscale}
Cw_m4_7 m4_7 vss {wire*cscale}
Cw_m4_8 m4_8 vss {wire*cscale}
Cw_m4_9 m4_9 vss {wire*cscale}
Cw_m4_10 m4_10 vss {wire*cscale}
Cw_m4_11 m4_11 vss {wire*cscale}
Cw_m4_12 m4_12 vss {wire*cscale}
Cw_m4_13 m4_13 vss {wire*cscale}
Cw_m4_14 m4_14 vss {wire*cscale}
Cw_m4_15 m4_15 vss {wire*cscale}
Cw_m3_0 m3_0 vss {wire*cscale}
Cw_m3_1 m3_1 vss {wire*cscale}
Cw_m3_2 m3_2 vss {wire*cscale}
Cw_m3_3 m3_3 vss {wire*cscale}
Cw_m3_4 m3_4 vss {wire*cscale}
Cw_m3_5 m3_5 vss {wire*cscale}
Cw_m3_6 m3_6 vss {wire*cscale}
Cw_m3_7 m3_7 vss {wire*cscale}
Cw_m2_0 m2_0 vss {wire*cscale}
Cw_m2_1 m2_1 vss {wire*cscale}
Cw_m2_2 m2_2 vss {wire*cscale}
Cw_m2_3 m2_3 vss {wire*cscale}
Cw_m1_0 m1_0 vss {wire*cscale}
Cw_m1_1 m1_1 vss {wire*cscale}
Cw_m0_0 m0_0 vss {wire*cscale}
.ends deskew_line
