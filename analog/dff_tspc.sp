* True single-phase clocked flip-flop, rising edge, with keepers that hold y and qb through a parked clock
.subckt dff_tspc d ck q vdd vss

* input stage, x follows d inverted while ck is low
Xin_p1 xp d vdd vdd plvt nfin=2 l=20n $ two in series, so x rises in one gate delay
Xin_p2 x ck xp vdd plvt nfin=2 l=20n $ two in series, so x rises in one gate delay
Xin_n x d vss vss nlvt nfin=1 l=20n $ x falls only while ck is low or before y evaluates

* precharge stage, y falls on ck high when x is high
Xpre_p y ck vdd vdd plvt nfin=1 l=20n $ precharge has the whole 62.5 ps low phase
Xpre_n1 y x yn vss nlvt nfin=2 l=20n $ fast discharge keeps the qb dip short
Xpre_n2 yn ck vss vss nlvt nfin=2 l=20n $ fast discharge keeps the qb dip short

* y keeper for the high clock phase
* A precharged y that x leaves high floats while ck is high. Through a 1 us park with ck high the
* precharge stage's leakage took it to mid-rail in about 80 ns at ff, and the output stage then
* drew 10 to 25 uA until qb flipped. The keeper conducts only while x and qb are both low, so it
* never fights the evaluating stack, which needs x high. A keeper on qb alone slowed the falling
* q by 6.6 ps at tt.
Xkeep_y1 yk qb vdd vdd prvt nfin=1 l=20n $ minimum rvt, holds against nA of leakage
Xkeep_y2 y x yk vdd prvt nfin=1 l=20n $ on y's side, so a high x cuts yk off and y shares no charge

* output stage, qb driven while ck is high
Xout_p qb y vdd vdd plvt nfin=2 l=20n $ restores qb after the dip at ck rise
Xout_n1 qb ck qn vss nlvt nfin=1 l=20n $ weak stack, so y wins the race at ck rise
Xout_n2 qn y vss vss nlvt nfin=1 l=20n $ weak stack, so y wins the race at ck rise

* qb keeper for the low clock phase
* Without it qb has no DC path while ck is low, and with the lane's 1 Gohm shunts the
* deserialiser's operating point still failed in some parked clock states.
Xkeep_n qb q qn vss nlvt nfin=1 l=20n $ minimum, off through qn whenever the stage writes qb high
Xkeep_p1 qk q vdd vdd plvt nfin=1 l=20n $ minimum, clocked off while the stage writes
Xkeep_p2 qb ck qk vdd plvt nfin=1 l=20n $ minimum, clocked off while the stage writes

* output inverter
Xq_p q qb vdd vdd plvt nfin=2 l=20n $ next flop, one word register input and wire
Xq_n q qb vss vss nlvt nfin=2 l=20n $ next flop, one word register input and wire

* wire loads
Cw_xp xp vss {wire*cscale}
Cw_x x vss {wire*cscale}
Cw_y y vss {wire*cscale}
Cw_yn yn vss {wire*cscale}
Cw_qb qb vss {wire*cscale}
Cw_qn qn vss {wire*cscale}
Cw_qk qk vss {wire*cscale}
Cw_yk yk vss {wire*cscale}
.ends dff_tspc
