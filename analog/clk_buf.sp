* Per-lane slicer and divider clock buffers
.subckt clk_buf ck ckb ck_e ck_o ck_div vdd vss

* The two paths are kept apart (no cross-coupling) because only their rising edges
* carry timing, and the deskew lines move the falling edges by a little more.

* input stage
Np1 x ck vdd vdd pmos_lvt nfin=2 l=20n $ same load as one deskew stage
Nn1 x ck vss vss nmos_lvt nfin=2 l=20n
Np1b xb ckb vdd vdd pmos_lvt nfin=2 l=20n
Nn1b xb ckb vss vss nmos_lvt nfin=2 l=20n

* even slicer and divider clocks
Npe ck_e x vdd vdd pmos_lvt nfin=4 l=20n $ slicer clock and one shift stage
Nne ck_e x vss vss nmos_lvt nfin=4 l=20n
Npd ck_div x vdd vdd pmos_lvt nfin=2 l=20n $ two divider flip-flops
Nnd ck_div x vss vss nmos_lvt nfin=2 l=20n

* odd slicer clock, also the deserialiser shift clock
Npo ck_o xb vdd vdd pmos_lvt nfin=8 l=20n $ slicer clock and eight shift stages
Nno ck_o xb vss vss nmos_lvt nfin=8 l=20n

Cw_x x vss {wire*cscale}
Cw_xb xb vss {wire*cscale}
.ends clk_buf
