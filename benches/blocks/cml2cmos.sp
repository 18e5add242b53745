* cml2cmos: duty cycle versus trim code, trim range as input offset, delay, current and wake park

.param amp=0.146 vos=0 b0=0 b1=0 b2=1 b3=0
.param ten=20p tpark=10p tclk=10p cm_gated=0

* supply
Vdd vdd 0 {vdd}

* preamp output model: amp is the differential peak, on a 0.5 V common mode, 200 ohm per side
* The parked level arrives at tpark and the clock starts at tclk from that level,
* so its first edge is a falling one.
Vcm cm 0 pwl(0 {0.5+cm_gated*(vdd-0.5)} {ten} {0.5+cm_gated*(vdd-0.5)} {ten+50p} 0.5)
Vpk_p pk_p cm pwl(0 {-amp/2} {tpark} {-amp/2} {tpark+40p} 0)
Vpk_n pk_n cm pwl(0 {amp/2} {tpark} {amp/2} {tpark+40p} 0)
Vck_p ck_p pk_p sin(0 {amp/2} 8g {tclk} 0 90)
Vck_n ck_n pk_n sin(0 {-amp/2} 8g {tclk} 0 90)
Vos_p sp ck_p {vos/2}
Vos_n sn ck_n {-vos/2}
Rsp sp inp {200*rscale}
Rsn sn inn {200*rscale}

* enable through an inverter pair
Ven en_src 0 pwl(0 0 {ten} 0 {ten+15p} {vdd})
Xep1 en_m en_src vdd vdd plvt nfin=1 l=20n
Xen1 en_m en_src 0 0 nlvt nfin=1 l=20n
Xep2 en en_m vdd vdd plvt nfin=1 l=20n
Xen2 en en_m 0 0 nlvt nfin=1 l=20n

* trim code
Vd0 dcc0_s 0 {b0*vdd}
Vd1 dcc1_s 0 {b1*vdd}
Vd2 dcc2_s 0 {b2*vdd}
Vd3 dcc3_s 0 {b3*vdd}
Rd0 dcc0_s dcc0 {1k*rscale}
Rd1 dcc1_s dcc1 {1k*rscale}
Rd2 dcc2_s dcc2 {1k*rscale}
Rd3 dcc3_s dcc3 {1k*rscale}

Vc2c vdd_c2c 0 {vdd}
Xc2c inp inn en dcc0 dcc1 dcc2 dcc3 ck ckb vdd_c2c 0 cml2cmos

* load: the distribution buffer with sixteen line inputs and the group wire
Xdist ck ckb ck16 vdd 0 clk_dist
Cg16 ck16 0 10f $ sixteen line inputs and their stubs
Crt_ck16 ck16 0 {20f*route*cscale}

.tran 0.5p 1.05n
.control
let half = 0
let settled = 700p

* duty cycle and delay versus code at 146 mV
* A code whose ck or ckb stops toggling is counted and printed as lost before any edge is
* measured, because a failed measure stops the deck or keeps the previous code's value.
alterparam amp=0.146
compose sweep_codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
let codes_losing_clock = 0
let duty_low = 1
let duty_high = 0
let ic = 0
while ic < length(sweep_codes)
  let code = sweep_codes[ic]
  let x0 = code - 2*floor(code/2)
  let x1 = floor(code/2) - 2*floor(code/4)
  let x2 = floor(code/4) - 2*floor(code/8)
  let x3 = floor(code/8)
  alterparam b0=$&x0
  alterparam b1=$&x1
  alterparam b2=$&x2
  alterparam b3=$&x3
  reset
  tran 0.5p 1.05n
  let half = v(vdd)[0]/2
  let vdiff = v(inp) - v(inn)
  meas tran tin when vdiff=0 rise=1 td=$&settled
  let n = length(time)
  let nm1 = n - 1
  let nm2 = n - 2
  let ck_high = v(ck) gt half
  let ckb_high = v(ckb) gt half
  let ck_rises = mean((ck_high[1,$&nm1] gt ck_high[0,$&nm2])*(time[1,$&nm1] gt tin))*nm1
  let c = code
  if ck_rises > 1.5
    meas tran tr when v(ck)=$&half rise=1 td=$&tin
    let ckb_rises = mean((ckb_high[1,$&nm1] gt ckb_high[0,$&nm2])*(time[1,$&nm1] gt tr))*nm1
  else
    let ckb_rises = 0
  end
  if ckb_rises > 0.5
    meas tran tf when v(ck)=$&half fall=1 td=$&tr
    meas tran tbr when v(ckb)=$&half rise=1 td=$&tr
    meas tran tr2 when v(ck)=$&half rise=1 td=$&tf
    meas tran iq avg i(vc2c) from=700p to=950p
    let duty = (tf - tr)/(tr2 - tr)
    let spacing = (tbr - tr)/(tr2 - tr)
    let delay = tr - tin
    let current = -iq
    echo "duty_146mv_code$&c = $&duty"
    echo "rise_spacing_146mv_code$&c = $&spacing"
    echo "current_146mv_code$&c = $&current"
    if code = 8
      echo "delay_146mv_code8 = $&delay"
    end
    if duty < duty_low
      let duty_low = duty
    end
    if duty > duty_high
      let duty_high = duty
    end
  else
    echo "clock_lost_146mv_code$&c = 1"
    let codes_losing_clock = codes_losing_clock + 1
  end
  setplot const
  let ic = ic + 1
  destroy all
end
echo "codes_losing_clock_146mv = $&codes_losing_clock"
echo "duty_146mv_lowest = $&duty_low"
echo "duty_146mv_highest = $&duty_high"

* trim range as input offset covered
* Code 0 is run against a positive input offset and code 15 against a negative one, at 45 and
* 60 mV. sin(pi*(duty - 0.5)) is linear in the offset for a sine input, so the offset that brings
* the duty back to 50% follows by interpolation. Both points stay near the trim's 50 to 70 mV,
* because at 75 mV an 85 mV clock at ss with doubled wire loses its clock on the 25 mV left over.
compose range_amps values 0.146 0.085
let range_min = 1
let range_runs_losing_clock = 0
let ia = 0
while ia < 2
  let amp_now = range_amps[ia]
  alterparam amp=$&amp_now
  let side = 0
  while side < 2
    let x = side
    alterparam b0=$&x
    alterparam b1=$&x
    alterparam b2=$&x
    alterparam b3=$&x
    let level = 0
    let side_lost = 0
    let s45 = 0
    let s60 = 0
    while level < 2
      let vos_now = (0.045 + 0.015*level)*(1 - 2*side)
      alterparam vos=$&vos_now
      reset
      tran 0.5p 1.05n
      let half = v(vdd)[0]/2
      let vdiff = v(inp) - v(inn)
      meas tran tin when vdiff=0 rise=1 td=$&settled
      let n = length(time)
      let nm1 = n - 1
      let nm2 = n - 2
      let ck_high = v(ck) gt half
      let ck_rises = mean((ck_high[1,$&nm1] gt ck_high[0,$&nm2])*(time[1,$&nm1] gt tin))*nm1
      if ck_rises > 1.5
        meas tran tr when v(ck)=$&half rise=1 td=$&tin
        meas tran tf when v(ck)=$&half fall=1 td=$&tr
        meas tran tr2 when v(ck)=$&half rise=1 td=$&tf
        let duty = (tf - tr)/(tr2 - tr)
        let s_now = sin(pi*(duty - 0.5))
      else
        let s_now = 0
        let side_lost = 1
        let range_runs_losing_clock = range_runs_losing_clock + 1
      end
      if level = 0
        let s45 = s_now
      else
        let s60 = s_now
      end
      setplot const
      destroy all
      let level = level + 1
    end
    if side_lost = 0
      let covered = 1000*(0.045 + 0.015*s45/(s45 - s60))
    else
      let covered = 0
    end
    if covered < range_min*1000
      let range_min = covered/1000
    end
    let amv = floor(amp_now*1000 + 0.5)
    if side = 0
      echo "dcc_range_mv_pos_amp$&amv = $&covered"
    else
      echo "dcc_range_mv_neg_amp$&amv = $&covered"
    end
    let side = side + 1
  end
  let ia = ia + 1
end
let range_min_mv = range_min*1000
echo "dcc_range_min_mv = $&range_min_mv"
echo "range_runs_losing_clock = $&range_runs_losing_clock"
alterparam vos=0

* wake with a forced input offset of +-45 mV: en at 200 ps, parked level from 350 ps (settled
* at 390 ps), clock from 700 ps (first falling crossing at 731 ps). Common mode starts at vdd as
* from a gated preamp. Edges are counted up to 10 ps after the first crossing, and
* the count over the next 250 ps (four edges expected) checks the counter itself. These runs
* keep 85 and 146 mV a side, because at 85 mV differential and ss an untrimmed 45 mV offset
* leaves no clock at all.
alterparam ten=200p
alterparam tpark=350p
alterparam tclk=700p
alterparam cm_gated=1
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
compose wake_amps values 0.17 0.17 0.292 0.292
let iw = 0
while iw < 4
  let vos_now = 0.045*(1 - 2*(iw - 2*floor(iw/2)))
  let amp_now = wake_amps[iw]
  alterparam vos=$&vos_now
  alterparam amp=$&amp_now
  reset
  tran 0.5p 1.1n
  let half = v(vdd)[0]/2
  meas tran t_en when v(en)=$&half rise=1
  meas tran t_rel when v(xc2c.rel)=$&half rise=1
  let vdiff = v(inp) - v(inn)
  meas tran t_edge when vdiff=0 fall=1 td=700p
  meas tran t_ckfall when v(ck)=$&half fall=1
  meas tran i_idle avg i(vc2c) from=50p to=180p
  let n = length(time)
  let nm1 = n - 1
  let nm2 = n - 2
  let win = time[1,$&nm1] lt (t_edge + 10p)
  let after = (time[1,$&nm1] gt (t_edge + 10p))*(time[1,$&nm1] lt (t_edge + 260p))
  let ck_high = v(ck) gt half
  let ckb_high = v(ckb) gt half
  let ck_edges = mean(abs(ck_high[1,$&nm1] - ck_high[0,$&nm2])*win)*nm1
  let ckb_edges = mean(abs(ckb_high[1,$&nm1] - ckb_high[0,$&nm2])*win)*nm1
  let ck_edges_after = mean(abs(ck_high[1,$&nm1] - ck_high[0,$&nm2])*after)*nm1
  let park = t_rel - t_en
  let park_margin = t_edge - t_rel
  let park_after_level = t_rel - 390p
  let first_fall_delay = t_ckfall - t_edge
  let idle = -i_idle
  if iw = 0
    echo "wake_85mv_pos_ck_edges = $&ck_edges"
    echo "wake_85mv_pos_ckb_edges = $&ckb_edges"
    echo "wake_85mv_pos_first_fall_delay = $&first_fall_delay"
    echo "wake_85mv_pos_ck_edges_next_250ps = $&ck_edges_after"
    echo "park_interval = $&park"
    echo "park_margin_to_first_edge = $&park_margin"
    echo "park_end_after_parked_level = $&park_after_level"
    echo "idle_current = $&idle"
  end
  if iw = 1
    echo "wake_85mv_neg_ck_edges = $&ck_edges"
    echo "wake_85mv_neg_ckb_edges = $&ckb_edges"
    echo "wake_85mv_neg_first_fall_delay = $&first_fall_delay"
    echo "wake_85mv_neg_ck_edges_next_250ps = $&ck_edges_after"
  end
  if iw = 2
    echo "wake_146mv_pos_ck_edges = $&ck_edges"
    echo "wake_146mv_pos_ckb_edges = $&ckb_edges"
    echo "wake_146mv_pos_first_fall_delay = $&first_fall_delay"
    echo "wake_146mv_pos_ck_edges_next_250ps = $&ck_edges_after"
  end
  if iw = 3
    echo "wake_146mv_neg_ck_edges = $&ck_edges"
    echo "wake_146mv_neg_ckb_edges = $&ckb_edges"
    echo "wake_146mv_neg_first_fall_delay = $&first_fall_delay"
    echo "wake_146mv_neg_ck_edges_next_250ps = $&ck_edges_after"
  end
  setplot const
  let iw = iw + 1
  destroy all
end
.endc
