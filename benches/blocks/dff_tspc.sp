* dff_tspc: clock-to-q, capture in a shift chain at 8 GHz, output dip, setup and hold, current

.subckt bench_inv a y vdd vss
Xp y a vdd vdd plvt nfin=8 l=20n
Xn y a vss vss nlvt nfin=8 l=20n
.ends bench_inv

* the data input of a word register flop
.subckt load_in a vdd vss
Xp y a vdd vdd plvt nfin=2 l=20n
Xn y a vss vss nlvt nfin=1 l=20n
Cw_y y vss {wire*cscale}
.ends load_in

.param tedge=604p tsu=60p th=60p

* supplies, one per measured flop
vvdd vdd 0 {vdd}
vvss vss 0 0
vtog vdd_tog 0 {vdd}
vstat vdd_stat 0 {vdd}

* 8 GHz clock, rising edge n at about 100 ps + n x 125 ps
vck_src ck_src vss pulse({vdd} 0 92.5p 15p 15p 47.5p 125p)
xckdrv ck_src ck vdd vss bench_inv

* setup and hold: a data pulse around the fifth rising edge, rising on x1 and falling on x2
vd1 d1_src vss pwl(0 0 {tedge-tsu-7.5p} 0 {tedge-tsu+7.5p} {vdd} {tedge+th-7.5p} {vdd} {tedge+th+7.5p} 0)
vd2 d2_src vss pwl(0 {vdd} {tedge-tsu-7.5p} {vdd} {tedge-tsu+7.5p} 0 {tedge+th-7.5p} 0 {tedge+th+7.5p} {vdd})
rd1 d1_src d1 {1k*rscale}
rd2 d2_src d2 {1k*rscale}
x1 d1 ck q1 vdd vss dff_tspc
x2 d2 ck q2 vdd vss dff_tspc
xload1 q1 vdd vss load_in
xload2 q2 vdd vss load_in

* Shift chain on one clock, as in the deserialiser. Bit n is sampled at edge n and its data
* changes 30 ps after edge n - 1, as a slicer decision does.
vdc dc_src vss pwl(0 0 122.5p 0 137.5p {vdd} 247.5p {vdd} 262.5p 0 497.5p 0 512.5p {vdd}
+ 747.5p {vdd} 762.5p 0 872.5p 0 887.5p {vdd} 1247.5p {vdd} 1262.5p 0 1622.5p 0 1637.5p {vdd}
+ 1747.5p {vdd} 1762.5p 0 1872.5p 0 1887.5p {vdd} 1997.5p {vdd} 2012.5p 0 2122.5p 0 2137.5p {vdd}
+ 2372.5p {vdd} 2387.5p 0)
rdc dc_src c0 {1k*rscale}
xc1 c0 ck c1 vdd vss dff_tspc
xc2 c1 ck c2 vdd vss dff_tspc
xc3 c2 ck c3 vdd vss dff_tspc
xloadc1 c1 vdd vss load_in
xloadc2 c2 vdd vss load_in
xloadc3 c3 vdd vss load_in
xloadc3b c3 vdd vss load_in

* current: data toggling every cycle, and data held low
vdtog dtog_src vss pulse(0 {vdd} 122.5p 15p 15p 110p 250p)
rdtog dtog_src dtog {1k*rscale}
xtog dtog ck qtog vdd_tog vss dff_tspc
xloadtog qtog vdd vss load_in
rdstat dstat vss {1k*rscale}
xstat dstat ck qstat vdd_stat vss dff_tspc

* The default charge tolerance (1e-14 C) stops the run at a clock edge with a too small time step.
.options chgtol=1e-18

.control
set noaskquit

* nominal run: clock-to-q, current, chain decisions and the output dip
tran 0.5p 2.7n
let half_vdd = v(vdd)[0] / 2
set half = $&half_vdd
let supply = v(vdd)[0]
meas tran tck when v(ck)=$half rise=5
meas tran tcq_rise trig v(ck) val=$half rise=5 targ v(q1) val=$half rise=1
meas tran tcq_fall trig v(ck) val=$half rise=5 targ v(q2) val=$half fall=1
meas tran i_toggle avg i(vtog) from=350p to=1350p
meas tran i_clock avg i(vstat) from=350p to=1350p
let tcq = max(tcq_rise, tcq_fall)
let current_toggle_ua = -1e6 * i_toggle
let current_clock_ua = -1e6 * i_clock
print tcq current_toggle_ua current_clock_ua

* Every chain output is read 100 ps after each edge from edge 3 on (rise 4). Where an output keeps its
* level across an edge, its largest move towards the other rail is the output dip.
compose bits values 0 1 0 0 1 1 0 1 1 1 0 0 0 1 0 1 0 1 1 0
let chain_errors = 0
let chain_reads = 0
let dip_max = 0
let n = 4
repeat 17
  meas tran edge when v(ck)=$half rise=$&n > /dev/null
  let read = edge + 100p
  foreach stage 1 2 3
    let index = n - $stage
    meas tran level find v(c$stage) at=$&read > /dev/null
    let chain_errors = chain_errors + ((level gt $half) ne bits[index])
    let chain_reads = chain_reads + 1
    if bits[index] eq bits[index - 1]
      meas tran low min v(c$stage) from=$&edge to=$&read > /dev/null
      meas tran high max v(c$stage) from=$&edge to=$&read > /dev/null
      let dip = bits[index]*(supply - low) + (1 - bits[index])*high
      let dip_max = max(dip_max, dip)
    end
  end
  let n = n + 1
end
let dip_mv = 1e3 * dip_max
print chain_reads chain_errors dip_mv

* A capture passes when q has crossed mid-rail by 1.1 times the nominal clock-to-q and stays there for 100 ps after the edge.
let early = tck + 1.1 * tcq
let late = tck + 100p
set early = $&early
set late = $&late
alterparam tedge = $&tck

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
