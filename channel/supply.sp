* Package supply shared by the sixteen lanes of a die (bench model)
.subckt pkg_supply board die vss
Rpackage board package 10m
Lpackage package die 40p
Rdecap die decap 20m
Cdecap decap vss 3n
.ends pkg_supply
