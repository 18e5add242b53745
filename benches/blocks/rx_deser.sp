* rx_deser: PRBS7 words at ck_word, with the clock parked high for 100 ns in the middle


.subckt clk_inv a y vdd vss fins=4
Xp y a vdd vdd plvt nfin={fins} l=20n
Xn y a vss vss nlvt nfin={fins} l=20n
.ends clk_inv

* slicer decision delay after its clock edge
.param tdec=30p

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vdes vdd_des 0 {vdd}

* 8 GHz clocks, ck_e rising at 200 ps + n x 125 ps. After edge 51 they park (ck_e high, ck_o low)
* for exactly 800 periods, so the edges come back in phase.
vcke cke_src vss pwl(0 {vdd}
+ 192.5p {vdd} 207.5p 0 255p 0 270p {vdd} 317.5p {vdd} 332.5p 0 380p 0 395p {vdd} 442.5p {vdd} 457.5p 0 505p 0 520p {vdd}
+ 567.5p {vdd} 582.5p 0 630p 0 645p {vdd} 692.5p {vdd} 707.5p 0 755p 0 770p {vdd} 817.5p {vdd} 832.5p 0 880p 0 895p {vdd}
+ 942.5p {vdd} 957.5p 0 1005p 0 1020p {vdd} 1067.5p {vdd} 1082.5p 0 1130p 0 1145p {vdd} 1192.5p {vdd} 1207.5p 0 1255p 0 1270p {vdd}
+ 1317.5p {vdd} 1332.5p 0 1380p 0 1395p {vdd} 1442.5p {vdd} 1457.5p 0 1505p 0 1520p {vdd} 1567.5p {vdd} 1582.5p 0 1630p 0 1645p {vdd}
+ 1692.5p {vdd} 1707.5p 0 1755p 0 1770p {vdd} 1817.5p {vdd} 1832.5p 0 1880p 0 1895p {vdd} 1942.5p {vdd} 1957.5p 0 2005p 0 2020p {vdd}
+ 2067.5p {vdd} 2082.5p 0 2130p 0 2145p {vdd} 2192.5p {vdd} 2207.5p 0 2255p 0 2270p {vdd} 2317.5p {vdd} 2332.5p 0 2380p 0 2395p {vdd}
+ 2442.5p {vdd} 2457.5p 0 2505p 0 2520p {vdd} 2567.5p {vdd} 2582.5p 0 2630p 0 2645p {vdd} 2692.5p {vdd} 2707.5p 0 2755p 0 2770p {vdd}
+ 2817.5p {vdd} 2832.5p 0 2880p 0 2895p {vdd} 2942.5p {vdd} 2957.5p 0 3005p 0 3020p {vdd} 3067.5p {vdd} 3082.5p 0 3130p 0 3145p {vdd}
+ 3192.5p {vdd} 3207.5p 0 3255p 0 3270p {vdd} 3317.5p {vdd} 3332.5p 0 3380p 0 3395p {vdd} 3442.5p {vdd} 3457.5p 0 3505p 0 3520p {vdd}
+ 3567.5p {vdd} 3582.5p 0 3630p 0 3645p {vdd} 3692.5p {vdd} 3707.5p 0 3755p 0 3770p {vdd} 3817.5p {vdd} 3832.5p 0 3880p 0 3895p {vdd}
+ 3942.5p {vdd} 3957.5p 0 4005p 0 4020p {vdd} 4067.5p {vdd} 4082.5p 0 4130p 0 4145p {vdd} 4192.5p {vdd} 4207.5p 0 4255p 0 4270p {vdd}
+ 4317.5p {vdd} 4332.5p 0 4380p 0 4395p {vdd} 4442.5p {vdd} 4457.5p 0 4505p 0 4520p {vdd} 4567.5p {vdd} 4582.5p 0 4630p 0 4645p {vdd}
+ 4692.5p {vdd} 4707.5p 0 4755p 0 4770p {vdd} 4817.5p {vdd} 4832.5p 0 4880p 0 4895p {vdd} 4942.5p {vdd} 4957.5p 0 5005p 0 5020p {vdd}
+ 5067.5p {vdd} 5082.5p 0 5130p 0 5145p {vdd} 5192.5p {vdd} 5207.5p 0 5255p 0 5270p {vdd} 5317.5p {vdd} 5332.5p 0 5380p 0 5395p {vdd}
+ 5442.5p {vdd} 5457.5p 0 5505p 0 5520p {vdd} 5567.5p {vdd} 5582.5p 0 5630p 0 5645p {vdd} 5692.5p {vdd} 5707.5p 0 5755p 0 5770p {vdd}
+ 5817.5p {vdd} 5832.5p 0 5880p 0 5895p {vdd} 5942.5p {vdd} 5957.5p 0 6005p 0 6020p {vdd} 6067.5p {vdd} 6082.5p 0 6130p 0 6145p {vdd}
+ 6192.5p {vdd} 6207.5p 0 6255p 0 6270p {vdd} 6317.5p {vdd} 6332.5p 0 6380p 0 6395p {vdd} 6442.5p {vdd} 6457.5p 0 6505p 0 6520p {vdd}
+ 6567.5p {vdd} 6582.5p 0 106.63n 0 106.645n {vdd} 106.6925n {vdd} 106.7075n 0 106.755n 0 106.77n {vdd} 106.8175n {vdd} 106.8325n 0 106.88n 0 106.895n {vdd}
+ 106.9425n {vdd} 106.9575n 0 107.005n 0 107.02n {vdd} 107.0675n {vdd} 107.0825n 0 107.13n 0 107.145n {vdd} 107.1925n {vdd} 107.2075n 0 107.255n 0 107.27n {vdd}
+ 107.3175n {vdd} 107.3325n 0 107.38n 0 107.395n {vdd} 107.4425n {vdd} 107.4575n 0 107.505n 0 107.52n {vdd} 107.5675n {vdd} 107.5825n 0 107.63n 0 107.645n {vdd}
+ 107.6925n {vdd} 107.7075n 0 107.755n 0 107.77n {vdd} 107.8175n {vdd} 107.8325n 0 107.88n 0 107.895n {vdd} 107.9425n {vdd} 107.9575n 0 108.005n 0 108.02n {vdd}
+ 108.0675n {vdd} 108.0825n 0 108.13n 0 108.145n {vdd} 108.1925n {vdd} 108.2075n 0 108.255n 0 108.27n {vdd} 108.3175n {vdd} 108.3325n 0 108.38n 0 108.395n {vdd}
+ 108.4425n {vdd} 108.4575n 0 108.505n 0 108.52n {vdd} 108.5675n {vdd} 108.5825n 0 108.63n 0 108.645n {vdd} 108.6925n {vdd} 108.7075n 0 108.755n 0 108.77n {vdd}
+ 108.8175n {vdd} 108.8325n 0 108.88n 0 108.895n {vdd} 108.9425n {vdd} 108.9575n 0 109.005n 0 109.02n {vdd} 109.0675n {vdd} 109.0825n 0 109.13n 0 109.145n {vdd}
+ 109.1925n {vdd} 109.2075n 0 109.255n 0 109.27n {vdd} 109.3175n {vdd} 109.3325n 0 109.38n 0 109.395n {vdd} 109.4425n {vdd} 109.4575n 0 109.505n 0 109.52n {vdd}
+ 109.5675n {vdd} 109.5825n 0 109.63n 0 109.645n {vdd} 109.6925n {vdd} 109.7075n 0 109.755n 0 109.77n {vdd} 109.8175n {vdd} 109.8325n 0 109.88n 0 109.895n {vdd}
+ 109.9425n {vdd} 109.9575n 0 110.005n 0 110.02n {vdd} 110.0675n {vdd} 110.0825n 0 110.13n 0 110.145n {vdd} 110.1925n {vdd} 110.2075n 0 110.255n 0 110.27n {vdd}
+ 110.3175n {vdd} 110.3325n 0 110.38n 0 110.395n {vdd} 110.4425n {vdd} 110.4575n 0 110.505n 0 110.52n {vdd} 110.5675n {vdd} 110.5825n 0 110.63n 0 110.645n {vdd}
+ 110.6925n {vdd} 110.7075n 0 110.755n 0 110.77n {vdd} 110.8175n {vdd} 110.8325n 0 110.88n 0 110.895n {vdd} 110.9425n {vdd} 110.9575n 0 111.005n 0 111.02n {vdd}
+ 111.0675n {vdd} 111.0825n 0 111.13n 0 111.145n {vdd} 111.1925n {vdd} 111.2075n 0 111.255n 0 111.27n {vdd} 111.3175n {vdd} 111.3325n 0 111.38n 0 111.395n {vdd}
+ 111.4425n {vdd} 111.4575n 0 111.505n 0 111.52n {vdd} 111.5675n {vdd} 111.5825n 0 111.63n 0 111.645n {vdd} 111.6925n {vdd} 111.7075n 0 111.755n 0 111.77n {vdd}
+ 111.8175n {vdd} 111.8325n 0 111.88n 0 111.895n {vdd} 111.9425n {vdd} 111.9575n 0 112.005n 0 112.02n {vdd} 112.0675n {vdd} 112.0825n 0 112.13n 0 112.145n {vdd}
+ 112.1925n {vdd} 112.2075n 0 112.255n 0 112.27n {vdd} 112.3175n {vdd} 112.3325n 0 112.38n 0 112.395n {vdd} 112.4425n {vdd} 112.4575n 0 112.505n 0 112.52n {vdd} 112.5675n {vdd} 112.5825n 0 112.63n 0 112.645n {vdd})
vcko cko_src vss pwl(0 0
+ 192.5p 0 207.5p {vdd} 255p {vdd} 270p 0 317.5p 0 332.5p {vdd} 380p {vdd} 395p 0 442.5p 0 457.5p {vdd} 505p {vdd} 520p 0
+ 567.5p 0 582.5p {vdd} 630p {vdd} 645p 0 692.5p 0 707.5p {vdd} 755p {vdd} 770p 0 817.5p 0 832.5p {vdd} 880p {vdd} 895p 0
+ 942.5p 0 957.5p {vdd} 1005p {vdd} 1020p 0 1067.5p 0 1082.5p {vdd} 1130p {vdd} 1145p 0 1192.5p 0 1207.5p {vdd} 1255p {vdd} 1270p 0
+ 1317.5p 0 1332.5p {vdd} 1380p {vdd} 1395p 0 1442.5p 0 1457.5p {vdd} 1505p {vdd} 1520p 0 1567.5p 0 1582.5p {vdd} 1630p {vdd} 1645p 0
+ 1692.5p 0 1707.5p {vdd} 1755p {vdd} 1770p 0 1817.5p 0 1832.5p {vdd} 1880p {vdd} 1895p 0 1942.5p 0 1957.5p {vdd} 2005p {vdd} 2020p 0
+ 2067.5p 0 2082.5p {vdd} 2130p {vdd} 2145p 0 2192.5p 0 2207.5p {vdd} 2255p {vdd} 2270p 0 2317.5p 0 2332.5p {vdd} 2380p {vdd} 2395p 0
+ 2442.5p 0 2457.5p {vdd} 2505p {vdd} 2520p 0 2567.5p 0 2582.5p {vdd} 2630p {vdd} 2645p 0 2692.5p 0 2707.5p {vdd} 2755p {vdd} 2770p 0
+ 2817.5p 0 2832.5p {vdd} 2880p {vdd} 2895p 0 2942.5p 0 2957.5p {vdd} 3005p {vdd} 3020p 0 3067.5p 0 3082.5p {vdd} 3130p {vdd} 3145p 0
+ 3192.5p 0 3207.5p {vdd} 3255p {vdd} 3270p 0 3317.5p 0 3332.5p {vdd} 3380p {vdd} 3395p 0 3442.5p 0 3457.5p {vdd} 3505p {vdd} 3520p 0
+ 3567.5p 0 3582.5p {vdd} 3630p {vdd} 3645p 0 3692.5p 0 3707.5p {vdd} 3755p {vdd} 3770p 0 3817.5p 0 3832.5p {vdd} 3880p {vdd} 3895p 0
+ 3942.5p 0 3957.5p {vdd} 4005p {vdd} 4020p 0 4067.5p 0 4082.5p {vdd} 4130p {vdd} 4145p 0 4192.5p 0 4207.5p {vdd} 4255p {vdd} 4270p 0
+ 4317.5p 0 4332.5p {vdd} 4380p {vdd} 4395p 0 4442.5p 0 4457.5p {vdd} 4505p {vdd} 4520p 0 4567.5p 0 4582.5p {vdd} 4630p {vdd} 4645p 0
+ 4692.5p 0 4707.5p {vdd} 4755p {vdd} 4770p 0 4817.5p 0 4832.5p {vdd} 4880p {vdd} 4895p 0 4942.5p 0 4957.5p {vdd} 5005p {vdd} 5020p 0
+ 5067.5p 0 5082.5p {vdd} 5130p {vdd} 5145p 0 5192.5p 0 5207.5p {vdd} 5255p {vdd} 5270p 0 5317.5p 0 5332.5p {vdd} 5380p {vdd} 5395p 0
+ 5442.5p 0 5457.5p {vdd} 5505p {vdd} 5520p 0 5567.5p 0 5582.5p {vdd} 5630p {vdd} 5645p 0 5692.5p 0 5707.5p {vdd} 5755p {vdd} 5770p 0
+ 5817.5p 0 5832.5p {vdd} 5880p {vdd} 5895p 0 5942.5p 0 5957.5p {vdd} 6005p {vdd} 6020p 0 6067.5p 0 6082.5p {vdd} 6130p {vdd} 6145p 0
+ 6192.5p 0 6207.5p {vdd} 6255p {vdd} 6270p 0 6317.5p 0 6332.5p {vdd} 6380p {vdd} 6395p 0 6442.5p 0 6457.5p {vdd} 6505p {vdd} 6520p 0
+ 6567.5p 0 6582.5p {vdd} 106.63n {vdd} 106.645n 0 106.6925n 0 106.7075n {vdd} 106.755n {vdd} 106.77n 0 106.8175n 0 106.8325n {vdd} 106.88n {vdd} 106.895n 0
+ 106.9425n 0 106.9575n {vdd} 107.005n {vdd} 107.02n 0 107.0675n 0 107.0825n {vdd} 107.13n {vdd} 107.145n 0 107.1925n 0 107.2075n {vdd} 107.255n {vdd} 107.27n 0
+ 107.3175n 0 107.3325n {vdd} 107.38n {vdd} 107.395n 0 107.4425n 0 107.4575n {vdd} 107.505n {vdd} 107.52n 0 107.5675n 0 107.5825n {vdd} 107.63n {vdd} 107.645n 0
+ 107.6925n 0 107.7075n {vdd} 107.755n {vdd} 107.77n 0 107.8175n 0 107.8325n {vdd} 107.88n {vdd} 107.895n 0 107.9425n 0 107.9575n {vdd} 108.005n {vdd} 108.02n 0
+ 108.0675n 0 108.0825n {vdd} 108.13n {vdd} 108.145n 0 108.1925n 0 108.2075n {vdd} 108.255n {vdd} 108.27n 0 108.3175n 0 108.3325n {vdd} 108.38n {vdd} 108.395n 0
+ 108.4425n 0 108.4575n {vdd} 108.505n {vdd} 108.52n 0 108.5675n 0 108.5825n {vdd} 108.63n {vdd} 108.645n 0 108.6925n 0 108.7075n {vdd} 108.755n {vdd} 108.77n 0
+ 108.8175n 0 108.8325n {vdd} 108.88n {vdd} 108.895n 0 108.9425n 0 108.9575n {vdd} 109.005n {vdd} 109.02n 0 109.0675n 0 109.0825n {vdd} 109.13n {vdd} 109.145n 0
+ 109.1925n 0 109.2075n {vdd} 109.255n {vdd} 109.27n 0 109.3175n 0 109.3325n {vdd} 109.38n {vdd} 109.395n 0 109.4425n 0 109.4575n {vdd} 109.505n {vdd} 109.52n 0
+ 109.5675n 0 109.5825n {vdd} 109.63n {vdd} 109.645n 0 109.6925n 0 109.7075n {vdd} 109.755n {vdd} 109.77n 0 109.8175n 0 109.8325n {vdd} 109.88n {vdd} 109.895n 0
+ 109.9425n 0 109.9575n {vdd} 110.005n {vdd} 110.02n 0 110.0675n 0 110.0825n {vdd} 110.13n {vdd} 110.145n 0 110.1925n 0 110.2075n {vdd} 110.255n {vdd} 110.27n 0
+ 110.3175n 0 110.3325n {vdd} 110.38n {vdd} 110.395n 0 110.4425n 0 110.4575n {vdd} 110.505n {vdd} 110.52n 0 110.5675n 0 110.5825n {vdd} 110.63n {vdd} 110.645n 0
+ 110.6925n 0 110.7075n {vdd} 110.755n {vdd} 110.77n 0 110.8175n 0 110.8325n {vdd} 110.88n {vdd} 110.895n 0 110.9425n 0 110.9575n {vdd} 111.005n {vdd} 111.02n 0
+ 111.0675n 0 111.0825n {vdd} 111.13n {vdd} 111.145n 0 111.1925n 0 111.2075n {vdd} 111.255n {vdd} 111.27n 0 111.3175n 0 111.3325n {vdd} 111.38n {vdd} 111.395n 0
+ 111.4425n 0 111.4575n {vdd} 111.505n {vdd} 111.52n 0 111.5675n 0 111.5825n {vdd} 111.63n {vdd} 111.645n 0 111.6925n 0 111.7075n {vdd} 111.755n {vdd} 111.77n 0
+ 111.8175n 0 111.8325n {vdd} 111.88n {vdd} 111.895n 0 111.9425n 0 111.9575n {vdd} 112.005n {vdd} 112.02n 0 112.0675n 0 112.0825n {vdd} 112.13n {vdd} 112.145n 0
+ 112.1925n 0 112.2075n {vdd} 112.255n {vdd} 112.27n 0 112.3175n 0 112.3325n {vdd} 112.38n {vdd} 112.395n 0 112.4425n 0 112.4575n {vdd} 112.505n {vdd} 112.52n 0 112.5675n 0 112.5825n {vdd} 112.63n {vdd} 112.645n 0)
xcke cke_src ck_e vdd vss clk_inv fins=4
xckdiv cke_src ck_div vdd vss clk_inv fins=4
xcko cko_src ck_o vdd vss clk_inv fins=8

* PRBS7 decisions: e carries bit 2n after ck_e edge n, o carries bit 2n+1 after ck_o edge n
ve e_src vss pwl(0 0
+ 200p 0 215p {vdd} 700p {vdd} 715p 0 1450p 0 1465p {vdd} 1575p {vdd} 1590p 0 2200p 0 2215p {vdd}
+ 2450p {vdd} 2465p 0 2950p 0 2965p {vdd} 3075p {vdd} 3090p 0 3200p 0 3215p {vdd} 3325p {vdd} 3340p 0
+ 3700p 0 3715p {vdd} 4200p {vdd} 4215p 0 4450p 0 4465p {vdd} 4575p {vdd} 4590p 0 4950p 0 4965p {vdd}
+ 5075p {vdd} 5090p 0 5200p 0 5215p {vdd} 5450p {vdd} 5465p 0 5700p 0 5715p {vdd} 6075p {vdd} 6090p 0
+ 6200p 0 6215p {vdd} 6325p {vdd} 6340p 0 6450p 0 6465p {vdd} 6575p {vdd} 6590p 0 106.825n 0 106.84n {vdd}
+ 107.45n {vdd} 107.465n 0 107.575n 0 107.59n {vdd} 107.7n {vdd} 107.715n 0 108.2n 0 108.215n {vdd} 108.575n {vdd} 108.59n 0
+ 108.95n 0 108.965n {vdd} 109.075n {vdd} 109.09n 0 109.325n 0 109.34n {vdd} 109.45n {vdd} 109.465n 0 109.7n 0 109.715n {vdd}
+ 109.95n {vdd} 109.965n 0 110.075n 0 110.09n {vdd} 110.325n {vdd} 110.34n 0 110.45n 0 110.465n {vdd} 110.575n {vdd} 110.59n 0
+ 110.7n 0 110.715n {vdd} 110.95n {vdd} 110.965n 0 111.075n 0 111.09n {vdd} 111.575n {vdd} 111.59n 0 111.7n 0 111.715n {vdd}
+ 111.95n {vdd} 111.965n 0 112.325n 0 112.34n {vdd} 112.575n {vdd} 112.59n 0) td={tdec}
vo o_src vss pwl(0 0
+ 262.5p 0 277.5p {vdd} 637.5p {vdd} 652.5p 0 1012.5p 0 1027.5p {vdd} 1137.5p {vdd} 1152.5p 0 1387.5p 0 1402.5p {vdd}
+ 1512.5p {vdd} 1527.5p 0 1762.5p 0 1777.5p {vdd} 2012.5p {vdd} 2027.5p 0 2137.5p 0 2152.5p {vdd} 2387.5p {vdd} 2402.5p 0
+ 2512.5p 0 2527.5p {vdd} 2637.5p {vdd} 2652.5p 0 2762.5p 0 2777.5p {vdd} 3012.5p {vdd} 3027.5p 0 3137.5p 0 3152.5p {vdd}
+ 3637.5p {vdd} 3652.5p 0 3762.5p 0 3777.5p {vdd} 4012.5p {vdd} 4027.5p 0 4387.5p 0 4402.5p {vdd} 4637.5p {vdd} 4652.5p 0
+ 4762.5p 0 4777.5p {vdd} 4887.5p {vdd} 4902.5p 0 5137.5p 0 5152.5p {vdd} 5262.5p {vdd} 5277.5p 0 5387.5p 0 5402.5p {vdd}
+ 5762.5p {vdd} 5777.5p 0 5887.5p 0 5902.5p {vdd} 6262.5p {vdd} 6277.5p 0 6512.5p 0 6527.5p {vdd} 106.7625n {vdd} 106.7775n 0
+ 107.0125n 0 107.0275n {vdd} 107.1375n {vdd} 107.1525n 0 107.2625n 0 107.2775n {vdd} 107.3875n {vdd} 107.4025n 0 107.5125n 0 107.5275n {vdd}
+ 107.6375n {vdd} 107.6525n 0 107.7625n 0 107.7775n {vdd} 108.6375n {vdd} 108.6525n 0 109.3875n 0 109.4025n {vdd} 109.5125n {vdd} 109.5275n 0
+ 110.1375n 0 110.1525n {vdd} 110.3875n {vdd} 110.4025n 0 110.8875n 0 110.9025n {vdd} 111.0125n {vdd} 111.0275n 0 111.1375n 0 111.1525n {vdd}
+ 111.2625n {vdd} 111.2775n 0 111.6375n 0 111.6525n {vdd} 112.1375n {vdd} 112.1525n 0 112.3875n 0 112.4025n {vdd}
+ 112.5125n {vdd} 112.5275n 0) td={tdec}
re e_src e {1k*rscale}
ro o_src o {1k*rscale}

xdut e o ck_e ck_o ck_div q0 q1 q2 q3 q4 q5 q6 q7 ck_word vdd_des vss rx_deser

* logic inputs and wire
Crt_q0 q0 vss {1f*route*cscale}
Crt_q1 q1 vss {1f*route*cscale}
Crt_q2 q2 vss {1f*route*cscale}
Crt_q3 q3 vss {1f*route*cscale}
Crt_q4 q4 vss {1f*route*cscale}
Crt_q5 q5 vss {1f*route*cscale}
Crt_q6 q6 vss {1f*route*cscale}
Crt_q7 q7 vss {1f*route*cscale}
Crt_ck_word ck_word vss {1f*route*cscale}

* The default charge tolerance (1e-14 C) stops the run at a clock edge with a too small time step.
* The dynamic flip-flop nodes have no DC path and the OSDI model adds no gmin, so the operating
* point needs the lane's 1 Gohm shunts.
.options chgtol=1e-18 rshunt=1e9

.control
set noaskquit
tran 0.5p 112.825n 0 10p
let half = v(vdd)[0] / 2
meas tran i_des avg i(vdes) from=1.7n to=6.5n > /dev/null
let current_ua = -1e6 * i_des

* one PRBS7 period, seed all ones, x^7 + x^6 + 1
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0

* One ck_word rise is expected in each window of four ck_e periods. Windows 3 to 12 come
* before the park and 13 to 24 after it. The word after ck_e edge k starts at bit 2k - 10,
* and every later word must start 8 bits after the one before it.
* Window 13 holds five bits decided before the park, and the data flip-flops hold nothing
* through a parked clock, so that word is checked for alignment only.
let errors = 0
let words = 0
let bits = 0
let slips = 0
let first = 0
let phase_before = -1
let phase_after = -1
let w = 3
repeat 22
  let offset = (w gt 12) * 100n
  let window_start = 200p + 500p * w + offset
  let window_end = window_start + 500p
  meas tran tw when v(ck_word)=$&half rise=1 from=$&window_start to=$&window_end > /dev/null
  let k = floor((tw - 200p - offset) / 125p)
  if words eq 0
    let first = 2 * k - 10
  end
  let n = first + 8 * words
  let slips = slips + ((2 * k - 10) ne n)
  if w eq 3
    let phase_before = k - 4 * floor(k / 4)
  end
  if w eq 13
    let phase_after = k - 4 * floor(k / 4)
  end
  let sample = tw + 100p
  if w ne 13
    foreach bit 0 1 2 3 4 5 6 7
      meas tran level find v(q$bit) at=$&sample > /dev/null
      let index = n + $bit
      let index = index - 127 * floor(index / 127)
      let errors = errors + ((level gt half) ne prbs[index])
    end
    let bits = bits + 8
  end
  let words = words + 1
  let w = w + 1
end

* Clock-to-q of the odd shift register, and how long the word register inputs stand still on
* each side of the word clock edge, which falls between two ck_o shifts.
meas tran t_shift when v(xdut.o0)=$&half rise=1 from=1n > /dev/null
let shift_from = t_shift - 100p
meas tran t_shift_clock when v(ck_o)=$&half rise=1 from=$&shift_from > /dev/null
let shift_tcq = t_shift - t_shift_clock
meas tran t_word when v(ck_word)=$&half rise=1 from=$&t_shift > /dev/null
let word_from = t_word - 125p
meas tran t_shift_before when v(ck_o)=$&half rise=1 from=$&word_from > /dev/null
let word_setup = t_word - t_shift_before - shift_tcq
let word_hold = t_shift_before + 125p + shift_tcq - t_word

echo
echo rx_deser results
print words bits errors slips phase_before phase_after current_ua shift_tcq word_setup word_hold
.endc
