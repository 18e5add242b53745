* True single-phase clocked flip-flop, rising edge, with a keeper on the output stage
.subckt dff_tspc d ck q vdd vss

* input stage, x follows d inverted while ck is low
Nin_p1 xp d vdd vdd pmos_lvt nfin=2 l=20n $ two in series, so x rises in one gate delay
Nin_p2 x ck xp vdd pmos_lvt nfin=2 l=20n $ two in series, so x rises in one gate delay
Nin_n x d vss vss nmos_lvt nfin=1 l=20n $ x falls only while ck is low or before y evaluates

* precharge stage, y falls on ck high when x is high
Npre_p y ck vdd vdd pmos_lvt nfin=1 l=20n $ precharge has the whole 62.5 ps low phase
Npre_n1 y x yn vss nmos_lvt nfin=2 l=20n $ fast discharge keeps the qb dip short
Npre_n2 yn ck vss vss nmos_lvt nfin=2 l=20n $ fast discharge keeps the qb dip short

* output stage, qb driven while ck is high
Nout_p qb y vdd vdd pmos_lvt nfin=2 l=20n $ restores qb after the dip at ck rise
Nout_n1 qb ck qn vss nmos_lvt nfin=1 l=20n $ weak stack, so y wins the race at ck rise
Nout_n2 qn y vss vss nmos_lvt nfin=1 l=20n $ weak stack, so y wins the race at ck rise

* qb keeper for the low clock phase
* Without it qb has no DC path while ck is low, and with the lane's 1 Gohm shunts the
* deserialiser's operating point still failed in some parked clock states.
Nkeep_n qb q qn vss nmos_lvt nfin=1 l=20n $ minimum, off through qn whenever the stage writes qb high
Nkeep_p1 qk q vdd vdd pmos_lvt nfin=1 l=20n $ minimum, clocked off while the stage writes
Nkeep_p2 qb ck qk vdd pmos_lvt nfin=1 l=20n $ minimum, clocked off while the stage writes

* output inverter
Nq_p q qb vdd vdd pmos_lvt nfin=2 l=20n $ next flop, one word register input and wire
Nq_n q qb vss vss nmos_lvt nfin=2 l=20n $ next flop, one word register input and wire

* wire loads
Cw_xp xp vss {wire*cscale}
Cw_x x vss {wire*cscale}
Cw_y y vss {wire*cscale}
Cw_yn yn vss {wire*cscale}
Cw_qb qb vss {wire*cscale}
Cw_qn qn vss {wire*cscale}
Cw_qk qk vss {wire*cscale}
.ends dff_tspc
