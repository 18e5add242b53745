* Shared receive clock distribution buffer for sixteen lanes
.subckt clk_dist ck ckb ck16 vdd vss

* input stage
Xp1 x ck vdd vdd plvt nfin=4 l=20n $ same load on ck and ckb for cml2cmos
Xn1 x ck vss vss nlvt nfin=4 l=20n
Xp1b xb ckb vdd vdd plvt nfin=4 l=20n
Xn1b xb ckb vss vss nlvt nfin=4 l=20n

* weak cross-coupled pair holds x and xb complementary
Xxp xb x vdd vdd plvt nfin=1 l=20n $ a quarter of the input stage
Xxn xb x vss vss nlvt nfin=1 l=20n
Xxbp x xb vdd vdd plvt nfin=1 l=20n
Xxbn x xb vss vss nlvt nfin=1 l=20n

* line driver
Xp2 ck16 x vdd vdd pslvt nfin=24 l=20n $ sixteen 8-fin line inputs and 20 fF of group wire
Xn2 ck16 x vss vss nslvt nfin=24 l=20n

Cw_x x vss {wire*cscale}
Cw_xb xb vss {wire*cscale}
.ends clk_dist
