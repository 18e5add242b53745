* tx_serializer: gated 8:1 tree and forwarded-clock replica, PRBS7 at 16 Gb/s

* Phase of the bench clocks: ck4_in rises td4 after ck2_in falls and ck8_in
* rises td8 after ck4_in falls, which centres the 4:2 and 2:1 sampling.
.param td4=30p td8=20p

* supplies
Vdd_tree vdd_tree 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vdd_sweep vdd_sweep 0 {vdd}

* bench phases, high at t = 0
* Pulse delays sit 6 ps ahead of the 50% point of each falling edge.
Vck2 src_ck2 0 PULSE({vdd} 0 94p 12p 12p 238p 500p)
Vck4 src_ck4 0 PULSE({vdd} 0 {219p+td4} 12p 12p 113p 250p)
Vck8 src_ck8 0 PULSE({vdd} 0 {31.5p+td4+td8} 12p 12p 50.5p 125p)
Rck2 src_ck2 ck2_in {200*rscale}
Rck4 src_ck4 ck4_in {200*rscale}
Rck8 src_ck8 ck8_in {200*rscale}

* enable: two words running, parked, released at a ck2_in rising edge, gated again
Ven src_en 0 PWL(0 {vdd} 1370p {vdd} 1385p 0 2370p 0 2385p {vdd}
+ 7870p {vdd} 7885p 0)
Ren src_en en {1k*rscale}
Crt_en en 0 {1f*route*cscale}

* data lines
* One PRBS7 at 16 Gb/s is dealt out over d0..d7, a word per ck2_in rising
* edge, so every line carries a decimated PRBS7 and q carries the original.
Vd0 src_d0 0 PWL(
+ 0p {vdd} 1370p {vdd} 1385p 0 2370p 0 2385p {vdd} 2870p {vdd} 2885p 0 4370p 0
+ 4385p {vdd} 4870p {vdd} 4885p 0 5370p 0 5385p {vdd} 6370p {vdd} 6385p 0 7370p 0
+ 7385p {vdd} 8870p {vdd} 8885p 0)
Vd1 src_d1 0 PWL(
+ 0p {vdd} 870p {vdd} 885p 0 1370p 0 1385p {vdd} 1870p {vdd} 1885p 0 2370p 0 2385p {vdd}
+ 2870p {vdd} 2885p 0 3870p 0 3885p {vdd} 6370p {vdd} 6385p 0 6870p 0 6885p {vdd}
+ 7370p {vdd} 7385p 0)
Vd2 src_d2 0 PWL(
+ 0p 0 1370p 0 1385p {vdd} 2870p {vdd} 2885p 0 4370p 0 4385p {vdd} 4870p {vdd} 4885p 0
+ 5870p 0 5885p {vdd} 6370p {vdd} 6385p 0 7370p 0 7385p {vdd} 8370p {vdd} 8385p 0
+ 8870p 0 8885p {vdd})
Vd3 src_d3 0 PWL(
+ 0p {vdd} 370p {vdd} 385p 0 870p 0 885p {vdd} 1870p {vdd} 1885p 0 2370p 0 2385p {vdd}
+ 2870p {vdd} 2885p 0 3370p 0 3385p {vdd} 4370p {vdd} 4385p 0 4870p 0 4885p {vdd}
+ 6870p {vdd} 6885p 0 7370p 0 7385p {vdd} 8370p {vdd} 8385p 0)
Vd4 src_d4 0 PWL(
+ 0p {vdd} 370p {vdd} 385p 0 1870p 0 1885p {vdd} 2870p {vdd} 2885p 0 3370p 0 3385p {vdd}
+ 3870p {vdd} 3885p 0 4870p 0 4885p {vdd} 5370p {vdd} 5385p 0 5870p 0 5885p {vdd}
+ 7370p {vdd} 7385p 0 7870p 0 7885p {vdd})
Vd5 src_d5 0 PWL(
+ 0p {vdd} 1370p {vdd} 1385p 0 2370p 0 2385p {vdd} 3370p {vdd} 3385p 0 4370p 0
+ 4385p {vdd} 4870p {vdd} 4885p 0 5370p 0 5385p {vdd} 5870p {vdd} 5885p 0 6370p 0
+ 6385p {vdd} 6870p {vdd} 6885p 0 7370p 0 7385p {vdd})
Vd6 src_d6 0 PWL(
+ 0p {vdd} 2870p {vdd} 2885p 0 5870p 0 5885p {vdd} 6370p {vdd} 6385p 0 8870p 0
+ 8885p {vdd})
Vd7 src_d7 0 PWL(
+ 0p 0 870p 0 885p {vdd} 1870p {vdd} 1885p 0 3870p 0 3885p {vdd} 4370p {vdd} 4385p 0
+ 4870p 0 4885p {vdd} 5370p {vdd} 5385p 0 6870p 0 6885p {vdd} 8870p {vdd} 8885p 0)
Rd0 src_d0 d0 {1k*rscale}
Crt_d0 d0 0 {1f*route*cscale}
Rd1 src_d1 d1 {1k*rscale}
Crt_d1 d1 0 {1f*route*cscale}
Rd2 src_d2 d2 {1k*rscale}
Crt_d2 d2 0 {1f*route*cscale}
Rd3 src_d3 d3 {1k*rscale}
Crt_d3 d3 0 {1f*route*cscale}
Rd4 src_d4 d4 {1k*rscale}
Crt_d4 d4 0 {1f*route*cscale}
Rd5 src_d5 d5 {1k*rscale}
Crt_d5 d5 0 {1f*route*cscale}
Rd6 src_d6 d6 {1k*rscale}
Crt_d6 d6 0 {1f*route*cscale}
Rd7 src_d7 d7 {1k*rscale}
Crt_d7 d7 0 {1f*route*cscale}

* serialiser
Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck4_in ck8_in en q qb ckq ckqb vdd_tree 0 tx_serializer

* predriver loads, each output on one driver pair gate
Xpre_data q qb data_p data_n vdd_load 0 predriver
Xpre_clock ckq ckqb clock_p clock_n vdd_load 0 predriver
Cpair_data_p data_p 0 {17f*cscale}
Cpair_data_n data_n 0 {17f*cscale}
Cpair_clock_p clock_p 0 {17f*cscale}
Cpair_clock_n clock_n 0 {17f*cscale}

* enable sweep on a spare gate
* The enable period is two ck8 periods plus 3.6 ps, so its edges walk across
* the whole ck8_in cycle and every phase of an enable change is tried.
Rsweep_ck src_ck8 sweep_in {200*rscale}
Vsweep_en src_sweep_en 0 PULSE(0 {vdd} 200p 15p 15p 111.8p 253.6p)
Rsweep_en src_sweep_en sweep_en {1k*rscale}
Xsweep sweep_in sweep_en sweep_ck sweep_ckb vdd_sweep 0 clk_gate
Csweep_ck sweep_ck 0 {4f*cscale}
Csweep_ckb sweep_ckb 0 {4f*cscale}

* With junction capacitance every corner stopped at the clock release with a too small time
* step under the default charge tolerance (1e-14 C). 1e-18 C is what the lane runs with.
.options chgtol=1e-18
.tran 0.5p 8870p

.control
run
linearize vdd_tree xtx.ck2 xtx.ck4 xtx.ck8 xtx.ck8b d0 xtx.a0 xtx.b0 q qb ckq ckqb sweep_ck vdd_tree#branch
let t = time
let step = t[1] - t[0]
let supply = v(vdd_tree)
let vdd = supply[0]
let half = vdd / 2
let low = 0.2 * vdd
let high = 0.8 * vdd
let vq = v(q)
let vqb = v(qb)
let vckq = v(ckq)
let vckqb = v(ckqb)

* q against qb and ckq against ckqb at the operating point
let op_q_qb_diff_mv = 1000 * abs(vq[0] - vqb[0])
let op_ckq_ckqb_diff_mv = 1000 * abs(vckq[0] - vckqb[0])
let op_diff_min_mv = 800 * vdd
print op_q_qb_diff_mv op_ckq_ckqb_diff_mv op_diff_min_mv

* clock edges, counted with hysteresis so that a runt shows as a mid-rail crossing only
let clock = v(xtx.ck8)
let spare = v(sweep_ck)
let ck8_falls = 0
let ck8_rises = 0
let ck8_mid = 0
let ck8_first_rise = 0
let ck8_level = 1
let ck8_cross = 0
let ck8_fall_at = 0
let ck8_low_min = 1
let ck8_high_min = 1
let sweep_falls = 0
let sweep_rises = 0
let sweep_mid = 0
let sweep_level = 1
let sweep_cross = 0
let sweep_fall_at = 0
let sweep_rise_at = 0
let sweep_low_min = 1
let sweep_high_min = 1
let i = floor(300p / step)
let ck8_from = 2370p
let ck8_to = 8570p
while i < length(t)
  if (t[i] > ck8_from) & (t[i] < ck8_to)
    if (clock[i] - half) * (clock[i-1] - half) < 0
      let ck8_mid = ck8_mid + 1
      let ck8_cross = t[i-1] + step * (half - clock[i-1]) / (clock[i] - clock[i-1])
    end
    if (ck8_level = 1) & (clock[i] < low)
      let ck8_level = 0
      let ck8_falls = ck8_falls + 1
      if ck8_falls > 1
        let ck8_high_min = min(ck8_high_min, ck8_cross - ck8_fall_at)
      end
      let ck8_fall_at = ck8_cross
    end
    if (ck8_level = 0) & (clock[i] > high)
      let ck8_level = 1
      let ck8_rises = ck8_rises + 1
      let ck8_low_min = min(ck8_low_min, ck8_cross - ck8_fall_at)
      if ck8_falls = 0
        let ck8_first_rise = 1
      end
      let ck8_fall_at = ck8_cross
    end
  end
  if (spare[i] - half) * (spare[i-1] - half) < 0
    let sweep_mid = sweep_mid + 1
    let sweep_cross = t[i-1] + step * (half - spare[i-1]) / (spare[i] - spare[i-1])
  end
  if (sweep_level = 1) & (spare[i] < low)
    let sweep_level = 0
    let sweep_falls = sweep_falls + 1
    if sweep_rises > 0
      let sweep_high_min = min(sweep_high_min, sweep_cross - sweep_rise_at)
    end
    let sweep_fall_at = sweep_cross
  end
  if (sweep_level = 0) & (spare[i] > high)
    let sweep_level = 1
    let sweep_rises = sweep_rises + 1
    let sweep_low_min = min(sweep_low_min, sweep_cross - sweep_fall_at)
    let sweep_rise_at = sweep_cross
  end
  let i = i + 1
end
let ck8_falls_expected = 44
let ck8_runts = ck8_mid - ck8_falls - ck8_rises
let sweep_runts = sweep_mid - sweep_falls - sweep_rises
print ck8_falls ck8_falls_expected ck8_rises ck8_runts ck8_first_rise ck8_low_min ck8_high_min
print sweep_falls sweep_runts sweep_low_min sweep_high_min

* gated clock timing
meas tran ck8_first_fall when v(xtx.ck8)=half fall=1 td=2370p
meas tran ck8_ckb_skew_fall trig v(xtx.ck8) val=half fall=4 td=2370p targ v(xtx.ck8b) val=half rise=4 td=2370p
meas tran ck8_ckb_skew_rise trig v(xtx.ck8) val=half rise=4 td=2370p targ v(xtx.ck8b) val=half fall=4 td=2370p

* bits at q and qb, sampled at UI centres counted from the first ckq edge after release
* The first 6 UI after release carry what the tree held while parked.
* After that, d0 of the word launched at ck2_in rising edge R is sent in the UI
* that starts at the ck8_in fall at R + 487.5 ps (R + 523 ps at q), and d1..d7
* follow in order, so the even bits go out while ckq is low.
meas tran ckq_first when v(ckq)=half fall=1 td=2370p
let latency = 6
let q_bits_compared = 80
compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
let q_bit_errors = 0
let qb_bit_errors = 0
let q_high_min = vdd
let q_low_max = 0
let m = 0
while m < q_bits_compared
  let k = floor((ckq_first + (latency + m + 0.5) * 62.5p) / step)
  if expected[m] = 1
    if vq[k] < half
      let q_bit_errors = q_bit_errors + 1
    end
    if vqb[k] > half
      let qb_bit_errors = qb_bit_errors + 1
    end
    let q_high_min = min(q_high_min, vq[k])
  else
    if vq[k] > half
      let q_bit_errors = q_bit_errors + 1
    end
    if vqb[k] < half
      let qb_bit_errors = qb_bit_errors + 1
    end
    let q_low_max = max(q_low_max, vq[k])
  end
  let m = m + 1
end
print q_bits_compared q_bit_errors qb_bit_errors q_high_min q_low_max

* edges over the compared bits
let window_start = ckq_first + latency * 62.5p
let window_stop = ckq_first + (latency + q_bits_compared) * 62.5p
let ck2 = v(xtx.ck2)
let ck4 = v(xtx.ck4)
let line0 = v(d0)
let tree_a0 = v(xtx.a0)
let tree_b0 = v(xtx.b0)
let tq = vector(400)
let tqb = vector(400)
let tckq = vector(400)
let tckqb = vector(400)
let nq = 0
let nqb = 0
let nckq = 0
let nckqb = 0
let rise20 = -1
let fall80 = -1
let q_rise_max = 0
let q_fall_max = 0
let q_rise_sum = 0
let q_fall_sum = 0
let q_rises = 0
let q_falls = 0
let line_at = -1
let a_at = -1
let b_at = -1
let a_sample_sum = 0
let b_sample_sum = 0
let c_sample_sum = 0
let a_samples = 0
let b_samples = 0
let c_samples = 0
let i = floor((window_start - 1n) / step)
while t[i] < window_stop
  let cross_at = t[i-1] + step * (half - line0[i-1]) / (line0[i] - line0[i-1])
  if (line0[i] - half) * (line0[i-1] - half) < 0
    let line_at = cross_at
  end
  let cross_at = t[i-1] + step * (half - tree_a0[i-1]) / (tree_a0[i] - tree_a0[i-1])
  if (tree_a0[i] - half) * (tree_a0[i-1] - half) < 0
    let a_at = cross_at
  end
  let cross_at = t[i-1] + step * (half - tree_b0[i-1]) / (tree_b0[i] - tree_b0[i-1])
  if (tree_b0[i] - half) * (tree_b0[i-1] - half) < 0
    let b_at = cross_at
  end
  if (ck2[i] < half) & (ck2[i-1] >= half) & (line_at > 0)
    let a_sample_sum = a_sample_sum + t[i] - line_at
    let a_samples = a_samples + 1
    let line_at = -1
  end
  if (ck4[i] < half) & (ck4[i-1] >= half) & (a_at > 0)
    let b_sample_sum = b_sample_sum + t[i] - a_at
    let b_samples = b_samples + 1
    let a_at = -1
  end
  if (clock[i] < half) & (clock[i-1] >= half) & (b_at > 0)
    let c_sample_sum = c_sample_sum + t[i] - b_at
    let c_samples = c_samples + 1
    let b_at = -1
  end
  if t[i] > window_start
    let a = vq[i-1]
    let b = vq[i]
    if (b - half) * (a - half) < 0
      let tq[nq] = t[i-1] + step * (half - a) / (b - a)
      let nq = nq + 1
    end
    if (a < low) & (b >= low)
      let rise20 = t[i-1] + step * (low - a) / (b - a)
    end
    if (a < high) & (b >= high) & (rise20 > 0)
      let edge = t[i-1] + step * (high - a) / (b - a) - rise20
      let q_rise_sum = q_rise_sum + edge
      let q_rises = q_rises + 1
      let q_rise_max = max(q_rise_max, edge)
    end
    if (a > high) & (b <= high)
      let fall80 = t[i-1] + step * (a - high) / (a - b)
    end
    if (a > low) & (b <= low) & (fall80 > 0)
      let edge = t[i-1] + step * (a - low) / (a - b) - fall80
      let q_fall_sum = q_fall_sum + edge
      let q_falls = q_falls + 1
      let q_fall_max = max(q_fall_max, edge)
    end
    let a = vckq[i-1]
    let b = vckq[i]
    if (b - half) * (a - half) < 0
      let tckq[nckq] = t[i-1] + step * (half - a) / (b - a)
      let nckq = nckq + 1
    end
  end
  let i = i + 1
end

* qb and ckqb crossings, from half a UI before the window to half a UI after it
* so that every q and ckq edge in the window finds its partner.
let i = floor((window_start - 31.25p) / step)
while t[i] < window_stop + 31.25p
  let a = vqb[i-1]
  let b = vqb[i]
  if (b - half) * (a - half) < 0
    let tqb[nqb] = t[i-1] + step * (half - a) / (b - a)
    let nqb = nqb + 1
  end
  let a = vckqb[i-1]
  let b = vckqb[i]
  if (b - half) * (a - half) < 0
    let tckqb[nckqb] = t[i-1] + step * (half - a) / (b - a)
    let nckqb = nckqb + 1
  end
  let i = i + 1
end
let q_rise_mean = q_rise_sum / q_rises
let q_fall_mean = q_fall_sum / q_falls
print q_rises q_rise_mean q_rise_max q_falls q_fall_mean q_fall_max

* sampling point of each level, from an input crossing to the next falling clock
let a_sample_ps = 1e12 * a_sample_sum / a_samples
let b_sample_ps = 1e12 * b_sample_sum / b_samples
let c_sample_ps = 1e12 * c_sample_sum / c_samples
print a_samples a_sample_ps b_samples b_sample_ps c_samples c_sample_ps

* q against the nearest qb edge and the nearest ckq edge
* Edges are paired by distance, because the window may open between the two
* crossings of one pair.
let q_edges = nq
let qb_edges = nqb
let q_qb_skew_max = 0
let q_qb_skew_sum = 0
let q_ckq_min = 1
let q_ckq_max = -1
let q_ckq_sum = 0
let j = 0
let jb = 0
let k = 0
while k < nq
  while (jb < nqb - 1) & (abs(tqb[jb+1] - tq[k]) < abs(tqb[jb] - tq[k]))
    let jb = jb + 1
  end
  let skew = tq[k] - tqb[jb]
  let q_qb_skew_sum = q_qb_skew_sum + skew
  let q_qb_skew_max = max(q_qb_skew_max, abs(skew))
  while (j < nckq - 1) & (abs(tckq[j+1] - tq[k]) < abs(tckq[j] - tq[k]))
    let j = j + 1
  end
  let offset = tq[k] - tckq[j]
  let q_ckq_sum = q_ckq_sum + offset
  let q_ckq_min = min(q_ckq_min, offset)
  let q_ckq_max = max(q_ckq_max, offset)
  let k = k + 1
end
let q_qb_skew_mean = q_qb_skew_sum / nq
let q_ckq_mean = q_ckq_sum / nq
print q_edges qb_edges q_qb_skew_mean q_qb_skew_max q_ckq_mean q_ckq_min q_ckq_max

* ckq against the nearest ckqb edge
let ckq_edges = nckq
let ckqb_edges = nckqb
let ckq_ckqb_skew_max = 0
let ckq_ckqb_skew_sum = 0
let jb = 0
let k = 0
while k < nckq
  while (jb < nckqb - 1) & (abs(tckqb[jb+1] - tckq[k]) < abs(tckqb[jb] - tckq[k]))
    let jb = jb + 1
  end
  let skew = tckq[k] - tckqb[jb]
  let ckq_ckqb_skew_sum = ckq_ckqb_skew_sum + skew
  let ckq_ckqb_skew_max = max(ckq_ckqb_skew_max, abs(skew))
  let k = k + 1
end
let ckq_ckqb_skew_mean = ckq_ckqb_skew_sum / nckq
print ckq_edges ckqb_edges ckq_ckqb_skew_mean ckq_ckqb_skew_max

* serialiser supply current, running and parked
meas tran idd_run avg vdd_tree#branch from=2462.5p to=6462.5p
meas tran idd_park avg vdd_tree#branch from=1970p to=2370p
let idd_run_ma = -1000 * idd_run
let idd_park_ua = -1e6 * idd_park
print idd_run_ma idd_park_ua

* outputs static while gated
meas tran q_park_max max v(q) from=8137.5p to=8870p
meas tran q_park_min min v(q) from=8137.5p to=8870p
meas tran qb_park_max max v(qb) from=8137.5p to=8870p
meas tran qb_park_min min v(qb) from=8137.5p to=8870p
meas tran ckq_park_min min v(ckq) from=8137.5p to=8870p
meas tran ckqb_park_max max v(ckqb) from=8137.5p to=8870p
let q_park_pp = q_park_max - q_park_min
let qb_park_pp = qb_park_max - qb_park_min
print q_park_pp qb_park_pp ckq_park_min ckqb_park_max
.endc
