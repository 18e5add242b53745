* Park pair of the forwarded clock driver, on the clock driver's pads, header, loads and tail gate
.subckt clk_park_pair inp inn padp padn tailg vss

* pair, cross-wired as in cml_driver so padp follows inp
Xpair_p padn inp cs vss nslvt nfin=120 l=20n $ a quarter of the 480-fin main pair, same current density
Xpair_n padp inn cs vss nslvt nfin=120 l=20n $ matched

* tail
* In park the main pair steers 4 parts of the current one way and this pair 1 part the other,
* so the pads sit at (4-1)/(4+1) = 0.6 of the running differential.
Xtail cs tailg vss vss nlvt nfin=135 l=20n $ a quarter of the 540-fin main tail, same knee

Cw_cs cs vss {wire*cscale}
.ends clk_park_pair
