* Per-lane phase splitter with a two-sided duty trim
.subckt clk_buf ck dcl0 dcl1 dcl2 dcl3 dcl4 ck_e ck_o ck_div vdd vss

* cross-coupled phase splitter
* The even chain starts on the pass gate side and the odd chain on the inverter side, so
* each chain has three trimmed nodes and a driver, and their delays match at code 16.
Xsa_p sa ck vdd vdd plvt nfin=3 l=20n $ one trimmed chain and half the pair, fan-out near 3
Xsa_n sa ck vss vss nlvt nfin=3 l=20n
Xsb_n ck vdd sb vss nlvt nfin=3 l=20n $ pass gate, about one inverter delay
Xsb_p ck vss sb vdd plvt nfin=3 l=20n
Xxa_p sa sb vdd vdd plvt nfin=1 l=20n $ a third of the splitter, pulls the crossings together
Xxa_n sa sb vss vss nlvt nfin=1 l=20n
Xxb_p sb sa vdd vdd plvt nfin=1 l=20n
Xxb_n sb sa vss vss nlvt nfin=1 l=20n

* even chain, trimmed on e1 to e3 below code 16
Xe1_p e1 sb vdd vdd pslvt nfin=3 l=20n $ about 9 ps of trim a node at ss keeps whole swings
Xe1_n e1 sb vss vss nslvt nfin=3 l=20n
Xe2_p e2 e1 vdd vdd pslvt nfin=3 l=20n
Xe2_n e2 e1 vss vss nslvt nfin=3 l=20n
Xe3_p e3 e2 vdd vdd pslvt nfin=3 l=20n
Xe3_n e3 e2 vss vss nslvt nfin=3 l=20n
Xde_p ck_e e3 vdd vdd pslvt nfin=8 l=20n $ even slicer and one flip-flop, fan-out near 3
Xde_n ck_e e3 vss vss nslvt nfin=8 l=20n
Xdd_p ck_div e3 vdd vdd pslvt nfin=3 l=20n $ three static flip-flop clocks
Xdd_n ck_div e3 vss vss nslvt nfin=3 l=20n

* odd chain, trimmed on o1 to o3 above code 16
Xo1_p o1 sa vdd vdd pslvt nfin=3 l=20n $ as the even chain
Xo1_n o1 sa vss vss nslvt nfin=3 l=20n
Xo2_p o2 o1 vdd vdd pslvt nfin=3 l=20n
Xo2_n o2 o1 vss vss nslvt nfin=3 l=20n
Xo3_p o3 o2 vdd vdd pslvt nfin=3 l=20n
Xo3_n o3 o2 vss vss nslvt nfin=3 l=20n
Xdo_p ck_o o3 vdd vdd pslvt nfin=12 l=20n $ odd slicer and eight flip-flops, fan-out near 5
Xdo_n ck_o o3 vss vss nslvt nfin=12 l=20n

* trim decode
* Below code 16 the even chain carries 16 - code units (dcl3..0 inverted, plus one unit
* on ~dcl4), above it the odd chain carries code - 16, so code 16 loads neither chain.
* en is NOR(dcl4, dcl) for the even pieces and on_b is NAND(dcl4, dcl) for the odd ones.
Xen0_p1 en0_u dcl4 vdd vdd plvt nfin=1 l=20n $ minimum, static
Xen0_p2 en0 dcl0 en0_u vdd plvt nfin=1 l=20n
Xen0_n1 en0 dcl4 vss vss nlvt nfin=1 l=20n
Xen0_n2 en0 dcl0 vss vss nlvt nfin=1 l=20n
Xon0_p1 on0_b dcl4 vdd vdd plvt nfin=1 l=20n
Xon0_p2 on0_b dcl0 vdd vdd plvt nfin=1 l=20n
Xon0_n1 on0_b dcl4 on0_m vss nlvt nfin=1 l=20n
Xon0_n2 on0_m dcl0 vss vss nlvt nfin=1 l=20n
Xen1_p1 en1_u dcl4 vdd vdd plvt nfin=1 l=20n
Xen1_p2 en1 dcl1 en1_u vdd plvt nfin=1 l=20n
Xen1_n1 en1 dcl4 vss vss nlvt nfin=1 l=20n
Xen1_n2 en1 dcl1 vss vss nlvt nfin=1 l=20n
Xeb1_p en1_b en1 vdd vdd plvt nfin=1 l=20n
Xeb1_n en1_b en1 vss vss nlvt nfin=1 l=20n
Xon1_p1 on1_b dcl4 vdd vdd plvt nfin=1 l=20n
Xon1_p2 on1_b dcl1 vdd vdd plvt nfin=1 l=20n
Xon1_n1 on1_b dcl4 on1_m vss nlvt nfin=1 l=20n
Xon1_n2 on1_m dcl1 vss vss nlvt nfin=1 l=20n
Xob1_p on1 on1_b vdd vdd plvt nfin=1 l=20n
Xob1_n on1 on1_b vss vss nlvt nfin=1 l=20n
Xen2_p1 en2_u dcl4 vdd vdd plvt nfin=1 l=20n
Xen2_p2 en2 dcl2 en2_u vdd plvt nfin=1 l=20n
Xen2_n1 en2 dcl4 vss vss nlvt nfin=1 l=20n
Xen2_n2 en2 dcl2 vss vss nlvt nfin=1 l=20n
Xeb2_p en2_b en2 vdd vdd plvt nfin=1 l=20n
Xeb2_n en2_b en2 vss vss nlvt nfin=1 l=20n
Xon2_p1 on2_b dcl4 vdd vdd plvt nfin=1 l=20n
Xon2_p2 on2_b dcl2 vdd vdd plvt nfin=1 l=20n
Xon2_n1 on2_b dcl4 on2_m vss nlvt nfin=1 l=20n
Xon2_n2 on2_m dcl2 vss vss nlvt nfin=1 l=20n
Xob2_p on2 on2_b vdd vdd plvt nfin=1 l=20n
Xob2_n on2 on2_b vss vss nlvt nfin=1 l=20n
Xen3_p1 en3_u dcl4 vdd vdd plvt nfin=1 l=20n
Xen3_p2 en3 dcl3 en3_u vdd plvt nfin=1 l=20n
Xen3_n1 en3 dcl4 vss vss nlvt nfin=1 l=20n
Xen3_n2 en3 dcl3 vss vss nlvt nfin=1 l=20n
Xeb3_p en3_b en3 vdd vdd plvt nfin=1 l=20n
Xeb3_n en3_b en3 vss vss nlvt nfin=1 l=20n
Xon3_p1 on3_b dcl4 vdd vdd plvt nfin=1 l=20n
Xon3_p2 on3_b dcl3 vdd vdd plvt nfin=1 l=20n
Xon3_n1 on3_b dcl4 on3_m vss nlvt nfin=1 l=20n
Xon3_n2 on3_m dcl3 vss vss nlvt nfin=1 l=20n
Xob3_p on3 on3_b vdd vdd plvt nfin=1 l=20n
Xob3_n on3 on3_b vss vss nlvt nfin=1 l=20n
Xb4_p dcl4_b dcl4 vdd vdd plvt nfin=1 l=20n
Xb4_n dcl4_b dcl4 vss vss nlvt nfin=1 l=20n

* trim pieces
* A piece's weight follows the driver that moves its node on the measured edge, and a
* pulled-down piece weighs about 20% more at tt than at ss against a pulled-up one, so bits
* 1 to 3 keep about half their units on pulled-down nodes. The bottom plate switches to
* the rail its node rests at while the clock is parked high (ck high, sb high, sa low), so
* an off plate is never pumped past a rail on the first edge after a park. Three fins a unit
* keep the switch resistance from hiding part of a piece on fast edges. Sizes give binary
* steps at ss.
Ct3_o1 o1 t3_o1 {1.193f*cscale} $ bit 3, 3 of its 8 units, pulled down
Xt3_o1 t3_o1 on3_b vdd vdd plvt nfin=9 l=20n $ three fins a unit
Ct3_o2 o2 t3_o2 {1.193f*cscale} $ bit 3, 3 of its 8 units, pulled up
Xt3_o2 t3_o2 on3 vss vss nlvt nfin=9 l=20n $ three fins a unit
Ct3_o3 o3 t3_o3 {0.796f*cscale} $ bit 3, 2 of its 8 units, pulled down
Xt3_o3 t3_o3 on3_b vdd vdd plvt nfin=6 l=20n $ three fins a unit
Ct2_o2 o2 t2_o2 {0.821f*cscale} $ bit 2, 2 of its 4 units, pulled up
Xt2_o2 t2_o2 on2 vss vss nlvt nfin=6 l=20n $ three fins a unit
Ct2_o3 o3 t2_o3 {0.821f*cscale} $ bit 2, 2 of its 4 units, pulled down
Xt2_o3 t2_o3 on2_b vdd vdd plvt nfin=6 l=20n $ three fins a unit
Ct1_o1 o1 t1_o1 {0.452f*cscale} $ bit 1, 1 of its 2 units, pulled down
Xt1_o1 t1_o1 on1_b vdd vdd plvt nfin=3 l=20n $ three fins a unit
Ct1_o2 o2 t1_o2 {0.452f*cscale} $ bit 1, 1 of its 2 units, pulled up
Xt1_o2 t1_o2 on1 vss vss nlvt nfin=3 l=20n $ three fins a unit
Ct0_o1 o1 t0_o1 {0.522f*cscale} $ bit 0, 1 of its 1 units, pulled down
Xt0_o1 t0_o1 on0_b vdd vdd plvt nfin=3 l=20n $ three fins a unit
Ct3_e1 e1 t3_e1 {1.160f*cscale} $ bit 3, 3 of its 8 units, pulled down
Xt3_e1 t3_e1 en3 vss vss nlvt nfin=9 l=20n $ three fins a unit
Ct3_e2 e2 t3_e2 {1.160f*cscale} $ bit 3, 3 of its 8 units, pulled up
Xt3_e2 t3_e2 en3_b vdd vdd plvt nfin=9 l=20n $ three fins a unit
Ct3_e3 e3 t3_e3 {0.773f*cscale} $ bit 3, 2 of its 8 units, pulled down
Xt3_e3 t3_e3 en3 vss vss nlvt nfin=6 l=20n $ three fins a unit
Ct2_e2 e2 t2_e2 {0.809f*cscale} $ bit 2, 2 of its 4 units, pulled up
Xt2_e2 t2_e2 en2_b vdd vdd plvt nfin=6 l=20n $ three fins a unit
Ct2_e3 e3 t2_e3 {0.809f*cscale} $ bit 2, 2 of its 4 units, pulled down
Xt2_e3 t2_e3 en2 vss vss nlvt nfin=6 l=20n $ three fins a unit
Ct1_e1 e1 t1_e1 {0.435f*cscale} $ bit 1, 1 of its 2 units, pulled down
Xt1_e1 t1_e1 en1 vss vss nlvt nfin=3 l=20n $ three fins a unit
Ct1_e2 e2 t1_e2 {0.435f*cscale} $ bit 1, 1 of its 2 units, pulled up
Xt1_e2 t1_e2 en1_b vdd vdd plvt nfin=3 l=20n $ three fins a unit
Ct0_e1 e1 t0_e1 {0.469f*cscale} $ bit 0, 1 of its 1 units, pulled down
Xt0_e1 t0_e1 en0 vss vss nlvt nfin=3 l=20n $ three fins a unit
Ctc_e3 e3 tc_e3 {0.511f*cscale} $ ~dcl4, the +1 of the even count, pulled down
Xtc_e3 tc_e3 dcl4_b vss vss nlvt nfin=3 l=20n $ three fins a unit

* wire load
Cw_sa sa vss {wire*cscale}
Cw_sb sb vss {wire*cscale}
Cw_e1 e1 vss {wire*cscale}
Cw_e2 e2 vss {wire*cscale}
Cw_e3 e3 vss {wire*cscale}
Cw_o1 o1 vss {wire*cscale}
Cw_o2 o2 vss {wire*cscale}
Cw_o3 o3 vss {wire*cscale}
Cw_en0_u en0_u vss {wire*cscale}
Cw_en0 en0 vss {wire*cscale}
Cw_on0_b on0_b vss {wire*cscale}
Cw_on0_m on0_m vss {wire*cscale}
Cw_en1_u en1_u vss {wire*cscale}
Cw_en1 en1 vss {wire*cscale}
Cw_en1_b en1_b vss {wire*cscale}
Cw_on1_b on1_b vss {wire*cscale}
Cw_on1_m on1_m vss {wire*cscale}
Cw_on1 on1 vss {wire*cscale}
Cw_en2_u en2_u vss {wire*cscale}
Cw_en2 en2 vss {wire*cscale}
Cw_en2_b en2_b vss {wire*cscale}
Cw_on2_b on2_b vss {wire*cscale}
Cw_on2_m on2_m vss {wire*cscale}
Cw_on2 on2 vss {wire*cscale}
Cw_en3_u en3_u vss {wire*cscale}
Cw_en3 en3 vss {wire*cscale}
Cw_en3_b en3_b vss {wire*cscale}
Cw_on3_b on3_b vss {wire*cscale}
Cw_on3_m on3_m vss {wire*cscale}
Cw_on3 on3 vss {wire*cscale}
Cw_dcl4_b dcl4_b vss {wire*cscale}
Cw_t3_o1 t3_o1 vss {wire*cscale}
Cw_t3_o2 t3_o2 vss {wire*cscale}
Cw_t3_o3 t3_o3 vss {wire*cscale}
Cw_t2_o2 t2_o2 vss {wire*cscale}
Cw_t2_o3 t2_o3 vss {wire*cscale}
Cw_t1_o1 t1_o1 vss {wire*cscale}
Cw_t1_o2 t1_o2 vss {wire*cscale}
Cw_t0_o1 t0_o1 vss {wire*cscale}
Cw_t3_e1 t3_e1 vss {wire*cscale}
Cw_t3_e2 t3_e2 vss {wire*cscale}
Cw_t3_e3 t3_e3 vss {wire*cscale}
Cw_t2_e2 t2_e2 vss {wire*cscale}
Cw_t2_e3 t2_e3 vss {wire*cscale}
Cw_t1_e1 t1_e1 vss {wire*cscale}
Cw_t1_e2 t1_e2 vss {wire*cscale}
Cw_t0_e1 t0_e1 vss {wire*cscale}
Cw_tc_e3 tc_e3 vss {wire*cscale}
.ends clk_buf
