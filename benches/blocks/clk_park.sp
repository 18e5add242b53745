* clk_park: forwarded clock driver with its park pair through a wake, sixteen cycles and a park
* The tail gate is a fixed source in place of the clock lane's common-mode loop, stepped with the
* header as the loop's restore step does. 0.39 V is where that loop settles at tt with the park
* pair's 135 fins on the tail gate (0.414 V without them), so the tails carry the lane's 6 mA.
* The pads are loaded as in the cml_driver deck, with no channel, so the first-edge figures are
* the driver's own part.
.param vtg=0.39 td4=30p td8=20p

* supplies
Vdd_ser vdd_ser 0 {vdd}
Vdd_clk vdd_clk 0 {vdd}
Vss_main vss_main 0 0
Vss_park vss_park 0 0

* bench phases as in the tx_serializer deck, high at t = 0
Vck2 src_ck2 0 PULSE({vdd} 0 94p 12p 12p 238p 500p)
Vck4 src_ck4 0 PULSE({vdd} 0 {219p+td4} 12p 12p 113p 250p)
Vck8 src_ck8 0 PULSE({vdd} 0 {31.5p+td4+td8} 12p 12p 50.5p 125p)
Rck2 src_ck2 ck2_in {200*rscale}
Rck4 src_ck4 ck4_in {200*rscale}
Rck8 src_ck8 ck8_in {200*rscale}

* wake at 1 ns: header on and the tail gate restored together
Vhdr_en src_hdr_en 0 PWL(0 0 1000p 0 1015p {vdd})
Rhdr_en src_hdr_en hdr_en {200*rscale}
Vtailg src_tailg 0 PWL(0 0 1000p 0 1015p {vtg})
Rtailg src_tailg tailg {1k*rscale}

* clock enable 20 ps after ck2_in rises, released for sixteen ck8 cycles
Vck_en src_ck_en 0 PWL(0 0 1370p 0 1385p {vdd} 3370p {vdd} 3385p 0)
Rck_en src_ck_en ck_en {200*rscale}

* serialiser with its data lines held, for the clock replica
Xtx 0 0 0 0 0 0 0 0 ck2_in ck4_in ck8_in ck_en q qb ckq ckqb vdd_ser 0 tx_serializer
Cw_q q 0 {wire*cscale}
Cw_qb qb 0 {wire*cscale}
Cw_ckq ckq 0 {wire*cscale}
Cw_ckqb ckqb 0 {wire*cscale}

* clock driver and park pair as in clock_tx
Xprec ckq ckqb cgp cgn vdd_clk 0 predriver
Xdrvc cgp cgn padp padn tailg hdr_en vdd_clk vss_main cml_driver
Xparkg ckq ckqb ck_en ckp ckpb vdd_clk 0 clk_park_gate
Xprep ckp ckpb pgp pgn vdd_clk 0 predriver size=0.35
Xpark pgp pgn padp padn tailg vss_park clk_park_pair
Cw_cgp cgp 0 {wire*cscale}
Cw_cgn cgn 0 {wire*cscale}
Cw_ckp ckp 0 {wire*cscale}
Cw_ckpb ckpb 0 {wire*cscale}
Cw_pgp pgp 0 {wire*cscale}
Cw_pgn pgn 0 {wire*cscale}
Cw_tailg tailg 0 {wire*cscale}

* pads at both ends joined directly, far-end termination
Cpad_p padp 0 {100f*cscale}
Cpad_n padn 0 {100f*cscale}
Cfar_p padp 0 {100f*cscale}
Cfar_n padn 0 {100f*cscale}
Rterm_p padp ct {50*rscale}
Rterm_n padn ct {50*rscale}
Cct ct 0 {2p*cscale}

* weak pad resistors of the common-mode loop
Vref vref 0 {0.75*vdd}
Rweak_p padp vref {20k*rscale}
Rweak_n padn vref {20k*rscale}

* the lane's charge tolerance, as in the tx_serializer deck
.options chgtol=1e-18
.tran 0.5p 4500p

.control
run
linearize v(ckq) v(ckqb) v(ckp) v(ckpb) v(xparkg.arm) v(cgp) v(cgn) v(pgp) v(pgn) v(padp) v(padn) v(hdr_en) v(vdd_ser) i(vss_main) i(vss_park)
let t = time
let step = t[1] - t[0]
let supply = v(vdd_ser)
let vdd = supply[0]
let half = vdd / 2
let ui = 62.5p
let diff = v(padp) - v(padn)
let main_gate = v(cgp) - v(cgn)
let park_gate = v(pgp) - v(pgn)
let park_in = v(ckp)
let park_inb = v(ckpb)

* release: the first ckq edges and the arming latch
meas tran t_header when v(hdr_en)=half rise=1
meas tran ckq_first_fall when v(ckq)=half fall=1
meas tran ckq_first_rise when v(ckq)=half rise=1
meas tran arm_rise when v(xparkg.arm)=half rise=1
meas tran ckp_first_rise when v(ckp)=half rise=1
meas tran ckq_last_rise when v(ckq)=half rise=16
let parked_ui = (ckq_first_fall - t_header) / ui
let arm_after_fall_ps = 1e12 * (arm_rise - ckq_first_fall)
let arm_margin_ps = 1e12 * (ckq_first_rise - arm_rise)
let ckp_first_rise_ps = 1e12 * (ckp_first_rise - ckq_first_rise)

* glitches at the park pair's inputs, counted until ckq's first rise begins
* The extremes are taken until ckq has risen 5% only, because ckp follows it from there.
let low = 0.2 * vdd
let high = 0.8 * vdd
let quiet = 0.05 * vdd
meas tran ckq_rise_start when v(ckq)=$&low rise=1
meas tran ckq_rise_quiet when v(ckq)=$&quiet rise=1
let park_glitches = 0
let ckp_parked_max_mv = 0
let ckpb_parked_min_mv = 1000 * vdd
let i = 1
while t[i] < ckq_rise_start
  if (park_in[i] - low) * (park_in[i-1] - low) < 0
    let park_glitches = park_glitches + 1
  end
  if (park_inb[i] - high) * (park_inb[i-1] - high) < 0
    let park_glitches = park_glitches + 1
  end
  if t[i] < ckq_rise_quiet
    let ckp_parked_max_mv = max(ckp_parked_max_mv, 1000 * park_in[i])
    let ckpb_parked_min_mv = min(ckpb_parked_min_mv, 1000 * park_inb[i])
  end
  let i = i + 1
end

* parked and running levels at the pads
let park_from = ckq_first_fall - 2 * ui
meas tran park_diff avg diff from=$&park_from to=$&ckq_first_fall
let run_from = ckq_first_fall + 16 * ui
let run_to = ckq_first_fall + 30 * ui
meas tran run_high max diff from=$&run_from to=$&run_to
meas tran run_low min diff from=$&run_from to=$&run_to
let swing_pp_mv = 1000 * (run_high - run_low)
let park_ratio = 2 * park_diff / (run_high - run_low)
meas tran park_end_diff avg diff from=4300p to=4500p
let park_ratio_end = 2 * park_end_diff / (run_high - run_low)

* tail currents while running
meas tran main_tail avg i(vss_main) from=$&run_from to=$&run_to
meas tran park_tail avg i(vss_park) from=$&run_from to=$&run_to
let tail_ma = 1000 * (main_tail + park_tail)
let park_share = park_tail / (main_tail + park_tail)

* gate crossings and pad crossings while running
let main_cross = vector(64)
let park_cross = vector(64)
let main_sense = 0 * vector(64)
let pad_fall = vector(32)
let pad_rise = vector(32)
let n_main = 0
let n_park = 0
let n_fall = 0
let n_rise = 0
let i = floor((ckq_first_fall - ui) / step)
while t[i] < ckq_last_rise + ui
  let a = main_gate[i-1]
  let b = main_gate[i]
  if (a * b < 0) & (n_main < 64)
    let main_cross[n_main] = t[i-1] + step * a / (a - b)
    if b > a
      let main_sense[n_main] = 1
    end
    let n_main = n_main + 1
  end
  let a = park_gate[i-1]
  let b = park_gate[i]
  if (a * b < 0) & (n_park < 64)
    let park_cross[n_park] = t[i-1] + step * a / (a - b)
    let n_park = n_park + 1
  end
  let a = diff[i-1]
  let b = diff[i]
  if (a > 0) & (b <= 0) & (n_fall < 32)
    let pad_fall[n_fall] = t[i-1] + step * a / (a - b)
    let n_fall = n_fall + 1
  end
  if (a < 0) & (b >= 0) & (n_rise < 32)
    let pad_rise[n_rise] = t[i-1] + step * a / (a - b)
    let n_rise = n_rise + 1
  end
  let i = i + 1
end

* park gate against the main gate from the fourth cycle, each to its nearest crossing
* The last two main crossings are left out, because the park pair has stopped by then.
let skew_rise_sum = 0
let skew_fall_sum = 0
let skew_rises = 0
let skew_falls = 0
let gate_skew_max_ps = 0
let j = 0
let k = 8
while k < n_main - 2
  while (j < n_park - 1) & (abs(park_cross[j+1] - main_cross[k]) < abs(park_cross[j] - main_cross[k]))
    let j = j + 1
  end
  let skew = 1e12 * (park_cross[j] - main_cross[k])
  let gate_skew_max_ps = max(gate_skew_max_ps, abs(skew))
  if main_sense[k] > 0
    let skew_rise_sum = skew_rise_sum + skew
    let skew_rises = skew_rises + 1
  else
    let skew_fall_sum = skew_fall_sum + skew
    let skew_falls = skew_falls + 1
  end
  let k = k + 1
end
let gate_skew_rise_ps = skew_rise_sum / skew_rises
let gate_skew_fall_ps = skew_fall_sum / skew_falls

* first pad crossings against the settled grid of the same sense, from the eighth cycle
* The last rise parks the pads and is left out of the grid.
let settled_fall = 0
let settled_rise = 0
let k = 8
while k < n_fall
  let settled_fall = settled_fall + pad_fall[k] - k * 2 * ui
  let k = k + 1
end
let settled_fall = settled_fall / (n_fall - 8)
let k = 8
while k < n_rise - 1
  let settled_rise = settled_rise + pad_rise[k] - k * 2 * ui
  let k = k + 1
end
let settled_rise = settled_rise / (n_rise - 9)
let first_fall_shift_ps = 1e12 * (pad_fall[0] - settled_fall)
let first_rise_shift_ps = 1e12 * (pad_rise[0] - settled_rise)
let pad_crossings = n_fall + n_rise

echo "parked_ui = $&parked_ui"
echo "park_ratio = $&park_ratio"
echo "park_ratio_end = $&park_ratio_end"
echo "swing_pp_mv = $&swing_pp_mv"
echo "tail_ma = $&tail_ma"
echo "park_share = $&park_share"
echo "park_glitches = $&park_glitches"
echo "ckp_parked_max_mv = $&ckp_parked_max_mv"
echo "ckpb_parked_min_mv = $&ckpb_parked_min_mv"
echo "arm_after_fall_ps = $&arm_after_fall_ps"
echo "arm_margin_ps = $&arm_margin_ps"
echo "ckp_first_rise_ps = $&ckp_first_rise_ps"
echo "gate_skew_rise_ps = $&gate_skew_rise_ps"
echo "gate_skew_fall_ps = $&gate_skew_fall_ps"
echo "gate_skew_max_ps = $&gate_skew_max_ps"
echo "pad_crossings = $&pad_crossings"
echo "first_fall_shift_ps = $&first_fall_shift_ps"
echo "first_rise_shift_ps = $&first_rise_shift_ps"
.endc
