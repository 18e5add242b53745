* Enable and its complement for a transmit level, en_b one inverter ahead of en
.subckt enable_buf en_in en en_b vdd vss

* en_b, to the loop's pull-down, pull-up, isolation, guard and OTA header gates (122 fins)
* The loop's tail pull-down sits on en_b, so at a wake en_b must fall before en closes the pull-up
* and the isolation switch, or the boost charge goes to ground. Taking en from en_b keeps that
* order on both edges whatever the corner.
Xinv_b_p en_b en_in vdd vdd plvt nfin=4 l=20n $ gating edge, en_b rises in 17 to 31 ps into 130 fins
Xinv_b_n en_b en_in vss vss nlvt nfin=4 l=20n $ wake edge, en_b falls in 15 to 28 ps, 9 to 13 ps after en_in

* en, to the loop's isolation, pull-up and precharge gates (20 fins) and the driver's header inverter (48)
* The lead of en_b over en is the time the precharge feeds the pull-up while it already joins the
* tail gate, and the 35 fF pull-up was balanced with this stage's lead.
Xinv_p en en_b vdd vdd plvt nfin=4 l=20n $ en rises 11 to 17 ps after en_b falls, the lead the pull-up is balanced with
Xinv_n en en_b vss vss nlvt nfin=4 l=20n $ en falls 11 to 17 ps after en_b rises
.ends enable_buf
