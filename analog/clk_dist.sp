* Shared receive clock distribution buffer for sixteen lanes
.subckt clk_dist ck ckb ck16 vdd vss

* input stage
Np1 x ck vdd vdd pmos_lvt nfin=4 l=20n $ same load on ck and ckb for cml2cmos
Nn1 x ck vss vss nmos_lvt nfin=4 l=20n
Np1b xb ckb vdd vdd pmos_lvt nfin=4 l=20n
Nn1b xb ckb vss vss nmos_lvt nfin=4 l=20n

* weak cross-coupled pair holds x and xb complementary
Nxp xb x vdd vdd pmos_lvt nfin=1 l=20n $ a quarter of the input stage
Nxn xb x vss vss nmos_lvt nfin=1 l=20n
Nxbp x xb vdd vdd pmos_lvt nfin=1 l=20n
Nxbn x xb vss vss nmos_lvt nfin=1 l=20n

* line driver
Np2 ck16 x vdd vdd pmos_slvt nfin=24 l=20n $ sixteen 8-fin line inputs and 20 fF of group wire
Nn2 ck16 x vss vss nmos_slvt nfin=24 l=20n

Cw_x x vss {wire*cscale}
Cw_xb xb vss {wire*cscale}
.ends clk_dist
