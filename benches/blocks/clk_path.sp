* clk_path: cml2cmos, clk_dist with fifteen lanes of load, one deskew line and clk_buf on the receive die supply

.param amp=0.146 code=0 dcl=16 vboard=vdd dip=0 stiff=1
.param t_en=50p t_clk=650p


* Floating nodes (switched-capacitor plates with their switch off, dynamic flip-flop
* stages) have no DC path, and the operating point fails on them at ff and tt, so every
* node gets a 100 Mohm leak. It moves no edge by a measurable amount.
.options rshunt=1e8

* supplies
* The board feeds the receive die through the package model of channel/supply.sp, and the path
* sits on the die with no series element. stiff=1 pins the die to the board through 1 mohm for
* the settled runs. Vdip adds the stress of a wake dip at the die, a 460 MHz ring from the package
* inductance and the on-die capacitor whose first trough is 35 mV deep.
Vdd vdd 0 {vdd}
Vboard board 0 {vboard}
Rpackage board package 10m
Lpackage package pkg_die 40p
Rdecap pkg_die decap 20m
Cdecap decap 0 3n
Rstiff board pkg_die {(stiff*1m + (1 - stiff)*1g)*rscale}
Vdip die pkg_die sin(0 {dip} 460meg {t_en} 375meg 180)

* group part on the group's clock supply pin
Vs_c2c die vdd_c2c 0
Vs_dist die vdd_dist 0
Vs_pre die vdd_pre 0

* this lane's line and splitter on the lane's clock supply pin, and the fifteen other lanes'
* drawing what this one draws, so sixteen start at once
Vs_lane die vdd_lane 0
Vs_dsk vdd_lane vdd_dsk 0
Vs_buf vdd_lane vdd_buf 0
Fothers die 0 Vs_lane 15

* clock preamp output: 8 GHz, 146 mV differential peak on a 0.5 V common mode, 200 ohm per side
* The clock is held at its parked level until t_clk, so the first edges through the path give
* the whole delay, not just its remainder modulo the period.
Vck_p sp 0 sin(0.5 {amp/2} 8g {t_clk} 0 90)
Vck_n sn 0 sin(0.5 {-amp/2} 8g {t_clk} 0 90)
Rsp sp inp {200*rscale}
Rsn sn inn {200*rscale}

* clock preamp and group reference, there only to load the clock supply
Vpad_p pad_p 0 sin({0.75*vdd} {amp/2} 8g {t_clk} 0 90)
Vpad_n pad_n 0 sin({0.75*vdd} {-amp/2} 8g {t_clk} 0 90)
Xref_load vdd_pre vref vbias vdd_pre 0 ref_gen
Xpre_load pad_p pad_n en pre_p pre_n vbias vdd_pre 0 preamp
Cw_pre_p pre_p 0 {wire*cscale}
Cw_pre_n pre_n 0 {wire*cscale}
Cw_vbias vbias 0 {wire*cscale}
Cw_vref vref 0 {wire*cscale}

* enable through an inverter pair, long enough before the clock for the park to end
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+15p} {vdd})
Xep1 en_m en_src vdd vdd plvt nfin=1 l=20n
Xen1 en_m en_src 0 0 nlvt nfin=1 l=20n
Xep2 en en_m vdd vdd plvt nfin=1 l=20n
Xen2 en en_m 0 0 nlvt nfin=1 l=20n

* static codes: duty-cycle trim at 8, deskew and splitter trim from the parameters
Vdcc_hi dcc_hi 0 {vdd}
Vdcc_lo dcc_lo 0 0
Vk0 k0_s 0 {vdd*(code-2*floor(code/2))}
Vk1 k1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vk2 k2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vk3 k3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vk4 k4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vk5 k5_s 0 {vdd*floor(code/32)}
Rk0 k0_s sk0 {1k*rscale}
Rk1 k1_s sk1 {1k*rscale}
Rk2 k2_s sk2 {1k*rscale}
Rk3 k3_s sk3 {1k*rscale}
Rk4 k4_s sk4 {1k*rscale}
Rk5 k5_s sk5 {1k*rscale}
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

* shared part
Xc2c inp inn en dcc_lo dcc_lo dcc_lo dcc_hi ck ckb vdd_c2c 0 cml2cmos
Xdist ck ckb ck16 vdd_dist 0 clk_dist

* the other fifteen lanes: their line inputs lumped into one 60-fin inverter loaded with fifteen
* first line nodes, on their own supply, and the group wire
Xfp ck16_far ck16 vdd vdd pslvt nfin=60 l=20n
Xfn ck16_far ck16 0 0 nslvt nfin=60 l=20n
Cfar ck16_far 0 {22f*cscale}
Crt_ck16 ck16 0 {20f*route*cscale}

* this lane
Xdsk ck16 sk0 sk1 sk2 sk3 sk4 sk5 ckd vdd_dsk 0 deskew_line
Xbuf ckd dcl0 dcl1 dcl2 dcl3 dcl4 ck_e ck_o ck_div vdd_buf 0 clk_buf
Cw_ckd ckd 0 {wire*cscale}

* loads on the quiet supply: both slicers and the deserialiser, with the clock route estimates
Vdp dp 0 0.51
Vdn dn 0 0.49
Vtrim vtrim 0 0.45
Xse dp dn ck_e vtrim vtrim ep epn vdd 0 strongarm
Xso dp dn ck_o vtrim vtrim op opn vdd 0 strongarm
Xdes ep op ck_e ck_o ck_div q0 q1 q2 q3 q4 q5 q6 q7 ck_word vdd 0 rx_deser
Crt_ck_e ck_e 0 {1f*route*cscale}
Crt_ck_o ck_o 0 {1f*route*cscale}
Cw_ck_div ck_div 0 {wire*cscale}

.options chgtol=1e-18
.tran 0.5p 1.75n
.control
let t_en = 50p
let t_clk = 650p
let edges = 16
let ref_e = vector(edges)*0
let ref_o = vector(edges)*0
let vdd_now = 0
let i_die = 0
let settled = 0
let ref0_e = 0
let ref0_o = 0
let ref63_e = 0
let ref63_o = 0
let spacing16 = 0
let trim_down = 0
let trim_up = 0

* runs: 0 and 1 settled at codes 0 and 63, 2 and 3 with the board 35 mV low, 4 and 5 at the
* splitter trim ends, all with the die pinned to the board. 6 is the settled reference at code 63
* with the package's DC drop, 7 the path's own start through the package under the 35 mV ringing
* dip, and 8 its own start through the package on a quiet board.
* The operating point is taken with en low, so runs 7 and 8 start from the parked current.
let run = 0
while run < 9
  let code_now = 0
  let dcl_now = 16
  let vboard_now = vdd_now
  let dip_now = 0
  let stiff_now = 1
  let stop = 1.75n
  if run = 1
    let code_now = 63
  end
  if run = 2
    let vboard_now = vdd_now - 0.035
  end
  if run = 3
    let code_now = 63
    let vboard_now = vdd_now - 0.035
  end
  if run = 4
    let dcl_now = 0
  end
  if run = 5
    let dcl_now = 31
  end
  if run = 6
    let code_now = 63
    let vboard_now = settled
    let stop = 3.15n
  end
  if run = 7
    let code_now = 63
    let dip_now = 0.0425
    let stiff_now = 0
    let stop = 3.15n
  end
  if run = 8
    let code_now = 63
    let stiff_now = 0
    let stop = 3.15n
  end
  alterparam code=$&code_now
  alterparam dcl=$&dcl_now
  alterparam dip=$&dip_now
  alterparam stiff=$&stiff_now
  if run > 1
    alterparam vboard=$&vboard_now
  end
  reset
  tran 0.5p $&stop
  let half = v(vdd)[0]/2
  let vdiff = v(inp) - v(inn)

  * Edges pair up by count: the first ck_e fall answers the first falling input crossing
  * after the park, so the delay is the whole one, not its remainder modulo the period.
  meas tran t_in_f1 when vdiff=0 fall=1 td=$&t_clk
  meas tran t_e_f1 when v(ck_e)=$&half fall=1 td=$&t_clk
  meas tran t_in_r4 when vdiff=0 rise=4 td=$&t_clk
  meas tran t_e_r4 when v(ck_e)=$&half rise=4 td=$&t_e_f1
  meas tran t_e_r5 when v(ck_e)=$&half rise=1 td=$&t_e_r4
  meas tran t_o_r4 when v(ck_o)=$&half rise=1 td=$&t_e_r4
  meas tran t_c_r4 when v(ck)=$&half rise=1 td=$&t_in_r4
  meas tran t_16_r4 when v(ck16)=$&half rise=1 td=$&t_c_r4
  meas tran t_d_r4 when v(ckd)=$&half rise=1 td=$&t_16_r4
  meas tran t_d_f4 when v(ckd)=$&half fall=1 td=$&t_d_r4
  meas tran i_c2c avg i(vs_c2c) from=1.2n to=1.575n
  meas tran i_dist avg i(vs_dist) from=1.2n to=1.575n
  meas tran i_pre avg i(vs_pre) from=1.2n to=1.575n
  meas tran i_dsk avg i(vs_dsk) from=1.2n to=1.575n
  meas tran i_buf avg i(vs_buf) from=1.2n to=1.575n
  meas tran i_all avg i(vdip) from=1.2n to=1.575n
  let delay_e = t_e_r4 - t_in_r4
  let delay_first_fall = t_e_f1 - t_in_f1
  let spacing = t_o_r4 - t_e_r4
  let high = t_d_f4 - t_d_r4
  let period = t_e_r5 - t_e_r4

  if run = 0
    let vdd_now = v(vdd)[0]
    let ref0_e = t_e_r4
    let ref0_o = t_o_r4
    let spacing16 = spacing
    let spacing_error = spacing - high
    let current = i_c2c + i_dist + i_dsk + i_buf
    echo "delay_code0 = $&delay_e"
    echo "delay_first_fall_code0 = $&delay_first_fall"
    echo "period_ck_e = $&period"
    echo "spacing_dcl16 = $&spacing"
    echo "high_time_ckd = $&high"
    echo "spacing_error_dcl16 = $&spacing_error"
    echo "current_path_code0 = $&current"
    echo "current_cml2cmos = $&i_c2c"
    echo "current_clk_dist = $&i_dist"
    echo "current_deskew_line_code0 = $&i_dsk"
    echo "current_clk_buf = $&i_buf"
    let part_c2c = t_c_r4 - t_in_r4
    let part_dist = t_16_r4 - t_c_r4
    let part_dsk = t_d_r4 - t_16_r4
    let part_buf = t_e_r4 - t_d_r4
    echo "delay_part_cml2cmos = $&part_c2c"
    echo "delay_part_clk_dist = $&part_dist"
    echo "delay_part_deskew_line_code0 = $&part_dsk"
    echo "delay_part_clk_buf = $&part_buf"
  end

  * The die current comes through Vdip, so the settled reference takes the package's DC drop
  if run = 1
    let ref63_e = t_e_r4
    let ref63_o = t_o_r4
    let i_path = i_c2c + i_dist + i_dsk + i_buf
    let i_die = -i_all
    let settled = vdd_now - 0.01*i_die
    let i_lanes = 16*(i_dsk + i_buf)
    echo "delay_code63 = $&delay_e"
    echo "delay_first_fall_code63 = $&delay_first_fall"
    echo "current_path_code63 = $&i_path"
    echo "current_preamp_and_reference = $&i_pre"
    echo "current_sixteen_lines_and_splitters_code63 = $&i_lanes"
    echo "current_die_code63 = $&i_die"
  end
  if run = 2
    let shift_e = t_e_r4 - ref0_e
    let shift_o = t_o_r4 - ref0_o
    echo "shift_35mv_low_ck_e_code0 = $&shift_e"
    echo "shift_35mv_low_ck_o_code0 = $&shift_o"
  end
  if run = 3
    let shift_e = t_e_r4 - ref63_e
    let shift_o = t_o_r4 - ref63_o
    echo "shift_35mv_low_ck_e_code63 = $&shift_e"
    echo "shift_35mv_low_ck_o_code63 = $&shift_o"
  end
  if run = 4
    let trim_down = spacing - spacing16
    echo "spacing_dcl0 = $&spacing"
    echo "trim_dcl0 = $&trim_down"
  end
  if run = 5
    let trim_up = spacing - spacing16
    echo "spacing_dcl31 = $&spacing"
    echo "trim_dcl31 = $&trim_up"
  end

  * first sixteen rising edges of both slicer clocks, each against the settled reference's
  if run > 5
    let shift_e = vector(edges)*0
    let shift_o = vector(edges)*0
    let k = 0
    while k < edges
      let kk = k + 1
      meas tran t_e_k when v(ck_e)=$&half rise=$&kk td=$&t_e_f1
      meas tran t_o_k when v(ck_o)=$&half rise=$&kk td=$&t_clk
      if run = 6
        let ref_e[k] = t_e_k
        let ref_o[k] = t_o_k
      else
        let shift_e[k] = t_e_k - ref_e[k]
        let shift_o[k] = t_o_k - ref_o[k]
      end
      let k = k + 1
    end
    let worst_e = maximum(abs(shift_e))
    let worst_o = maximum(abs(shift_o))
    let worst = worst_e
    if worst_o > worst_e
      let worst = worst_o
    end
  end
  if run = 6
    echo "settled_supply = $&settled"
  end
  if run = 7
    meas tran v_die_min min v(die) from=$&t_en to=$&stop
    echo "die_supply_min = $&v_die_min"
    echo "dip_shift_ck_e_code63 = $&worst_e"
    echo "dip_shift_ck_o_code63 = $&worst_o"
    echo "dip_shift_code63 = $&worst"
  end

  * The path draws its bias from enable and switches from the first clock edge, and the first
  * bits are judged in the 2 ns after that edge.
  if run = 8
    let t_judged = t_clk + 2n
    meas tran v_move_low min v(die) from=$&t_en to=$&t_judged
    meas tran v_move_high max v(die) from=$&t_en to=$&t_judged
    meas tran v_clock_low min v(die) from=$&t_clk to=$&t_judged
    meas tran v_clock_high max v(die) from=$&t_clk to=$&t_judged
    let move_enable = v_move_high - v_move_low
    let move_clock = v_clock_high - v_clock_low
    echo "supply_move_from_enable_code63 = $&move_enable"
    echo "supply_move_first_2ns_code63 = $&move_clock"
    echo "own_start_shift_ck_e_code63 = $&worst_e"
    echo "own_start_shift_ck_o_code63 = $&worst_o"
    echo "own_start_shift_code63 = $&worst"
  end
  setplot const
  destroy all
  let run = run + 1
end

let trim_step_mean = (trim_up - trim_down)/31
echo "trim_step_mean = $&trim_step_mean"
.endc
