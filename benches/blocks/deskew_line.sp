* deskew_line: delay at every code, and edges and duty at 45% and 55% input duty

.param amp=0.146 vos=0 t0=1n tseg=625p s0=1 s1=2 s2=4 s3=8 s4=16 s5=32

* supplies, the line on its own for its current
Vdd vdd 0 {vdd}
Vfront vdd_front 0 {vdd}
Vline vdd_line 0 {vdd}

* clock preamp output: 8 GHz, 146 mV differential peak on a 0.5 V common mode, 200 ohm per side
* The clock is held at its parked level until 550 ps, after the cml2cmos park has ended,
* so the first falling edge at the line input is a whole one and pairs with the first
* falling edge at its output. vos is a differential input offset that sets the duty cycle.
Vck_p sp 0 sin({0.5+vos/2} {amp/2} 8g 550p 0 90)
Vck_n sn 0 sin({0.5-vos/2} {-amp/2} 8g 550p 0 90)
Rsp sp inp {200*rscale}
Rsn sn inn {200*rscale}

* enable early, through an inverter pair
Ven en_src 0 pwl(0 0 20p 0 35p {vdd})
Xep1 en_m en_src vdd vdd plvt nfin=1 l=20n
Xen1 en_m en_src 0 0 nlvt nfin=1 l=20n
Xep2 en en_m vdd vdd plvt nfin=1 l=20n
Xen2 en en_m 0 0 nlvt nfin=1 l=20n

* duty-cycle trim at code 8
* Each code bit is a square wave, so the deskew code counts up by one every segment from t0
* (bit b toggles every s_b segments). The duty runs step through 0, 31, 32 and 63 instead.
Vdcc_hi dcc_hi 0 {vdd}
Vdcc_lo dcc_lo 0 0
Vc0 c0_s 0 pulse(0 {vdd} {t0+s0*tseg} 10p 10p {s0*tseg-10p} {2*s0*tseg})
Vc1 c1_s 0 pulse(0 {vdd} {t0+s1*tseg} 10p 10p {s1*tseg-10p} {2*s1*tseg})
Vc2 c2_s 0 pulse(0 {vdd} {t0+s2*tseg} 10p 10p {s2*tseg-10p} {2*s2*tseg})
Vc3 c3_s 0 pulse(0 {vdd} {t0+s3*tseg} 10p 10p {s3*tseg-10p} {2*s3*tseg})
Vc4 c4_s 0 pulse(0 {vdd} {t0+s4*tseg} 10p 10p {s4*tseg-10p} {2*s4*tseg})
Vc5 c5_s 0 pulse(0 {vdd} {t0+s5*tseg} 10p 10p {s5*tseg-10p} {2*s5*tseg})
Rc0 c0_s code0 {1k*rscale}
Rc1 c1_s code1 {1k*rscale}
Rc2 c2_s code2 {1k*rscale}
Rc3 c3_s code3 {1k*rscale}
Rc4 c4_s code4 {1k*rscale}
Rc5 c5_s code5 {1k*rscale}

* shared part
Xc2c inp inn en dcc_lo dcc_lo dcc_lo dcc_hi ck ckb vdd_front 0 cml2cmos
Xdist ck ckb ck16 vdd_front 0 clk_dist

* the other fifteen lanes: their line inputs lumped into one 60-fin inverter driving
* fifteen times the first node of a line, and the group wire
Xfp ck16_far ck16 vdd vdd pslvt nfin=60 l=20n
Xfn ck16_far ck16 0 0 nslvt nfin=60 l=20n
Cfar ck16_far 0 {15f*cscale}
Crt_ck16 ck16 0 {20f*route*cscale}

* this lane
Xline ck16 code0 code1 code2 code3 code4 code5 ck_out vdd_line 0 deskew_line

* load: the two 3-fin inputs of the phase splitter, 3 fF behind each
Xlp1 split_t ck_out vdd vdd plvt nfin=3 l=20n
Xln1 split_t ck_out 0 0 nlvt nfin=3 l=20n
Xlp2 split_c ck_out vdd vdd plvt nfin=3 l=20n
Xln2 split_c ck_out 0 0 nlvt nfin=3 l=20n
Clt split_t 0 {3f*cscale}
Clc split_c 0 {3f*cscale}
Cwo ck_out 0 {wire*cscale}

.tran 1p 41n
.control
let half = 0
let t0 = 1e-9
let tseg = 625e-12

* delay at every code, one code a segment, offset zero
* A segment is five periods. The timed edge enters 150 ps after the code has changed, once
* the switch gates have settled, and leaves the line before the next change even at ss.
tran 1p 41n
let half = v(vdd)[0]/2
meas tran t_first_in when v(ck16)=$&half fall=1
meas tran t_first_out when v(ck_out)=$&half fall=1
let delays = vector(64)
let currents = vector(64)
* The first falling edge pairs whole periods. Each later code looks for its output edge
* near the delay of the one before, since a step is far below half a period.
let d_prev = t_first_out - t_first_in
let code = 0
while code < 64
  let seg = t0 + code*tseg
  let t_from = seg + 150e-12
  meas tran t_in when v(ck16)=$&half rise=1 td=$&t_from
  let t_look = t_in + d_prev - 60e-12
  meas tran t_out when v(ck_out)=$&half rise=1 td=$&t_look
  let i_from = seg + 375e-12
  let i_to = seg + 625e-12
  meas tran iq avg i(vline) from=$&i_from to=$&i_to
  let d_prev = t_out - t_in
  let d = d_prev*1e12
  let delays[code] = d
  let currents[code] = -iq
  echo "delay_ps_code$&code = $&d"
  let code = code + 1
end
let steps = delays[1,63] - delays[0,62]
let range_ps = delays[63] - delays[0]
let max_step_ps = vecmax(steps)
let min_step_ps = vecmin(steps)
let monotonic = min_step_ps gt 0
let current_code0 = currents[0]
let current_code63 = currents[63]
print range_ps max_step_ps min_step_ps monotonic current_code0 current_code63

* cml2cmos and distribution delays at code 0, for the path budget
let vdiff = v(inp) - v(inn)
let t_from = t0 + 30e-12
meas tran t_cross when vdiff=0 rise=1 td=$&t_from
meas tran t_ck when v(ck)=$&half rise=1 td=$&t_cross
meas tran t_ck16 when v(ck16)=$&half rise=1 td=$&t_ck
let delay_cml2cmos_ps = (t_ck - t_cross)*1e12
let delay_clk_dist_ps = (t_ck16 - t_ck)*1e12
print delay_cml2cmos_ps delay_clk_dist_ps
setplot const
destroy all

* input duty 45% and 55% at the line input
* The offset is found at code 0 by three steps that treat the path as a comparator on the
* sinusoid with an offset of its own. Codes 0, 31, 32 and 63 then follow in 1.5 ns segments,
* and edges are counted over eight periods from 400 ps into each. Duty is timed on the
* seventh period, because at ss and code 63 the output high time is still settling 400 ps
* after the code change (by about 2 ps).
compose duty_targets values 0.45 0.55
compose probe_codes values 0 31 32 63
let swing = 0.146
let lost = 0
let duty_low = 1
let duty_high = 0
let it = 0
while it < 2
  let target = duty_targets[it]
  let vos_now = 0
  alterparam t0=10n
  let step = 0
  while step < 3
    alterparam vos=$&vos_now
    reset
    tran 1p 1.3n
    let half = v(vdd)[0]/2
    meas tran tr when v(ck16)=$&half rise=1 td=1n
    meas tran tf when v(ck16)=$&half fall=1 td=$&tr
    meas tran tr2 when v(ck16)=$&half rise=1 td=$&tf
    let duty_now = (tf - tr)/(tr2 - tr)
    let vos_next = swing*sin(pi*(target - 0.5)) - (swing*sin(pi*(duty_now - 0.5)) - vos_now)
    set vos_keep = "$&vos_next"
    setplot const
    destroy all
    let vos_now = $vos_keep
    let step = step + 1
  end
  let vos_mv = vos_now*1e3
  if it = 0
    echo "offset_mv_45 = $&vos_mv"
  else
    echo "offset_mv_55 = $&vos_mv"
  end

  alterparam vos=$&vos_now
  alterparam t0=1n
  alterparam tseg=1.5n
  alterparam s0=1
  alterparam s1=1
  alterparam s2=1
  alterparam s3=1
  alterparam s4=1
  alterparam s5=2
  reset
  tran 1p 7n
  let half = v(vdd)[0]/2
  let n = length(time)
  let nm1 = n - 1
  let nm2 = n - 2
  let in_flips = abs((v(ck16)[1,$&nm1] gt half) - (v(ck16)[0,$&nm2] gt half))
  let out_flips = abs((v(ck_out)[1,$&nm1] gt half) - (v(ck_out)[0,$&nm2] gt half))
  let ic = 0
  while ic < 4
    let code = probe_codes[ic]
    let t_from = 1.4e-9 + ic*1.5e-9
    let t_to = t_from + 8*125e-12
    let t_late = t_from + 6*125e-12
    let win = (time[1,$&nm1] ge t_from)*(time[1,$&nm1] lt t_to)
    let edges_in = mean(in_flips*win)*nm1
    let edges_out = mean(out_flips*win)*nm1
    meas tran tr when v(ck16)=$&half rise=1 td=$&t_late
    meas tran tf when v(ck16)=$&half fall=1 td=$&tr
    meas tran tr2 when v(ck16)=$&half rise=1 td=$&tf
    meas tran ur when v(ck_out)=$&half rise=1 td=$&t_late
    meas tran uf when v(ck_out)=$&half fall=1 td=$&ur
    meas tran ur2 when v(ck_out)=$&half rise=1 td=$&uf
    let duty_in = (tf - tr)/(tr2 - tr)
    let duty_out = (uf - ur)/(ur2 - ur)
    if abs(edges_out - edges_in) > 0.5
      let lost = lost + 1
    end
    if duty_out < duty_low
      let duty_low = duty_out
    end
    if duty_out > duty_high
      let duty_high = duty_out
    end
    if it = 0
      echo "duty_in_45_code$&code = $&duty_in"
      echo "duty_out_45_code$&code = $&duty_out"
      echo "edges_in_45_code$&code = $&edges_in"
      echo "edges_out_45_code$&code = $&edges_out"
    else
      echo "duty_in_55_code$&code = $&duty_in"
      echo "duty_out_55_code$&code = $&duty_out"
      echo "edges_in_55_code$&code = $&edges_in"
      echo "edges_out_55_code$&code = $&edges_out"
    end
    let ic = ic + 1
  end
  setplot const
  destroy all
  alterparam tseg=625p
  alterparam s1=2
  alterparam s2=4
  alterparam s3=8
  alterparam s4=16
  alterparam s5=32
  let it = it + 1
end

* runs at 45% and 55% duty and codes 0, 31, 32 and 63 whose output lost or gained an edge
echo "duty_runs_losing_edges = $&lost"
echo "duty_out_min = $&duty_low"
echo "duty_out_max = $&duty_high"
.endc
