* Inverter with its pull-down drawn straight from the kit's card, without junction geometry
.subckt inv_bare a y vdd vss
Xp y a vdd vdd plvt nfin=2 l=20n
Nn y a vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 psej=1.22e-7
.ends inv_bare
