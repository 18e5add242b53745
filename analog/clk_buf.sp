* Per-lane phase splitter with a duty trim on the odd clock
.subckt clk_buf ck dcl0 dcl1 dcl2 dcl3 dcl4 ck_e ck_o ck_div vdd vss

* cross-coupled phase splitter
Xsa_p sa ck vdd vdd plvt nfin=2 l=20n $ one line stage of input load
Xsa_n sa ck vss vss nlvt nfin=2 l=20n $ one line stage of input load
Xsb_n ck vdd sb vss nlvt nfin=2 l=20n $ pass gate, about one inverter delay
Xsb_p ck vss sb vdd plvt nfin=2 l=20n $ pass gate, about one inverter delay
Xxa_p sa sb vdd vdd plvt nfin=1 l=20n $ half the splitter, pulls the crossings together
Xxa_n sa sb vss vss nlvt nfin=1 l=20n $ half the splitter, pulls the crossings together
Xxb_p sb sa vdd vdd plvt nfin=1 l=20n $ half the splitter, pulls the crossings together
Xxb_n sb sa vss vss nlvt nfin=1 l=20n $ half the splitter, pulls the crossings together

* even chain
* Its four loads match the odd chain at code 16 (half the trim range), so code 16 leaves
* the even-to-odd spacing near the deskewed clock's high time at every corner.
Xe1_p e1 sa vdd vdd pslvt nfin=3 l=20n $ same stage as the odd chain
Xe1_n e1 sa vss vss nslvt nfin=3 l=20n $ same stage as the odd chain
Xe2_p e2 e1 vdd vdd pslvt nfin=3 l=20n $ same stage as the odd chain
Xe2_n e2 e1 vss vss nslvt nfin=3 l=20n $ same stage as the odd chain
Xe3_p e3 e2 vdd vdd pslvt nfin=3 l=20n $ same stage as the odd chain
Xe3_n e3 e2 vss vss nslvt nfin=3 l=20n $ same stage as the odd chain
Xe4_p e4 e3 vdd vdd pslvt nfin=3 l=20n $ same stage as the odd chain
Xe4_n e4 e3 vss vss nslvt nfin=3 l=20n $ same stage as the odd chain
Xde_p ck_e e4 vdd vdd pslvt nfin=6 l=20n $ even slicer and one flip-flop, fan-out near 4
Xde_n ck_e e4 vss vss nslvt nfin=6 l=20n $ even slicer and one flip-flop, fan-out near 4
Xdd_p ck_div e4 vdd vdd pslvt nfin=3 l=20n $ three static flip-flop clocks
Xdd_n ck_div e4 vss vss nslvt nfin=3 l=20n $ three static flip-flop clocks
Ce1 e1 vss {1.75f*cscale} $ a quarter of code 16 plus the odd chain's two extra stages
Ce2 e2 vss {1.75f*cscale} $ a quarter of code 16 plus the odd chain's two extra stages
Ce3 e3 vss {1.75f*cscale} $ a quarter of code 16 plus the odd chain's two extra stages
Ce4 e4 vss {1.75f*cscale} $ a quarter of code 16 plus the odd chain's two extra stages

* odd chain, trimmed on o1 to o5
Xo1_p o1 sb vdd vdd pslvt nfin=3 l=20n $ about 10 ps of trim a node at ss keeps whole swings
Xo1_n o1 sb vss vss nslvt nfin=3 l=20n $ about 10 ps of trim a node at ss keeps whole swings
Xo2_p o2 o1 vdd vdd pslvt nfin=3 l=20n $ about 10 ps of trim a node at ss keeps whole swings
Xo2_n o2 o1 vss vss nslvt nfin=3 l=20n $ about 10 ps of trim a node at ss keeps whole swings
Xo3_p o3 o2 vdd vdd pslvt nfin=3 l=20n $ about 10 ps of trim a node at ss keeps whole swings
Xo3_n o3 o2 vss vss nslvt nfin=3 l=20n $ about 10 ps of trim a node at ss keeps whole swings
Xo4_p o4 o3 vdd vdd pslvt nfin=3 l=20n $ about 10 ps of trim a node at ss keeps whole swings
Xo4_n o4 o3 vss vss nslvt nfin=3 l=20n $ about 10 ps of trim a node at ss keeps whole swings
Xo5_p o5 o4 vdd vdd pslvt nfin=3 l=20n $ about 10 ps of trim a node at ss keeps whole swings
Xo5_n o5 o4 vss vss nslvt nfin=3 l=20n $ about 10 ps of trim a node at ss keeps whole swings
Xo6_p o6 o5 vdd vdd pslvt nfin=4 l=20n $ untrimmed, drives the odd clock driver
Xo6_n o6 o5 vss vss nslvt nfin=4 l=20n $ untrimmed, drives the odd clock driver
Xdo_p ck_o o6 vdd vdd pslvt nfin=12 l=20n $ odd slicer and eight flip-flops, fan-out near 5
Xdo_n ck_o o6 vss vss nslvt nfin=12 l=20n $ odd slicer and eight flip-flops, fan-out near 5

* trim
* A piece's weight follows the driver that moves its node on the measured edge. Against the
* pieces on o1, o3 and o5 (pulled up), those on o2 and o4 (pulled down) weigh about 20% more
* at tt than at ss, so bits 2 to 4 each keep three eighths to a half of their units on o2 and
* o4, or the carries into them open up at tt. The bottom plate of a piece switches to the rail
* its node rests at while the clock is parked high, so an off plate is never pumped past a rail
* on the first edge after a park, and the pieces on o2 and o4 need the complements. Three fins
* a unit keep the switch resistance from hiding part of a piece on fast edges, because that
* share changes with the other bits and opened the carries at ss. Sizes give binary steps at ss.
Xb2_p dcl2_b dcl2 vdd vdd plvt nfin=1 l=20n $ static, drives one switch gate
Xb2_n dcl2_b dcl2 vss vss nlvt nfin=1 l=20n $ static, drives one switch gate
Xb3_p dcl3_b dcl3 vdd vdd plvt nfin=1 l=20n $ static, drives one switch gate
Xb3_n dcl3_b dcl3 vss vss nlvt nfin=1 l=20n $ static, drives one switch gate
Xb4_p dcl4_b dcl4 vdd vdd plvt nfin=1 l=20n $ static, drives two switch gates
Xb4_n dcl4_b dcl4 vss vss nlvt nfin=1 l=20n $ static, drives two switch gates
Ct4_o1 o1 t4_o1 {1.862f*cscale} $ bit 4, 6 of its 16 units
Xt4_o1 t4_o1 dcl4 vss vss nlvt nfin=18 l=20n $ three fins a unit
Ct4_o2 o2 t4_o2 {0.935f*cscale} $ bit 4, 3 of its 16 units
Xt4_o2 t4_o2 dcl4_b vdd vdd plvt nfin=9 l=20n $ three fins a unit
Ct4_o3 o3 t4_o3 {1.241f*cscale} $ bit 4, 4 of its 16 units
Xt4_o3 t4_o3 dcl4 vss vss nlvt nfin=12 l=20n $ three fins a unit
Ct4_o4 o4 t4_o4 {0.935f*cscale} $ bit 4, 3 of its 16 units
Xt4_o4 t4_o4 dcl4_b vdd vdd plvt nfin=9 l=20n $ three fins a unit
Ct3_o3 o3 t3_o3 {0.988f*cscale} $ bit 3, 3 of its 8 units
Xt3_o3 t3_o3 dcl3 vss vss nlvt nfin=9 l=20n $ three fins a unit
Ct3_o4 o4 t3_o4 {0.988f*cscale} $ bit 3, 3 of its 8 units
Xt3_o4 t3_o4 dcl3_b vdd vdd plvt nfin=9 l=20n $ three fins a unit
Ct3_o5 o5 t3_o5 {0.656f*cscale} $ bit 3, 2 of its 8 units
Xt3_o5 t3_o5 dcl3 vss vss nlvt nfin=6 l=20n $ three fins a unit
Ct2_o2 o2 t2_o2 {0.717f*cscale} $ bit 2, 2 of its 4 units
Xt2_o2 t2_o2 dcl2_b vdd vdd plvt nfin=6 l=20n $ three fins a unit
Ct2_o5 o5 t2_o5 {0.717f*cscale} $ bit 2, 2 of its 4 units
Xt2_o5 t2_o5 dcl2 vss vss nlvt nfin=6 l=20n $ three fins a unit
Ct1_o5 o5 t1_o5 {0.727f*cscale} $ bit 1, both units
Xt1_o5 t1_o5 dcl1 vss vss nlvt nfin=6 l=20n $ three fins a unit
Ct0_o5 o5 t0_o5 {0.410f*cscale} $ bit 0, the unit step
Xt0_o5 t0_o5 dcl0 vss vss nlvt nfin=3 l=20n $ three fins a unit

* wire load
Cw_sa sa vss {wire*cscale}
Cw_sb sb vss {wire*cscale}
Cw_e1 e1 vss {wire*cscale}
Cw_e2 e2 vss {wire*cscale}
Cw_e3 e3 vss {wire*cscale}
Cw_e4 e4 vss {wire*cscale}
Cw_o1 o1 vss {wire*cscale}
Cw_o2 o2 vss {wire*cscale}
Cw_o3 o3 vss {wire*cscale}
Cw_o4 o4 vss {wire*cscale}
Cw_o5 o5 vss {wire*cscale}
Cw_o6 o6 vss {wire*cscale}
Cw_dcl2_b dcl2_b vss {wire*cscale}
Cw_dcl3_b dcl3_b vss {wire*cscale}
Cw_dcl4_b dcl4_b vss {wire*cscale}
Cw_t4_o1 t4_o1 vss {wire*cscale}
Cw_t4_o2 t4_o2 vss {wire*cscale}
Cw_t4_o3 t4_o3 vss {wire*cscale}
Cw_t4_o4 t4_o4 vss {wire*cscale}
Cw_t3_o3 t3_o3 vss {wire*cscale}
Cw_t3_o4 t3_o4 vss {wire*cscale}
Cw_t3_o5 t3_o5 vss {wire*cscale}
Cw_t2_o2 t2_o2 vss {wire*cscale}
Cw_t2_o5 t2_o5 vss {wire*cscale}
Cw_t1_o5 t1_o5 vss {wire*cscale}
Cw_t0_o5 t0_o5 vss {wire*cscale}
.ends clk_buf
