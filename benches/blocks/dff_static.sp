* dff_static: clock-to-q, setup and hold, current at 8 GHz, state held with the clock parked

.subckt bench_inv a y vdd vss
Xp y a vdd vdd plvt nfin=8 l=20n
Xn y a vss vss nlvt nfin=8 l=20n
.ends bench_inv

* the data input of a following flop
.subckt load_inv a vdd vss
Xp y a vdd vdd plvt nfin=2 l=20n
Xn y a vss vss nlvt nfin=2 l=20n
Cw_y y vss {wire*cscale}
.ends load_inv

.param tedge=604p tsu=60p th=60p

* supplies, one per measured flop
vvdd vdd 0 {vdd}
vvss vss 0 0
vtog vdd_tog 0 {vdd}
vstat vdd_stat 0 {vdd}

* 8 GHz clock: twelve rising edges from 100 ps, parked high for 1 us, then low for 1 us
vck_src ck_src vss pwl(0 {vdd}
+ 92.5p {vdd} 107.5p 0 155p 0 170p {vdd} 217.5p {vdd} 232.5p 0 280p 0 295p {vdd}
+ 342.5p {vdd} 357.5p 0 405p 0 420p {vdd} 467.5p {vdd} 482.5p 0 530p 0 545p {vdd}
+ 592.5p {vdd} 607.5p 0 655p 0 670p {vdd} 717.5p {vdd} 732.5p 0 780p 0 795p {vdd}
+ 842.5p {vdd} 857.5p 0 905p 0 920p {vdd} 967.5p {vdd} 982.5p 0 1030p 0 1045p {vdd}
+ 1092.5p {vdd} 1107.5p 0 1155p 0 1170p {vdd} 1217.5p {vdd} 1232.5p 0 1280p 0 1295p {vdd}
+ 1342.5p {vdd} 1357.5p 0 1405p 0 1420p {vdd} 1467.5p {vdd} 1482.5p 0 1001.4925n 0 1001.5075n {vdd}
+ 2001.4925n {vdd} 2001.5075n 0)
xckdrv ck_src ck vdd vss bench_inv

* setup and hold: a data pulse around the fifth rising edge, rising on x1 and falling on x2
vd1 d1_src vss pwl(0 0 {tedge-tsu-7.5p} 0 {tedge-tsu+7.5p} {vdd} {tedge+th-7.5p} {vdd} {tedge+th+7.5p} 0)
vd2 d2_src vss pwl(0 {vdd} {tedge-tsu-7.5p} {vdd} {tedge-tsu+7.5p} 0 {tedge+th-7.5p} 0 {tedge+th+7.5p} {vdd})
rd1 d1_src d1 {1k*rscale}
rd2 d2_src d2 {1k*rscale}
x1 d1 ck q1 qb1 vdd vss dff_static
x2 d2 ck q2 qb2 vdd vss dff_static
xload1 q1 vdd vss load_inv
xload1b qb1 vdd vss load_inv
xload2 q2 vdd vss load_inv
xload2b qb2 vdd vss load_inv

* current: data toggling every cycle, and data held low
vdtog dtog_src vss pwl(0 0
+ 155p 0 170p {vdd} 280p {vdd} 295p 0 405p 0 420p {vdd} 530p {vdd} 545p 0
+ 655p 0 670p {vdd} 780p {vdd} 795p 0 905p 0 920p {vdd} 1030p {vdd} 1045p 0
+ 1155p 0 1170p {vdd} 1280p {vdd} 1295p 0 1405p 0 1420p {vdd})
rdtog dtog_src dtog {1k*rscale}
xtog dtog ck qtog qbtog vdd_tog vss dff_static
xloadtog qtog vdd vss load_inv
xloadtogb qbtog vdd vss load_inv
rdstat dstat vss {1k*rscale}
xstat dstat ck qstat qbstat vdd_stat vss dff_static

* parked clock: each flop takes a new value at the last edge, then its data flips while the clock is parked
vdh1 dh1_src vss pwl(0 0 1392.5p 0 1407.5p {vdd} 1592.5p {vdd} 1607.5p 0)
vdh0 dh0_src vss pwl(0 {vdd} 1392.5p {vdd} 1407.5p 0 1592.5p 0 1607.5p {vdd})
rdh1 dh1_src dh1 {1k*rscale}
rdh0 dh0_src dh0 {1k*rscale}
xh1 dh1 ck qh1 qbh1 vdd vss dff_static
xh0 dh0 ck qh0 qbh0 vdd vss dff_static

* The default charge tolerance (1e-14 C) is far above the charge on these nodes, so with any
* maximum step above 1 ps the step grows across a clock edge and the run stops with a too small
* time step. 1e-18 C keeps the truncation error control active.
.options chgtol=1e-18

.control
set noaskquit

* nominal run: clock edge, clock-to-q and current
tran 0.5p 1.45n
let half_vdd = v(vdd)[0] / 2
set half = $&half_vdd
meas tran tck when v(ck)=$half rise=5
meas tran tcq_rise trig v(ck) val=$half rise=5 targ v(q1) val=$half rise=1
meas tran tcq_fall trig v(ck) val=$half rise=5 targ v(q2) val=$half fall=1
meas tran i_toggle avg i(vtog) from=350p to=1350p
meas tran i_clock avg i(vstat) from=350p to=1350p
let tcq = max(tcq_rise, tcq_fall)
let current_toggle_ua = -1e6 * i_toggle
let current_clock_ua = -1e6 * i_clock
print tcq current_toggle_ua current_clock_ua

* A capture passes when q has crossed mid-rail by 1.1 times the nominal clock-to-q and stays there for 100 ps after the edge.
let early = tck + 1.1 * tcq
let late = tck + 100p
set early = $&early
set late = $&late
alterparam tedge = $&tck

* state through the parked clock
reset
tran 1p 2001.8n 0 50p
meas tran qh1_min_parked_high min v(qh1) from=1.55n to=1001.45n
meas tran qh0_max_parked_high max v(qh0) from=1.55n to=1001.45n
meas tran qh1_min_parked_low min v(qh1) from=1001.6n to=2001.45n
meas tran qh0_max_parked_low max v(qh0) from=1001.6n to=2001.45n
meas tran qh1_after find v(qh1) at=2001.75n
meas tran qh0_after find v(qh0) at=2001.75n
let held = (qh1_min_parked_high gt 1.8 * $half) and (qh1_min_parked_low gt 1.8 * $half)
let held = held and (qh0_max_parked_high lt 0.2 * $half) and (qh0_max_parked_low lt 0.2 * $half)
let held = held and (qh1_after lt $half) and (qh0_after gt $half)
print held

* setup: bisection on the data lead, with the data held long after the edge
set fail = -30p
set pass = 60p
repeat 6
  let trial = ($fail + $pass) / 2
  set trial = $&trial
  alterparam tsu = $trial
  alterparam th = 60p
  reset
  tran 0.5p 750p
  meas tran low1 min v(q1) from=$early to=$late > /dev/null
  meas tran high2 max v(q2) from=$early to=$late > /dev/null
  if (low1 gt $half) and (high2 lt $half)
    set pass = $trial
  else
    set fail = $trial
  end
end
echo "setup = $pass"

* hold: bisection on the data lag, with the data set up long before the edge
set fail = -30p
set pass = 60p
repeat 6
  let trial = ($fail + $pass) / 2
  set trial = $&trial
  alterparam tsu = 60p
  alterparam th = $trial
  reset
  tran 0.5p 750p
  meas tran low1 min v(q1) from=$early to=$late > /dev/null
  meas tran high2 max v(q2) from=$early to=$late > /dev/null
  if (low1 gt $half) and (high2 lt $half)
    set pass = $trial
  else
    set fail = $trial
  end
end
echo "hold = $pass"
.endc
