* Behavioural reference lane: ideal serialiser and driver, linear preamp, ideal samplers

* ideal master-slave latch, q takes d on the rising edge of ck
.subckt beh_flop d ck q vdd vss
bm m1 vss v = v(ck) < v(vdd)/2 ? v(d) : v(mh)
rm m1 mh 1k
cm mh vss 1f
bs s1 vss v = v(ck) > v(vdd)/2 ? v(mh) : v(q)
rs s1 q 1k
cs q vss 1f
.ends beh_flop

.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7
+ ck2_in ck4_in ck8_in ck_en tx_en padp padn ckq ckqb vdd vss
* gated phases park high
bg2 g2 vss v = v(ck_en) > v(vdd)/2 ? v(ck2_in) : v(vdd)
bg4 g4 vss v = v(ck_en) > v(vdd)/2 ? v(ck4_in) : v(vdd)
bg8 g8 vss v = v(ck_en) > v(vdd)/2 ? v(ck8_in) : v(vdd)
bg2b g2b vss v = v(vdd) - v(g2)
* words taken on the falling edge of the 2 GHz phase
xw0 d0 g2b h0 vdd vss beh_flop
xw1 d1 g2b h1 vdd vss beh_flop
xw2 d2 g2b h2 vdd vss beh_flop
xw3 d3 g2b h3 vdd vss beh_flop
xw4 d4 g2b h4 vdd vss beh_flop
xw5 d5 g2b h5 vdd vss beh_flop
xw6 d6 g2b h6 vdd vss beh_flop
xw7 d7 g2b h7 vdd vss beh_flop
* slot within the word, counted from the falling edge of the 2 GHz phase
bsel q vss v = (v(g2) > v(vdd)/2 ? 4 : 0) + (v(g4) > v(vdd)/2 ? 0 : 2) + (v(g8) > v(vdd)/2 ? 0 : 1)
bserial s vss v = v(q) < 0.5 ? v(h0) : v(q) < 1.5 ? v(h1) : v(q) < 2.5 ? v(h2) : v(q) < 3.5 ? v(h3) : v(q) < 4.5 ? v(h4) : v(q) < 5.5 ? v(h5) : v(q) < 6.5 ? v(h6) : v(h7)
* ideal CML driver, 6 mA into 2 x 50 ohm to the header, pads held at 0.75 vdd
bswing sp vss v = v(tx_en) > v(vdd)/2 ? (v(s) > v(vdd)/2 ? 1 : -1) : 0
rsw sp spf 1
csw spf vss 8p
bdp dpo vss v = 0.75*v(vdd) + 0.15*v(spf)
bdn dno vss v = 0.75*v(vdd) - 0.15*v(spf)
rdp dpo padp 50
rdn dno padn 50
* forwarded clock replica for the group's clock lane
bckq ckq vss v = v(g8)
bckqb ckqb vss v = v(vdd) - v(g8)
.ends lane_tx

.subckt clock_tx ckq ckqb ck_en clock_tx_en ckpadp ckpadn vdd vss
bck ck vss v = v(ckq) > v(vdd)/2 ? 1 : -1
rck ck ckf 1
cck ckf vss 8p
bcp cpo vss v = 0.75*v(vdd) + 0.15*v(ckf)*(v(clock_tx_en) > v(vdd)/2 ? 1 : 0)
bcn cno vss v = 0.75*v(vdd) - 0.15*v(ckf)*(v(clock_tx_en) > v(vdd)/2 ? 1 : 0)
rcp cpo ckpadp 50
rcn cno ckpadn 50
.ends clock_tx

.subckt clock_rx ckpadp ckpadn clock_rx_en dcc0 dcc1 dcc2 dcc3 ck16 vdd vss
rtcp ckpadp cct 50
rtcn ckpadn cct 50
ccct cct vss 2p
bgc ci vss v = 2*(v(ckpadp) - v(ckpadn))
rgc ci cf 1k
cgc cf vss {1/(2*3.14159*12g*1k)}
* ideal comparator, ck16 parked low while disabled
* It drives ck16 through 50 ohm, because a switched source straight onto the group's load
* capacitance stalled the transient at the enable.
bcl ckc vss v = v(clock_rx_en) > v(vdd)/2 && v(cf) > 0 ? v(vdd) : 0
rck ckc ck16 50
.ends clock_rx

.subckt lane_rx padp padn rx_en
+ te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6
+ sk0 sk1 sk2 sk3 sk4 sk5 dcl0 dcl1 dcl2 dcl3 dcl4 q0 q1 q2 q3 q4 q5 q6 q7 ck_word ck16 vdd vdd_clk vss
rtp padp ct 50
rtn padn ct 50
cct ct vss 2p
* linear preamps, gain 2 with a 12 GHz pole, output CM 0.5 V
bgd di vss v = 2*(v(padp) - v(padn))
rgd di df 1k
cgd df vss {1/(2*3.14159*12g*1k)}
bdp dp vss v = 0.5 + v(df)/2
bdn dn vss v = 0.5 - v(df)/2
* ideal lane clock, half a UI of delay so the slicers sample the eye centre
bcl ckl vss v = v(ck16)
tdelay ckl vss ckdel vss z0=50 td=31.25p
rdel ckdel vss 50
rsrc ckl vss 1meg
bce ck_e vss v = v(rx_en) > v(vdd)/2 ? v(ckdel) : 0
bco ck_o vss v = v(rx_en) > v(vdd)/2 ? v(vdd) - v(ckdel) : 0
bdec de vss v = v(dp) > v(dn) ? v(vdd) : 0
xse de ck_e ep vdd vss beh_flop
xso de ck_o op vdd vss beh_flop
* no deserialiser: the reference deck is judged on slicer decisions
rq0 q0 vss 1meg
rq1 q1 vss 1meg
rq2 q2 vss 1meg
rq3 q3 vss 1meg
rq4 q4 vss 1meg
rq5 q5 vss 1meg
rq6 q6 vss 1meg
rq7 q7 vss 1meg
rckw ck_word vss 1meg
.ends lane_rx
