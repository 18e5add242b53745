* clk_buf: even-to-odd spacing against the splitter trim code, steps, delay and first edges

.param dcl=16

* Floating switched-capacitor plates and dynamic flip-flop stages have no DC path, so every
* node gets a 100 Mohm leak for the operating point.
.options rshunt=1e8

Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* deskewed clock: 8 GHz, 50% duty, parked high until 300 ps, from a line's output stage
Vck ck_src 0 pwl(0 {vdd} 300p {vdd} 315p 0 362.5p 0 377.5p {vdd} 425p {vdd}) r=300p
Xsp1 ck_mid ck_src vdd vdd plvt nfin=4 l=20n
Xsn1 ck_mid ck_src 0 0 nlvt nfin=4 l=20n
Xsp2 ckd ck_mid vdd vdd pslvt nfin=4 l=20n
Xsn2 ckd ck_mid 0 0 nslvt nfin=4 l=20n
Cw_ck_mid ck_mid 0 {wire*cscale}
Cw_ckd ckd 0 {wire*cscale}

* trim code, static
Vl0 l0_s 0 {vdd*(dcl-2*floor(dcl/2))}
Vl1 l1_s 0 {vdd*(floor(dcl/2)-2*floor(dcl/4))}
Vl2 l2_s 0 {vdd*(floor(dcl/4)-2*floor(dcl/8))}
Vl3 l3_s 0 {vdd*(floor(dcl/8)-2*floor(dcl/16))}
Vl4 l4_s 0 {vdd*floor(dcl/16)}
Rl0 l0_s dcl0 {1k*rscale}
Rl1 l1_s dcl1 {1k*rscale}
Rl2 l2_s dcl2 {1k*rscale}
Rl3 l3_s dcl3 {1k*rscale}
Rl4 l4_s dcl4 {1k*rscale}

Xbuf ckd dcl0 dcl1 dcl2 dcl3 dcl4 ck_e ck_o ck_div vdd_buf 0 clk_buf

* loads: both slicers and the deserialiser, with the clock route estimates
Vdp dp 0 0.51
Vdn dn 0 0.49
Vtrim vtrim 0 0.45
Xse dp dn ck_e vtrim vtrim ep epn vdd 0 strongarm
Xso dp dn ck_o vtrim vtrim op opn vdd 0 strongarm
Xdes ep op ck_e ck_o ck_div q0 q1 q2 q3 q4 q5 q6 q7 ck_word vdd 0 rx_deser
Crt_ck_e ck_e 0 {1f*route*cscale}
Crt_ck_o ck_o 0 {1f*route*cscale}
Cw_ck_div ck_div 0 {wire*cscale}

.tran 0.5p 1.1n
.control
let spacing = vector(32)
let first_error = 0
let code = 0
while code < 32
  alterparam dcl=$&code
  reset
  tran 0.5p 1.1n
  let half = v(vdd)[0]/2
  meas tran t_d_f1 when v(ckd)=$&half fall=1 td=300p
  meas tran t_o_r1 when v(ck_o)=$&half rise=1 td=300p
  meas tran t_d_r1 when v(ckd)=$&half rise=1 td=300p
  meas tran t_e_r1 when v(ck_e)=$&half rise=1 td=300p
  meas tran t_d_r5 when v(ckd)=$&half rise=5 td=300p
  meas tran t_d_f6 when v(ckd)=$&half fall=6 td=300p
  meas tran t_e_r5 when v(ck_e)=$&half rise=5 td=300p
  meas tran t_o_r6 when v(ck_o)=$&half rise=6 td=300p
  meas tran i_buf avg i(vbuf) from=700p to=950p
  let spacing[code] = t_o_r6 - t_e_r5
  * first edges after the park against settled ones, on both slicer clocks
  let first_e = (t_e_r1 - t_d_r1) - (t_e_r5 - t_d_r5)
  let first_o = (t_o_r1 - t_d_f1) - (t_o_r6 - t_d_f6)
  if abs(first_e) > first_error
    let first_error = abs(first_e)
  end
  if abs(first_o) > first_error
    let first_error = abs(first_o)
  end
  if code = 16
    let delay_e = t_e_r5 - t_d_r5
    let delay_o = t_o_r6 - t_d_f6
    let high = t_d_f6 - t_d_r5
    let spacing_error = t_o_r6 - t_e_r5 - high
    let current = -i_buf
    echo "delay_ck_e = $&delay_e"
    echo "delay_ck_o_dcl16 = $&delay_o"
    echo "high_time_ckd = $&high"
    echo "spacing_error_dcl16 = $&spacing_error"
    echo "current_clk_buf = $&current"
  end
  setplot const
  destroy all
  let code = code + 1
end

* spacing at every code, then the largest and smallest step and the code each one reaches
let code = 0
while code < 32
  let value = spacing[code]
  if code < 10
    echo "spacing_code0$&code = $&value"
  else
    echo "spacing_code$&code = $&value"
  end
  let code = code + 1
end
let steps = spacing[1,31] - spacing[0,30]
let step_max = steps[0]
let step_min = steps[0]
let code_max = 1
let code_min = 1
let code = 1
while code < 31
  if steps[code] > step_max
    let step_max = steps[code]
    let code_max = code + 1
  end
  if steps[code] < step_min
    let step_min = steps[code]
    let code_min = code + 1
  end
  let code = code + 1
end
let trim_dcl0 = spacing[0] - spacing[16]
let trim_dcl31 = spacing[31] - spacing[16]
let spacing_dcl16 = spacing[16]
echo "spacing_dcl16 = $&spacing_dcl16"
echo "trim_dcl0 = $&trim_dcl0"
echo "trim_dcl31 = $&trim_dcl31"
echo "trim_step_max = $&step_max"
echo "trim_step_min = $&step_min"
echo "trim_step_max_code = $&code_max"
echo "trim_step_min_code = $&code_min"
echo "first_edge_error_max = $&first_error"
.endc
