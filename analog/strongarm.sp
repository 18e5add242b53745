* StrongARM slicer with NOR SR latch, evaluates on ck rising
.subckt strongarm inp inn ck trimp trimn outp outn vdd vss
Ntail cs ck vss vss nmos_lvt nfin=12 l=20n $ 1.5x the input pair, fast common-source pull-down

* input pair
Nin_p dn inp cs vss nmos_lvt nfin=8 l=20n $ 15 mV offset sigma
Nin_n dp inn cs vss nmos_lvt nfin=8 l=20n $ 15 mV offset sigma

* trim pair, crossed so that trimp above trimn raises the threshold
Ntp dp trimp cs vss nmos_lvt nfin=4 l=20n $ about 0.35 mV at the input per mV of trim near 0.45 V
Ntn dn trimn cs vss nmos_lvt nfin=4 l=20n $ about 0.35 mV at the input per mV of trim near 0.45 V

* regenerative pair
Nxn xn xp dn vss nmos_lvt nfin=4 l=20n $ half the input pair, regeneration near 4 ps
Nxp xp xn dp vss nmos_lvt nfin=4 l=20n $ half the input pair, regeneration near 4 ps
Npxn xn xp vdd vdd pmos_lvt nfin=4 l=20n $ matches the NMOS latch pair
Npxp xp xn vdd vdd pmos_lvt nfin=4 l=20n $ matches the NMOS latch pair

* reset to vdd while ck is low
Nprxn xn ck vdd vdd pmos_lvt nfin=2 l=20n $ full reset within the 62.5 ps low phase
Nprxp xp ck vdd vdd pmos_lvt nfin=2 l=20n $ full reset within the 62.5 ps low phase
Nprdn dn ck vdd vdd pmos_lvt nfin=2 l=20n $ full reset within the 62.5 ps low phase
Nprdp dp ck vdd vdd pmos_lvt nfin=2 l=20n $ full reset within the 62.5 ps low phase

* buffers keep the latch state off xn and xp
* Without them the NOR gates load xn and xp differently in each state, which gave 10 to 20 mV of memory offset.
Nbpn set xn vdd vdd pmos_lvt nfin=2 l=20n $ drives one NOR input
Nbnn set xn vss vss nmos_lvt nfin=2 l=20n $ drives one NOR input
Nbpp reset xp vdd vdd pmos_lvt nfin=2 l=20n $ drives one NOR input
Nbnp reset xp vss vss nmos_lvt nfin=2 l=20n $ drives one NOR input

* NOR SR latch, holds while set and reset are both low
Npsp1 hp reset vdd vdd pmos_lvt nfin=6 l=20n $ stacked pull-up, sets the slower output edge
Npsp2 outp outn hp vdd pmos_lvt nfin=6 l=20n $ stacked pull-up, sets the slower output edge
Nsp1 outp reset vss vss nmos_lvt nfin=2 l=20n $ one deserialiser input plus the other NOR
Nsp2 outp outn vss vss nmos_lvt nfin=2 l=20n $ one deserialiser input plus the other NOR
Npsn1 hn set vdd vdd pmos_lvt nfin=6 l=20n $ stacked pull-up, sets the slower output edge
Npsn2 outn outp hn vdd pmos_lvt nfin=6 l=20n $ stacked pull-up, sets the slower output edge
Nsn1 outn set vss vss nmos_lvt nfin=2 l=20n $ one deserialiser input plus the other NOR
Nsn2 outn outp vss vss nmos_lvt nfin=2 l=20n $ one deserialiser input plus the other NOR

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
