* StrongARM slicer with NOR SR latch, evaluates on ck rising
.subckt strongarm inp inn ck trimp trimn outp outn vdd vss
Xtail cs ck vss vss nlvt nfin=12 l=20n $ 1.5x the input pair, fast common-source pull-down

* input pair
Xin_p dn inp cs vss nlvt nfin=8 l=20n $ 15 mV offset sigma
Xin_n dp inn cs vss nlvt nfin=8 l=20n $ 15 mV offset sigma

* trim pair, crossed so that trimp above trimn raises the threshold
Xtp dp trimp cs vss nlvt nfin=4 l=20n $ about 0.35 mV at the input per mV of trim near 0.45 V
Xtn dn trimn cs vss nlvt nfin=4 l=20n $ about 0.35 mV at the input per mV of trim near 0.45 V

* regenerative pair
Xxn xn xp dn vss nlvt nfin=4 l=20n $ half the input pair, regeneration near 4 ps
Xxp xp xn dp vss nlvt nfin=4 l=20n $ half the input pair, regeneration near 4 ps
Xpxn xn xp vdd vdd plvt nfin=4 l=20n $ matches the NMOS latch pair
Xpxp xp xn vdd vdd plvt nfin=4 l=20n $ matches the NMOS latch pair

* reset to vdd while ck is low
Xprxn xn ck vdd vdd plvt nfin=2 l=20n $ full reset within the 62.5 ps low phase
Xprxp xp ck vdd vdd plvt nfin=2 l=20n $ full reset within the 62.5 ps low phase
Xprdn dn ck vdd vdd plvt nfin=2 l=20n $ full reset within the 62.5 ps low phase
Xprdp dp ck vdd vdd plvt nfin=2 l=20n $ full reset within the 62.5 ps low phase

* buffers keep the latch state off xn and xp
* Without them the NOR gates load xn and xp differently in each state, which gave 10 to 20 mV of memory offset.
Xbpn set xn vdd vdd plvt nfin=2 l=20n $ drives one NOR input
Xbnn set xn vss vss nlvt nfin=2 l=20n $ drives one NOR input
Xbpp reset xp vdd vdd plvt nfin=2 l=20n $ drives one NOR input
Xbnp reset xp vss vss nlvt nfin=2 l=20n $ drives one NOR input

* NOR SR latch, holds while set and reset are both low
Xpsp1 hp reset vdd vdd plvt nfin=6 l=20n $ stacked pull-up, sets the slower output edge
Xpsp2 outp outn hp vdd plvt nfin=6 l=20n $ stacked pull-up, sets the slower output edge
Xsp1 outp reset vss vss nlvt nfin=2 l=20n $ one deserialiser input plus the other NOR
Xsp2 outp outn vss vss nlvt nfin=2 l=20n $ one deserialiser input plus the other NOR
Xpsn1 hn set vdd vdd plvt nfin=6 l=20n $ stacked pull-up, sets the slower output edge
Xpsn2 outn outp hn vdd plvt nfin=6 l=20n $ stacked pull-up, sets the slower output edge
Xsn1 outn set vss vss nlvt nfin=2 l=20n $ one deserialiser input plus the other NOR
Xsn2 outn outp vss vss nlvt nfin=2 l=20n $ one deserialiser input plus the other NOR

Cw_cs cs vss {wire*cscale}
Cw_dn dn vss {wire*cscale}
Cw_dp dp vss {wire*cscale}
Cw_xn xn vss {wire*cscale}
Cw_xp xp vss {wire*cscale}
Cw_set set vss {wire*cscale}
Cw_reset reset vss {wire*cscale}
Cw_hp hp vss {wire*cscale}
Cw_hn hn vss {wire*cscale}
.ends strongarm
