# gated-burst-lane

gated-burst-lane is a 16 Gb/s NRZ die-to-die data lane on the ASAP7 predictive kit at 0.7 V. A
half-rate 8 GHz clock is forwarded beside the data over organic package striplines, so the receiver
needs no clock recovery. Between bursts the lane sleeps with its driver bias held on a capacitor,
and it wakes in nanoseconds. The first bits after a wake, while bias, common mode and supply are
still moving, are what the lane is judged on. It is a pre-layout design: every figure below is from
schematic netlists with estimated wire loads.

```
die A                                                                          die B
lane_tx                                                                        lane_rx
16:8 logic -> 8:1 latch-mux tree -> predriver -> CML driver =pads= stripline =pads= term -> preamp -> 2 StrongARM -> 1:8 deser
bench 2/4/8 GHz -> clock gates --^  (q, qb)       cm_loop (hold, restore)                    trim DACs ^        ^ /2 /4
                   replica 2:1 --.                                                                   deskew line -> clk_buf (splitter, duty trim)
clock_tx                         v                                             clock_rx               ^ ck16 to sixteen lanes
                   predriver -> CML driver, park pair =pads= stripline =pads= term -> preamp -> cml2cmos -> clk_dist
```

The group's forwarded clock is a lane of its own on each die (`clock_tx`, `clock_rx`), enabled by
the logic's `clock_tx_en` and `clock_rx_en`, so a data lane that is off, disabled or in FAULT
never stops it, and CAL runs it with the data drivers off. The receive clock path runs straight on
the receive die supply: `clock_rx` on the group's clock pin and each lane's deskew line and clk_buf
on the lane's own clock pin. Each transmit level makes the complement of its one enable itself
(`enable_buf`, en_b one inverter ahead of en), so the lane bench drives only what the logic drives.

## Results

Four benches make the figures, and `signoff run signoff/lane.toml` runs each of them at the three
locked corners (the logic bench once). The lane bench (`benches/lane.py --channel long` or
`--channel short`, one transistor run a corner) is transistor-level throughout, on schematic
netlists with 0.15 fF of wire on every local net and route estimates on the level nets. It
includes the four levels: `lane_tx` and `clock_tx` on the transmit die, `clock_rx` and `lane_rx`
on the receive die. Every transistor is a wrapper from `analog/devices.sp` that gives its source
and drain junction geometry from its fins and fingers, so every drain and source carries the
kit's junction capacitance. The blocks bench (`benches/blocks.py`) runs pulse and wake decks of
the blocks and fits the bit-by-bit model in `model/`. The slicer bench (`benches/slicer.py`)
measures the slicers' offsets on transistors over eight fixed mismatch seeds, and the logic bench
(`benches/logic.py`) runs the lane logic in `rtl/` under Icarus. The trim, deskew, dcc and duty
codes of the lane, and the trim words of the slicer bench's seeds, are found by the logic's
calibration and deskew engines (`benches/codes.py`). They run under Icarus on a plant whose
figures are measured at the bench's corner (`benches/plant_figures.py`): the slicer's threshold
and trim range from ramps on transistors, and the clock path's sampling instant against code, its
even-to-odd spacing and its dcc and duty-trim steps from clock-path runs. Those runs drive the
clock preamp through 50 ohm, the pads and the termination at the forwarded clock's amplitude from
the model, with the path on the die supply and the slicers, deserialiser and wire of the levels
on its clocks, and they take the delay from the pads' crossing. The wanted sampling instant is
the tallest phase of the model's eye at 1e-12 after the clock's crossing at the pads, and the
plant's eye half-width is the distance from there to the nearer closing phase.

The lane carried PRBS7 over the 7 dB channel with no error at every corner, through a first burst
from REFRESH, a 1 us parked idle and a wake, and over the 2 dB channel at tt, with the codes that
the logic found. The logic's own checker, fed the deserialiser's words, counted no flag across the
wake. The model's agreement misses its 20% limit at ss (20.3%, `lane:spec:agreement` in
`signoff/pending`). The 16 UI wake stretch goal is not met.

| Row of the specification | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors, 7 dB channel | 0 | 0 in 302 bits | 0 in 304 bits | 0 in 302 bits | transistors |
| PRBS7 flags of the logic's checker across the wake | 0 | 0 | 0 | 0 | transistors and logic |
| Sent bits no slicer decides at each release (reported) | | 2 | 3 | 2 | transistors |
| First PRBS bit after 1 us idle, trailer bits aside (reported) | | 28.5 UI | 28.9 UI | 28.3 UI | transistors |
| PRBS7 errors, 2 dB channel (tt) | 0 | 0 in 261 bits | | | transistors |
| First correct bit after 1 us idle | 32 UI | 16.5 UI | 17.9 UI | 16.3 UI | transistors |
| Idle current against active, refresh included | 3% | 1.53% | 1.56% | 1.54% | transistors |
| Supply droop, sixteen lanes waking | 35 mV | 11.0 mV | 8.9 mV | 13.6 mV | transistors |
| Energy, clock path included (tt) | 1.4 pJ/bit | 0.664 pJ/bit | | | transistors |
| Model against transistors on eye height, 7 dB | 20% | 4.4% | 20.3%, not met | 1.3% | model and transistors |
| Model against transistors on eye height, 2 dB (tt) | 20% | 1.5% | | | model and transistors |
| Eye height at 1e-12, 7 dB channel (estimate) | 40 mV | 304 mV | 215 mV | 349 mV | model |
| Eye height at 1e-12, 2 dB channel (estimate) | 40 mV | 563 mV | 431 mV | 612 mV | model |
| Slicer residual offset after trim, worst of 16 slicers | 8 mV | 2.04 mV | 1.93 mV | 3.51 mV | transistors |
| Slicer offset before trim, worst of 16 slicers (reported) | | 83.8 mV | 77.4 mV | 88.3 mV | transistors |
| Failed checks in the logic bench | 0 | 0 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |
| Wake within 16 UI (stretch) | 16 UI | 16.5 UI, not met | 17.9 UI, not met | 16.3 UI, not met | transistors |

Every figure in the table comes from the clean-clone `.ci/run` of commit d0b93a7 (`signoff run
signoff/lane.toml`: the lane bench at tt, ss and ff, `lane_short` at tt, and the blocks, slicer and
logic benches), and `signoff sim signoff/lane.toml lane --corner CORNER` and `lane_short --corner
tt` gave the same lane figures. Each lane run simulates 1431 BSIM-CMG devices, each transmit
level making its own en and en_b (`enable_buf`). Its serialiser bytes, enables and gate request
follow `lane_group` itself in PRBS7 mode (`tb/lane_timeline.sv` under Icarus): REFRESH for the
settle, a first burst of 10 words and the 4 trailer words (224 UI through the gates), the 1 us
parked idle and the wake, and after the run the deserialiser's bytes go back into the logic's
receive path on the same time line, where the error counter gives the flags. Both bursts are
judged from 32 UI after their enables, 199 and 103 bits at tt and ff and 200 and 104 at ss, and
both give the eye and the model agreement. The wake's 103 or 104 bits reach 47 or 48 of the 127
PRBS7 patterns at each slicer (all 127 on the 2 dB channel), and the word boundary found in the
first burst is the one found after the wake at every corner. The 2 dB lane runs without a first
burst. Driving the lane's channel at each
burst's tail gate voltage, the driver deck's tail current and swing match the lane's within
0.91, 1.52 and 0.92% at tt, ss and ff. The idle figure adds the transmit supplies' refresh current (9.9 mA at ss) at
the refresh duty of the register defaults (a 2 us refresh every 1 ms hold, 0.20%). It rose from
about 1% to 1.5% at tt when the clock lane became levels of its own, because each of
the four levels keeps its own reference and the bench charges the clock lane's to the one lane.

The codes the logic set were trim words 64 and 64 (code -0) at every corner, deskew code 9, 11
and 32 with duty trim 16, 16 and 15 and dcc 6, 7 and 7 at tt, ss and ff, and deskew code 14 with
duty trim 16 and dcc 7 on the 2 dB channel. The lane prints each slicer's settled sampling instant, its
clock edge plus the aperture that the strongarm deck measures at the corner (the slicer samples
4.3, 5.8 and 3.2 ps after its clock edge at tt, ss and ff), against the best phase of its own
eye. The worse slicer sits +4.2, -3.4 and +3.8 ps from it at tt, ss and ff on the 7 dB channel
and -5.9 ps on the 2 dB one, against the 3 ps target (`lane_settled_phase` in `signoff/pending`,
`doc/attempts/lane_settled_phase.rst`). Until the aperture was measured, both the plant and this
figure took the slicer to sample 5 ps ahead of its edge, so the earlier +2.66, -2.81 and -2.03 ps
were read about 9 ps off. The best phases of the even and odd slicers lie 7.8, 4.7 and 0.0 ps
apart at tt, ss and ff after the wake, because the forwarded clock's own duty error is not in the
plant. Every lane decided its bits
without an error.

The model's first good bit now counts from the transmit enable, as the lane does: the 8 UI to the
clock release, the serialiser's latency measured on a short cut of its block deck (533, 547 and
525 ps at tt, ss and ff, `benches/tx_latency.py`), the channel's cursor and the slicer's aperture.
It reads 20.5, 20.8 and 20.3 UI on the 7 dB channel (18.5 UI on the 2 dB one at tt), 4.0, 2.9
and 4.0 UI later than the lane, which misses the 2 UI target (`model_first_bit` in
`signoff/pending`). After a release the serialiser first sends the six bits it held through the
park, the end of the trailer word that straddles the park, and the lane's count starts on the first
of them that a slicer decides (design note "Held bits sent first after a release"). The first
PRBS bit after those trailer bits comes 28.5, 28.9 and 28.3 UI after enable (26.4 UI on the 2 dB
channel). The receive clock path's lag leaves 2, 3 and 2 sent bits at each release that no slicer
decides (2 on the 2 dB channel), all of them trailer bits.

The model's agreement compares the noiseless model eye at its own best phase with the transistor
eye at each slicer's best phase, found on the saved slicer-input waveform of the same bits, so
nothing of the transistor run is fitted into the model. It is 4.4,
20.3 and 1.3% at tt, ss and ff and 1.5% on the 2 dB channel. At ss the transmit pads' crossings
lie about 57.7 ps apart on one side of the 125 ps clock and 67.3 ps on the other, so the odd
slicer's bits are short and its samples read 3 to 6% below the model's on average and up to 18% on a
lone one after a run of zeros; the model's UIs are all equal. The first burst carries the worst
of those patterns, and the wake's bits alone give 4.8% (`doc/attempts/lane_agreement.rst`, `lane:spec:agreement` in
`signoff/pending`). Read where the trained codes
sample (the plant's target in the model's eye plus the plant's sampling error at the codes)
against the lane's own decisions, the model differs by 4.3, 23.6 and
1.1% and by 0.8% on the 2 dB channel (`codes_eye_error_pct`). The statistical eyes are estimates
at 1e-12 that assume 1.5 mV rms noise, 1 ps rms random jitter and random data on both neighbour
lines (the blocks bench of the same CI run).

The lane also prints how the first 32 UI after a wake are sampled against the settled bits, each
sampling instant against the forwarded clock edge at the receive pads that made it. The clock
path's own part (`sampling_shift_ui`, target 0.1 UI) is +0.018,
+0.042 and +0.016 UI at tt, ss and ff and
+0.003 UI on the 2 dB channel, with the receive clock path straight on
the die supply, which dips 1.1, 0.8 and 1.5 mV
at the wake. The forwarded edges themselves (`pad_clock_shift_ui`, target 0.05 UI) come
+0.036, +0.045 and +0.032 UI from
the settled pad clock on the 7 dB channel and -0.032 UI on the 2 dB one.
The clock pads park at 0.585 of their running swing, held there by a quarter-size park pair that
steers against the clock driver until the first clock cycle, where a park at full swing left the
first edges 0.14 to 0.22 UI late on the 7 dB channel (`doc/attempts/lane_sampling_shift.rst`).
The clock path's settled delay from the pads to the even slicer's clock edge at the trained codes
is 161, 221 and 160 ps at tt, ss and ff.

A burst request in the last cycle of a 2 us refresh, after 0.5 us parked, wakes the lane from
clock pads that the refresh has held parked for 2 us (`make lane-refresh-wake CORNER=tt`, on the
netlists and logic of this commit). At tt it decided 302 bits without an error and with no flag
of the logic's checker, with its first correct bit at 16.5 UI, as after a plain 1 us idle,
`pad_clock_shift_ui` at -0.036 UI and `sampling_shift_ui` at +0.020 UI, both within their
targets. The supply hardly moves at this wake
(1.1 mV), because the drivers are already on. The run's idle figure is not an idle figure, because
its idle window holds the refresh.

The lane's figures moved little when the clock lane became levels of its own and the clock
supply filter went. In the clean-clone CI of commit 4f264e3 against that of commit 9ce85ff (two
runs a corner, the filter and the earlier plant), the first bit at tt went from 19.7 to 16.6 UI, inside the
spread of 16.6 to 19.7 UI between the two runs of one bench with the split levels, the droop from
11.1 to 10.9 mV and the energy from 0.663 to 0.665 pJ/bit, while the idle
figure rose by the two references and the agreement at tt went from 4.8 to
5.7%. The judged bits are fewer (about 263 against 290), because one run of
254 bits with a 16 UI tail replaced two runs with 24 UI tails.

The slicer bench measures both slicers of each of its eight seeds, preamp and trim DAC included,
at trim words 0, 32, 64, 96 and 127, both slicers on one deck at every stage with each slicer
reading its own ramp (`doc/design_notes.rst`). The logic runs once on a plant that interpolates
each slicer's own table, and the figure is the residual measured on transistors at the codes it
set, the worst of the sixteen slicers. From the sixteen untrimmed offsets the bench also draws
100 000 groups of sixteen lanes to estimate how often calibration ends in FAULT, at the sample
sigma and at its 95% upper bound (`benches/slicer.py --corner CORNER`, `model/cal_faults.py`).

The block figures come from the block decks, run as
`python3 benches/run_block.py benches/blocks/DECK.sp --corner CORNER`.

| Block figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| Serialiser bit errors at q and qb, 80 bits each | 0 | 0 | 0 | `tx_serializer` |
| q and qb apart at the operating point | 700 mV | 665 mV | 735 mV | `tx_serializer` |
| Largest q/qb crossing skew | 1.73 ps | 1.82 ps | 1.62 ps | `tx_serializer` |
| Driver tail current, tail gate at 0.412 V | 6.00 mA | 4.70 mA | 7.83 mA | `cml_driver` |
| Driver header drop | 24.5 mV | 30.0 mV | 23.1 mV | `cml_driver` |
| Driver differential swing, peak to peak | 298 mV | 270 mV | 329 mV | `cml_driver` |
| Tail current dip during transitions (limit 10%) | 2.72% | 2.38% | 2.56% | `cml_driver_dip` |
| Forwarded clock behind the data at the transmit pads, rising / falling crossings | +2.31 / +1.00 ps | +2.46 / -1.05 ps | +2.14 / +1.69 ps | `tx_skew` |
| Clock pads parked, share of the running swing (target 0.5 to 0.7) | 0.585 | 0.587 | 0.582 | `clk_park` |
| Park pair gate crossings after the main pair's, rising edges | 1.00 ps | 1.95 ps | 0.33 ps | `clk_park` |
| Loop tail gate at the operating point | 0.414 V | 0.418 V | 0.410 V | `cm_loop` |
| Loop settling from a grounded tail gate, to 2 mV | 0.27 us | 0.43 us | 0.17 us | `cm_loop` |
| Tail gate error 1 ns after the fourth wake (target 2 mV) | -0.40 mV | -0.84 mV | -0.29 mV | `cm_loop_hold` |
| Held tail gate drift over the 1 ms default hold, worst of eight seeds, ff at 0.735 V and 105 C (limit 1 mV) | | | -0.61 mV | `make guard-hold` |
| Preamp DC gain | 3.18 | 2.48 | 3.56 | `preamp` |
| Preamp current | 0.547 mA | 0.411 mA | 0.731 mA | `preamp` |
| Preamp bandwidth (at least 12 GHz) | 70.4 GHz | 59.8 GHz | 86.1 GHz | `preamp` |
| cml2cmos delay, code 8 | 29.9 ps | 37.2 ps | 25.2 ps | `cml2cmos` |
| cml2cmos park after enable (first forwarded edge 500 ps) | 281 ps | 373 ps | 239 ps | `cml2cmos` |
| cml2cmos park end before the first forwarded edge (at least 50 ps) | 234 ps | 137 ps | 278 ps | `cml2cmos` |
| Edges before the first forwarded edge, +-45 mV offset | 0 | 0 | 0 | `cml2cmos` |
| Input offset covered by the duty trim, 146 mV clock (at least 45 mV) | +59.5 / -59.6 mV | +58.4 / -63.5 mV | +60.6 / -58.6 mV | `cml2cmos` |
| Clock path delay D, deskew code 0 (plan 150 ps at tt, 230 at ss) | 146 ps | 195 ps | 117 ps | `clk_path` |
| Clock path delay D, deskew code 63 | 247 ps | 321 ps | 205 ps | `clk_path` |
| Duty trim span of clk_buf, codes 0 to 31 (plan +-25 ps at ss) | -17.6 / +16.8 ps | -26.8 / +25.6 ps | -10.9 / +10.4 ps | `clk_buf` |
| Sampling shift from the path's own start, first 16 edges, code 63 (target 6 ps) | 0.26 ps | 0.35 ps | 0.20 ps | `clk_path` |
| Die supply move from the path's own start, sixteen lines and splitters, code 63 | 1.81 mV | 1.53 mV | 2.20 mV | `clk_path` |
| Sampling shift under the 35 mV ringing die dip, code 63 (reported stress) | 7.3 ps | 9.8 ps | 4.9 ps | `clk_path` |
| Sampling shift with the die supply 35 mV low, code 63, worse clock | 10.6 ps | 16.1 ps | 6.6 ps | `clk_path` |
| CAL, data driver off: ck_e and ck_o edges in 2 ns, period | 16 and 16, 125.0 ps | | | `clock_cal` |
| CAL, data driver off: data pads apart | 0.015 mV | | | `clock_cal` |
| Data lane's rx_en low, clock_rx_en high: ck16 edges in 2 ns, period | 16, 125.0 ps | | | `clock_cal` |
| Deskew line range, codes 0 to 63, fed through cml2cmos and clk_dist | 100 ps | 125 ps | 87 ps | `deskew_line` |
| Largest and smallest deskew step (plan 0 to 4 ps at ss) | 2.31 / 0.43 ps | 3.41 / 0.74 ps | 1.93 / 0.29 ps | `deskew_line` |
| Output duty, 45% and 55% input, codes 0, 31, 32, 63 (every edge passes) | 44.8 to 56.3% | 43.1 to 61.8% | 44.6 to 55.4% | `deskew_line` |
| Slicer resolve time, 0.25 mV at the pads (0.8 mV overdrive at tt and ff, 0.6 mV at ss) | 44.9 ps | 61.0 ps | 35.6 ps | `strongarm` |
| Slicer aperture, instant after the clock's rising crossing, 80 mV 8 GHz input at the pads | 4.3 ps | 5.8 ps | 3.2 ps | `strongarm` |
| Trim range at the slicer input (at least 104 mV, 4 sigma, at ss) | +-136 mV | +-122 mV | +-154 mV | `trim_dac` |
| Largest trim step (limit 4 mV at ff) | 2.48 mV | 2.22 mV | 2.84 mV | `trim_dac` |
| Flip-flop clock to q | 29.2 ps | 40.5 ps | 22.6 ps | `dff_static` |
| Light flip-flop clock to q | 19.4 ps | 27.2 ps | 14.9 ps | `dff_tspc` |
| Light flip-flop, largest move of q through a 1 us park with the clock high (limit 35 mV) | 0.009 mV | 0.035 mV | 0.006 mV | `dff_tspc_park` |
| Deserialiser bit errors, 168 bits | 0 | 0 | 0 | `rx_deser` |
| Deserialiser shift clock to q | 21.2 ps | 28.9 ps | 16.7 ps | `rx_deser` |
| Largest duty-trim step of clk_buf (target 2 ps) | 1.27 ps | 1.84 ps | 0.80 ps | `clk_buf` |

Every block deck was run again at tt, ss and ff on the netlists of commit 7819235 by the 1x runs of
the doubled-wire sweep below, and the table gives those figures, except the `dff_tspc`,
`dff_tspc_park` and `rx_deser` rows, which were run again at each corner after the light flip-flop
got its y keeper (at 105 C with ff devices the park moves q 0.04 mV, `--case ff_hot`). Every block figure above was run with junction capacitance on every device, at each corner with
`python3 benches/run_block.py benches/blocks/DECK.sp --corner CORNER`, the `tx_skew` row with
`python3 benches/tx_skew.py --corner CORNER` (`make tx-skew`, the `tx_clock_skew` deck read by
its bench, on the netlists of commit 2b48bec), and the `clock_cal` rows
at tt with `python3 benches/clock_cal.py --corner tt` (the four levels with the pads alone, 4 ns a
case, the last 2 ns judged). The `clk_path` rows come from the netlists of commit 039064c, with
the path and sixteen lanes' deskew lines and splitters on the receive die supply through the
package model. The other receive clock path rows (`cml2cmos`, `deskew_line`, `clk_buf`) and the
`clk_park` rows come from the netlists of commit 4d1f78b, the others from those of commit 5d02c29,
whose cells they share (the
predriver's new size parameter leaves its default fins as they were, and the `cml_driver` deck
prints the same figures). Junctions slowed every CMOS stage by about a quarter and left the
driver, loop and preamp's DC figures as they were. The `tx_serializer` deck runs at the lane's
charge tolerance, because it stopped at the clock release with the default one. The clock path
was reworked for junctions (`doc/design_notes.rst`), so every clock-path deck runs at ss again and
D at code 0 meets the plan's 150 ps at tt. The `clk_path` deck starts the path from parked, with
the fifteen other lanes' lines and splitters as a source scaled from the simulated lane's, so the
die moves by under 2.2 mV and the sampling edges by under a third of a picosecond. The 35 mV
ringing dip is a reported stress, because the receive die dips only about 1 mV at a wake in the
lane, and the last shift holds the die 35 mV low for the whole run (the settled delay change of
the worse clock). The `cm_loop`
and `cm_loop_hold` rows come from the loop with its reservoir joined at the wake, a 35 fF
pull-up and sram-threshold switches facing the guard, on the netlists of commit e36bbf0
(`doc/design_notes.rst`); the hold row runs the eight guard-buffer seeds at ff devices, 0.735 V,
105 C and 0.85 passives over the whole default hold (`doc/mismatch_seeds.rst`).

Every block's shortest deck also ran once at four crossings of the specification's ranges: ss
devices at 0.665 V and 0 C, ff devices at 0.665 V and 105 C, and each device corner with the
passives moved the other way (`make crossed-corners`, table in `doc/crossed_corners.rst`). The
clk_buf duty trim misses there, spanning about 20 ps against 25 ps with passives at 0.85, and
stands in `signoff/pending`. cml2cmos lost its clock at duty trim code 0 with ss devices and
passives at 0.85; its reworked park timer and trim units keep the clock at every code at the four
crossings and with doubled wire (runs in the design note "cml2cmos park and duty trim at doubled
wire"), and the table's cml2cmos rows still show the earlier block (`crossed_cml2cmos_table`). The loop's fourth-wake error missed at 0.85 passives with a 21 fF pull-up and
meets with 35 fF, and with the sram-threshold hold switches (rerun at the four crossings on commit
57acfd1: -0.85, -0.71, -1.81 and +0.85 mV; the table keeps the earlier runs). The table's `clk_path` rows come from the path behind the earlier supply filter,
and the deck has not been run again at the crossings with the path on the die supply
(`crossed_clk_path_supply` in `signoff/pending`).

With every local wire doubled (0.30 fF) and every route estimate twice its value, the doubled-wire
report (`make wire-doubling`, `doc/wire_doubling.rst` and `doc/plots/wire_doubling_margin.png`,
generated by `benches/wire_doubling.py`) runs every block deck at 1x and 2x and the lane, slicer and
blocks benches at 2x, at tt, ss and ff, beside the 1x figures of the clean-clone CI of commit
0b195ae. The run on commit 7819235 (2026-12-23) found the blocks sound except the clk_buf duty
trim at ss, which spans -22.9 and +21.7 ps against 25 ps with a 2.18 ps step against 2 ps. The
cml2cmos park ends 102 ps before the first forwarded edge at ss, the serialiser has no error
once its ck8 gate takes the release in time, the StrongARM resolves in 72.8 ps at ss (61.0 ps at
1x) and the slicer residual stays within 4.2 mV. The model eyes move by under 21 mV. The lane
itself fails at 2x except at ff: it errs at tt and ss on the 7 dB channel and at tt on the 2 dB
one, because the codes the plant sets at 2x put the sampling instant off the lane's eye (16.1 ps
from its best phase at ff, where it still decides every bit). The worst margin at 2x is that
settled instant at ff, -437% of its 3 ps target, and 40 rows miss or fail at 2x, each listed in
the report (`wire_doubling_lane`, `wire_doubling_clk_buf_ss` in `signoff/pending`). CI runs at
1x.

Three circuit faults are planted in copies of the project by the sign-off's faults check. With the
preamp's load resistors typed at 70 ohm (`tests/faults/preamp_load_decade_low.patch`) the
preamp's gain falls to 0.36, 0.28 and 0.41 and the 7 dB eye of the blocks bench to 21.0, 9.0 and
29.8 mV at tt, ss and ff, against 304, 215 and 349 mV on the committed netlists and the 40 mV
limit (`python3 benches/blocks.py --corner CORNER` on a patched copy). The gain of so weak a
preamp never falls 3 dB within the AC sweep, because the input pair's gate-drain capacitance
carries the pads to the outputs at high frequency. The preamp deck then prints the sweep's end as
`bw_above`, and the bench gives it as `preamp_bw_above_ghz` in place of `preamp_bw_ghz`. With the
predriver's last stages sized the wrong way round (`tests/faults/predriver_skew_reversed.patch`)
the driver's tail current dip at ss rises from 2.38% to 96.8% against its 10% limit. The dip deck
alone judges this fault, with
`python3 benches/run_block.py benches/blocks/cml_driver_dip.sp --corner ss --judge`, which holds
the deck's figures to the limits of the block table in `benches/block_figures.py`, prints a verdict
for each row and exits non-zero on a miss or a missing figure.
With the light flip-flop's y keeper taken out (`tests/faults/tspc_y_keeper_removed.patch`) q
moves 665 mV through the 1 us park at ss against the 35 mV limit
(`python3 benches/run_block.py benches/blocks/dff_tspc_park.sp --corner ss --judge`).

The duty cycle of the receive clock and the spacing of the even and odd clocks were run over the
slicer bench's eight mismatch seeds, before and after the dcc and duty trims, and the guard
buffer of the transmit loop over the same seeds (`make duty-seeds`, `make guard-seeds`, tables in
`doc/mismatch_seeds.rst`). At tt, with the path straight on the supply, the trims bring the duty
sigma from 3.88 to 0.67 ps and the spacing sigma from 4.54 to 0.40 ps, every seed within 2 ps. With the reservoir joined at the wake
no seed moves the tail gate more than 2 mV 1 ns after a wake.

The channel figures come from `python channel/stripline.py --report`. The 7 dB channel is
27.9 mm long with 178.5 ps of flight and 7.00 dB of loss at 8 GHz in the scikit-rf model (7.06 dB
in the 45-section ladder). The 2 dB channel is 7.96 mm with 50.9 ps of flight.

CI on a clean clone starts every bench at once, and the simulator slots keep at most four
simulators running on 8 cores, the lanes' plants and the short benches first. The lane runs solve
on KLU from the operating point that Sparse 1.3 finds for their guesses. The clean-clone CI of
commit d0b93a7 with an empty HOME, alone on the machine, ended `SIGNOFF OPEN` with the flow rows
and the model's agreement at ss open and the four faults caught, in 4 230 s of sign-off, and
printed 281.6 CPU minutes, over the 190 allowed with the circuit faults (`lane_cost` in
`signoff/pending`). The lanes used 54.2, 42.8 and 62.4 CPU minutes at tt, ss and ff and 45.0 on
the 2 dB channel (5.6, 4.1 and 6.6 CPU s a simulated UI, and 6.2 on the 2 dB channel), the slicer
bench 37.5, the blocks bench 8.5, the logic bench and its fault rerun 16.6, and the preamp fault's
blocks reruns 8.6. The lane runs on the logic's time line, whose first burst runs 224 UI through
the gates against 72 before, cost 22 to 33% more than in the clean-clone CI of commit 0b195ae
(44.3, 32.3, 50.3 and 34.5 CPU minutes), which shared the machine with other jobs. On two cores
281.6 CPU minutes take at least 141 minutes, past CI's 120-minute stop. The clean-clone CI of
commit 254bc2e (the same benches with more tests) ended `SIGNOFF OPEN` the same way, with the
lock check passing, in 3 872 s of sign-off and 262.2 CPU minutes. The cost
bench by bench, with the earlier runs, is in `doc/attempts/lane_cost.rst`.

## Logic

The lane logic in `rtl/` is synthesisable SystemVerilog for sixteen lanes at a 1 GHz core clock:
16:8 and 8:16 gearboxes with bit slip, PRBS7/15/31 generators and self-synchronising checkers
with saturating error counters, an asynchronous FIFO from each forwarded word clock, one group
mode sequencer (OFF, SETTLE, CAL, TRAIN, IDLE, ACTIVE, REFRESH), and one offset-calibration
engine and one deskew engine shared by the lanes with a fixed budget per lane. `doc/logic.rst`
gives the design, the mode table, every register field and the bench cases. Yosys (`read_slang`,
`synth -top lane_group`) maps the sixteen-lane group to 32 887 generic cells, 8 838 of them
flip-flops.

The receive clock path delays every sampling edge 2.5 to 5.3 UI more than the data, so at each
park a few bits right after the park boundary are never decided, and as many decisions read the
parked line. The logic frames every park so that those bits are never data. Each park from open
gates follows a trailer of four words (a MARK, `f0f0`, and three idle words), the transmit
gearbox sends the stream one byte behind the word grid so that the last trailer word straddles
the park, and a receive framer in each lane drops the four trailer words at the gap that the park
leaves in the receive stream. Every PRBS and payload word sent in ACTIVE then reaches
`rx_payload` once and in order for a receive lag of 0 to 8 bits, and the first data bit of a
burst leaves 8 bits after the bits that the serialiser held through the park. A burst's end keeps
the gates open 4 cycles for the trailer and then closed for at least 4, and a request that comes
back meanwhile reopens them without going through IDLE. `doc/logic.rst` derives the rule.

The register port is synchronous to the core clock. Lane `n` has its four registers at
`0x40 + 4n` onwards.

| Address | Register | Access | Contents |
|---|---|---|---|
| 0x00 | CONTROL | RW | run, burst request, PRBS order, calibrate, train, PRBS payload, count flags |
| 0x01 | LANE_ENABLE | RW | one bit a lane |
| 0x02 | STATUS | RO | mode, data valid, engines busy, dcc and its freeze, lane held by the engine, FIFO overflow |
| 0x03 | COMMAND | WO | clear the error counters |
| 0x04 | SETTLE_LIMIT | RW | cycles in SETTLE (2000) |
| 0x05 | CAL_BUDGET | RW | calibration cycles a lane (3000) |
| 0x06 | TRAIN_BUDGET | RW | training cycles a lane (3000) |
| 0x07 | HOLD_LIMIT | RW | open-loop cycles before REFRESH (1000000, 1 ms) |
| 0x08 | REFRESH_LIMIT | RW | closed-loop cycles that count as settled (2000) |
| 0x09 | WAKE_LIMIT | RW | cycles from ACTIVE to data valid (2) |
| 0x0a | HOLD_COUNT | RO | hold timer |
| 0x40 + 4n | LANE_STATUS | RO | lane state, fault cause, slip, checker lock |
| 0x41 + 4n | LANE_TRIM | RO | even and odd slicer trim codes |
| 0x42 + 4n | LANE_SKEW | RO | deskew code and duty trim |
| 0x43 + 4n | LANE_ERRORS | RO | checker flags, saturating |

The group's clock receiver has its own enable, `clock_rx_en`, on in SETTLE, CAL, TRAIN and ACTIVE
whatever the lanes' enables and faults, and it leaves the logic on the same edge as the lanes'
`rx_en`.

The logic bench closes the calibration and training loops around a lane plant in `tb/plant.py`
whose figures are typed from the block decks at tt. The plant's slicers get no clock and give no
decisions while `clock_rx_en` is low. The same plant built from measured figures
(`LanePlant.from_figures`) gives the codes of the lane and slicer benches. The plant also models
each park: the receive lag, the bits the serialiser holds, the deserialiser's byte phase and, on
about half its lanes, the loss of the deserialiser's bits through a park, which the light
flip-flop's keepers prevent but the framer's rule does not need. Its eleven cocotb cases cover normal
calibration and training of sixteen lanes, a lane beyond the trim range, a lane that never
settles, a lane disabled during CAL and during TRAIN, a burst request at the first, middle and
last cycle of REFRESH, short bursts against the hold timer, the shared dcc trained once for the
group, a burst past the mode counter's saturation, a restart and a PRBS order change with the
checkers armed, run cleared during TRAIN, and PRBS7 and payload bursts of 1 to 40 words across
parks of 4 to 505 cycles on lanes that cover receive lags of 0 to 8 bits, with requests that come
back during the trailer or the park. A plain Icarus reset test fails on any unknown
output, bursts from IDLE, reads a FIFO overflow through its synchroniser and holds `clock_rx_en`
to the mode table in every cycle. Every case judges `clock_rx_en` by mode in every cycle, and two
of them take lane 0 out (disabled, or saturated into FAULT) while the clock receiver must stay on.
The eleven cases run side by side. `python3 benches/logic.py` with three simulator slots printed
`failures = 0` and `unknown_outputs = 0` in 8.4 CPU minutes. Four planted mutants in
`tests/cases/logic_mutants/` (a late clock release at the end of REFRESH, a FAULT lane's receiver
left on, the clock receiver taken from lane 0's `rx_en`, a framer that drops three trailer words
in place of four) are caught by the bench (`tests/test_logic_mutants.py`). The logic's fault (`tests/faults/cal_timeout_from_entry.patch`, the calibration
time-out counted from CAL entry) is caught by the same bench when applied to a copy
(`failures = 1`, `benches/logic.py` run by hand on a patched copy). The flow has not been run on
this logic.

## Set-up

The project needs ngspice 45 with its shared library, the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus
Verilog 13, GNU make, Python 3 with venv, and the sign-off command `signoff`. Two commands set up and check it:

```
make venv        # Python environment with numpy, scipy, scikit-rf, matplotlib, pytest and cocotb
make test        # the project's own tests
```

`make lane` runs the transistor lane over the 7 dB channel at `CORNER=tt` (or ss, ff) and prints
its table of figures, and `make lane-short` does the same over the 2 dB channel. `make lane-step`
compares a first burst at the lane's step control with a 0.5 ps clamp. `make lane-refresh-wake` wakes the lane from the last cycle of a
refresh, and `make wire-doubling SIGNOFF_DIR=build/signoff/lane` writes the doubled-wire report
beside a sign-off folder of the same commit (about 9 CPU hours). Each block deck in
`benches/blocks/` runs on its own with `python3 benches/run_block.py benches/blocks/NAME.sp --corner tt`.
`make blocks`, `make slicer` (each at `CORNER`) and `make logic` run the other three benches.
`python3 benches/clock_cal.py --corner tt` runs the clock lane's CAL and host-lane check, and
`python3 benches/passives.py` sums each level's capacitors against the area budget. The
behavioural reference deck (`benches/lane.py --behavioural`) runs to its end, but its judging
stops on its ideal clock, which rises at the receive enable before the forwarded clock arrives.

Every simulator that a bench starts (ngspice, Icarus) first takes one of as many slots as there are
cores, at most four, the longest chains first: the lanes' plants and the short benches, then the
lane runs, then the slicer bench (`benches/slots.py`, `LANE_SIM_SLOTS` to set another count). The slots
are lock files in one folder for the machine, so benches started side by side never run more
simulators at once than there are cores.

`signoff run signoff/lane.toml` is the project's sign-off. It runs the benches at the three
locked corners and holds each figure to the specification's limits. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending` with its reason. CI (`.ci/run`) installs what it uses, runs `make test` and
then the whole sign-off.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a leaf block, and the levels `tx_serializer`, `rx_deser`, `lane_tx`, `lane_rx`, `clock_tx`, `clock_rx` |
| `channel/` | stripline generator and decks, pads, package supply (bench models) |
| `benches/` | block decks, the lane, blocks, slicer and logic benches, their plants and measurements, the clock lane check, the sum of passives, the mismatch sweeps and the behavioural reference deck |
| `model/` | the bit-by-bit model: channel networks, pulses, preamp curve, wake envelope, statistical eye |
| `rtl/` | the lane logic in SystemVerilog |
| `tb/` | the logic bench (cocotb) with its lane plant, and the Icarus reset test |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | short tests of the channel, the model and the benches' measurements, their cases, and the planted faults |
| `doc/` | design review, design notes, logic rules, attempts and plots |
