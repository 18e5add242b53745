* Shared receive clock distribution buffer for sixteen lanes
.subckt clk_dist ck ckb ck16 vdd vss

* input stage
Xp1 x ck vdd vdd plvt nfin=8 l=20n $ a sixth of the line driver, same load on ck and ckb
Xn1 x ck vss vss nlvt nfin=8 l=20n
Xp1b xb ckb vdd vdd plvt nfin=8 l=20n
Xn1b xb ckb vss vss nlvt nfin=8 l=20n

* weak cross-coupled pair holds x and xb complementary
Xxp xb x vdd vdd plvt nfin=1 l=20n $ an eighth of the input stage
Xxn xb x vss vss nlvt nfin=1 l=20n
Xxbp x xb vdd vdd plvt nfin=1 l=20n
Xxbn x xb vss vss nlvt nfin=1 l=20n

* line driver
Xp2 ck16 x vdd vdd pslvt nfin=48 l=20n $ sixteen 4-fin line inputs and 20 fF of group wire in about 9 ps
Xn2 ck16 x vss vss nslvt nfin=48 l=20n

Cw_x x vss {wire*cscale}
Cw_xb xb vss {wire*cscale}
.ends clk_dist
