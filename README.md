# gated-burst-lane

gated-burst-lane is a 16 Gb/s NRZ die-to-die data lane on the ASAP7 predictive kit at 0.7 V. A
half-rate 8 GHz clock is forwarded beside the data over organic package striplines, so the receiver
needs no clock recovery. Between bursts the lane sleeps with its driver bias held on a capacitor,
and it wakes in nanoseconds. The first bits after a wake, while bias, common mode and supply are
still moving, are what the lane is judged on. It is a pre-layout design: every figure below is from
schematic netlists with estimated wire loads.

```
die A                                                                          die B
16:8 logic -> 8:1 latch-mux tree -> predriver -> CML driver =pads= stripline =pads= term -> preamp -> 2 StrongARM -> 1:8 deser
bench 2/4/8 GHz -> clock gates --^  (q, qb)       cm_loop (hold, restore)                    trim DACs ^        ^ /2 /4
                   replica 2:1 -> predriver -> CML driver =pads= stripline =pads= term -> preamp -> cml2cmos -> clk_dist -> deskew line -> clk_buf (splitter, duty trim)
                                                                                                 '-- RC-filtered clock supply --'
```

## Results

Four benches make the figures, and `signoff run signoff/lane.toml` runs each of them at the three
locked corners (the logic bench once). The lane bench (`benches/lane.py --channel long` or `--channel short`, two runs side
by side) is transistor-level throughout, on schematic netlists with 0.15 fF of wire on every local
net and route estimates on the level nets. The blocks bench (`benches/blocks.py`) runs pulse and
wake decks of the blocks and fits the bit-by-bit model in `model/`. The slicer bench
(`benches/slicer.py`) measures the slicer's offset on transistors over eight fixed mismatch seeds,
and the logic bench (`benches/logic.py`) runs the lane logic in `rtl/` under Icarus. The trim,
deskew, dcc and duty codes of the lane, and the trim words of the slicer bench's seeds, are found
by the logic's calibration and deskew engines (`benches/codes.py`). They run under Icarus on a
plant whose figures are measured at the bench's corner: the slicer's threshold and trim range from
the slicer bench's ramps on transistors, the clock path's sampling instant against code, its
even-to-odd spacing and its dcc and duty-trim steps from clock-path decks, and the eye width at
1e-12 from the model.

The lane carried PRBS7 over the 7 dB channel with no error at every corner, and over the 2 dB
channel at tt, each time after a 1 us parked idle and a wake, with the codes that the logic found.
The rows below were all met in the runs named under the table. The 16 UI wake stretch goal is not
met.

| Row of the specification | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors, 7 dB channel | 0 | 0 in 280 bits | 0 in 284 bits | 0 in 294 bits | transistors |
| PRBS7 errors, 2 dB channel (tt) | 0 | 0 in 292 bits | | | transistors |
| First correct bit after 1 us idle | 32 UI | 19.4 UI | 19.4 UI | 19.2 UI | transistors |
| Idle current against active | 3% | 0.79% | 0.93% | 0.77% | transistors |
| Supply droop, sixteen lanes waking | 35 mV | 10.9 mV | 8.8 mV | 13.5 mV | transistors |
| Energy, clock path included (tt) | 1.4 pJ/bit | 0.651 pJ/bit | | | transistors |
| Model against transistors on eye height, 7 dB | 20% | 2.4% | 19.4% | 0.63% | model and transistors |
| Model against transistors on eye height, 2 dB (tt) | 20% | 0.23% | | | model and transistors |
| Eye height at 1e-12, 7 dB channel (estimate) | 40 mV | 303 mV | 214 mV | 350 mV | model |
| Eye height at 1e-12, 2 dB channel (estimate) | 40 mV | 564 mV | 443 mV | 613 mV | model |
| Slicer residual offset after trim, worst of 8 seeds | 8 mV | 1.90 mV | 1.74 mV | 2.15 mV | transistors |
| Slicer offset before trim, worst of 8 seeds (reported) | | 90.0 mV | 84.4 mV | 92.5 mV | transistors |
| Failed checks in the logic bench | 0 | 0 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |
| Wake within 16 UI (stretch) | 16 UI | 19.4 UI, not met | 19.4 UI, not met | 19.2 UI, not met | transistors |

Each lane figure comes from `signoff sim signoff/lane.toml lane --corner CORNER` (and `lane_short`
at tt) on the committed netlists, whose waveforms were judged again with `benches/lane.py --reuse`
and the codes of the run, because the first judging stopped on a word search that needed more
bits than the run that carries the first burst had (fixed in the bench since, see
`doc/design_notes.rst`). Each run simulates 1 275 BSIM-CMG devices. Run 0 has a 96 UI first burst
before its idle, and the word boundary found in it is the one found after the wake
(`alignment_kept = 1` at every corner run and on the 2 dB channel). The two runs' PRBS phases
continue one another, so every one of the 127 PRBS7 patterns reached both slicers. Driving the
lane's channel at each burst's tail gate voltage, the driver deck's tail current and swing match the
lane's within 0.48, 1.24 and 0.75% at tt, ss and ff, and 0.49% on the 2 dB channel.

The codes the logic set were trim words 64 and 64 (code -0) at every corner, deskew code 31, 21
and 25 and duty trim 16, 15 and 15 at tt, ss and ff with dcc 7, 8 and 7, and deskew code 32, duty
trim 15 and dcc 7 on the 2 dB channel. Every one of the sixteen plant lanes trained to within one
step of lane 0, which the lane takes. The lane's settled sampling instants sit 0.8 ps late at tt
and 9.4 ps late at ss against the best phase of its own eye, and its odd slicer samples about
2 ps early at tt and 7 ps early at ss against the even one, because the clock path runs slower in
the lane than in the clock-path decks that feed the plant: its RC-filtered supply sits 9 mV low
at ss once the path runs, and the decks' clock is an ideal sinusoid.

The noiseless model eye is taken on each run's own bits and sampling instants. The model has no
clock path, so each slicer's sampling phase and offset are fitted to that slicer's samples, which
stands in for the deskew code, the duty trim and the trims. The statistical eyes are estimates at
1e-12 that assume 1.5 mV rms noise, 1 ps rms random jitter and random data on both neighbour
lines (`signoff sim signoff/lane.toml blocks --corner CORNER`).

The lane also prints the sampling instants of the first 32 UI after a wake against the settled
ones, taken from the forwarded clock at the receive pads. On the 7 dB channel they come 0.195 UI
late at tt, 0.328 UI early at ss and 0.173 UI late at ff, against a 0.1 UI target, and 0.033 UI
early on the 2 dB channel at tt. That row stands in `signoff/pending` (`lane_sampling_shift`), and
`doc/attempts/lane_sampling_shift.rst` holds what the waveforms show.

The slicer bench's trim words come from the logic on a plant fed with each seed's threshold at
code +0 and the nominal trim range, both measured on transistors. The plant trims in equal steps
and the trim DAC does not, so seed s3 was left 12.5 to 16.5 mV off after the first logic run. Each
seed more than a step off is run through the logic again with its threshold on the line through
its last two measured codes, and the table gives the residual after that (two logic runs at every
corner). No seed's code reaches the end of the trim range (s3 takes magnitude 48, 50 and 42 at
tt, ss and ff), and every lane ends ready (`benches/slicer.py --corner CORNER`).

The block figures come from the block decks, run as
`python3 benches/run_block.py benches/blocks/DECK.sp --corner CORNER`.

| Block figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| Serialiser bit errors at q and qb, 80 bits each | 0 | 0 | 0 | `tx_serializer` |
| q and qb apart at the operating point | 700 mV | 665 mV | 735 mV | `tx_serializer` |
| Largest q/qb crossing skew | 1.25 ps | 1.24 ps | 1.21 ps | `tx_serializer` |
| Driver tail current, tail gate at 0.412 V | 6.00 mA | 4.70 mA | 7.83 mA | `cml_driver` |
| Driver header drop | 24.5 mV | 30.0 mV | 23.1 mV | `cml_driver` |
| Driver differential swing, peak to peak | 298 mV | 270 mV | 329 mV | `cml_driver` |
| Tail current dip during transitions (limit 10%) | 2.96% | 2.61% | 2.87% | `cml_driver_dip` |
| Loop tail gate at the operating point | 0.414 V | 0.418 V | 0.410 V | `cm_loop` |
| Loop settling from a grounded tail gate, to 2 mV | 0.23 us | 0.39 us | 0.13 us | `cm_loop` |
| Tail gate error 1 ns after the fourth wake (target 2 mV) | -0.57 mV | -1.05 mV | -0.59 mV | `cm_loop_hold` |
| Preamp DC gain | 3.18 | 2.48 | 3.56 | `preamp` |
| Preamp current | 0.547 mA | 0.411 mA | 0.731 mA | `preamp` |
| cml2cmos delay, code 8 | 32.7 ps | 43.0 ps | 26.6 ps | `cml2cmos` |
| cml2cmos park after enable | 320 ps | 448 ps | 260 ps | `cml2cmos` |
| Edges before the first forwarded edge, +-45 mV offset | 0 | 0 | 0 | `cml2cmos` |
| Input offset covered by the duty trim (at least 45 mV) | +64 / -69 mV | +74 / -81 mV | +62 / -69 mV | `cml2cmos` |
| Clock path delay D, deskew code 0 (plan 150 ps at tt) | 173 ps | 239 ps | 134 ps | `clk_path` |
| Clock path delay D, deskew code 63 | 293 ps | 419 ps | 217 ps | `clk_path` |
| Duty trim span of clk_buf, codes 0 to 31 | -16.1 / +15.9 ps | -26.8 / +25.7 ps | -9.8 / +9.9 ps | `clk_path` |
| Sampling shift in the first 2 ns after a wake, code 63 (target 6 ps) | 2.5 ps | 4.5 ps | 1.4 ps | `clk_path` |
| Sampling shift with the die supply 35 mV low through the filter, code 63 | 17.0 ps | 25.8 ps | 9.6 ps | `clk_path` |
| Deskew line range, codes 0 to 63, fed through cml2cmos and clk_dist | 119 ps | 179 ps | 82 ps | `deskew_line` |
| Largest and smallest deskew step | 3.59 / -0.23 ps | 5.89 / -0.42 ps | 2.22 / 0.00 ps | `deskew_line` |
| Output duty, 45% and 55% input, codes 0, 31, 32, 63 (every edge passes) | 44.1 to 55.5% | 40.3 to 66.0% | 44.4 to 55.4% | `deskew_line` |
| Slicer resolve time, about 0.8 mV overdrive | 35.4 ps | 48.2 ps | 28.3 ps | `strongarm` |
| Trim range at the slicer input (at least 104 mV, 4 sigma, at ss) | +-140 mV | +-123 mV | +-163 mV | `trim_dac` |
| Largest trim step (limit 4 mV at ff) | 2.86 mV | 2.38 mV | 3.26 mV | `trim_dac` |
| Flip-flop clock to q | 23.8 ps | 32.6 ps | 18.7 ps | `dff_static` |
| Light flip-flop clock to q | 13.8 ps | 19.3 ps | 10.9 ps | `dff_tspc` |
| Deserialiser bit errors, 168 bits | 0 | 0 | 0 | `rx_deser` |
| Deserialiser shift clock to q | 16.0 ps | 21.6 ps | 12.8 ps | `rx_deser` |
| Largest duty-trim step of clk_buf (target 2 ps) | 1.20 ps | 1.89 ps | 0.75 ps | `clk_buf` |

The `clk_path`, `deskew_line` and tt `clk_buf` rows were rerun on the committed netlists; the ss
and ff `clk_buf` steps come from the same netlist's runs before it was committed. The deskew line
is not monotonic at tt and ss (one step of -0.23 and -0.42 ps), which the deskew engine's search
tolerates because it judges each code by its errors. The `clk_path` deck's second shift holds
the die supply 35 mV low through the filter for the whole run, so it is the settled delay change
(the worse of ck_e and ck_o). At ff, 0.735 V and 105 C the `cm_loop_hold` deck gives
-0.58 mV (`--corner ff --temp 105`).

The channel figures come from `python channel/stripline.py --report`. The 7 dB channel is
27.9 mm long with 178.5 ps of flight and 7.00 dB of loss at 8 GHz in the scikit-rf model (7.06 dB
in the 45-section ladder). The 2 dB channel is 7.96 mm with 50.9 ps of flight.

CI on a clean clone runs the four lane benches beside the block, slicer and logic benches on
8 cores. A clean-clone `.ci/run` of commit 21a9662 with an empty HOME took 116 minutes and ended
`SIGNOFF OPEN` (exit 0), with only the flow rows failing, all of them pending. Its lane benches
printed every lane figure above again, the ff lane being the longest at 101 minutes, and the logic
fault was caught.

## Logic

The lane logic in `rtl/` is synthesisable SystemVerilog for sixteen lanes at a 1 GHz core clock:
16:8 and 8:16 gearboxes with bit slip, PRBS7/15/31 generators and self-synchronising checkers
with saturating error counters, an asynchronous FIFO from each forwarded word clock, one group
mode sequencer (OFF, SETTLE, CAL, TRAIN, IDLE, ACTIVE, REFRESH), and one offset-calibration
engine and one deskew engine shared by the lanes with a fixed budget per lane. `doc/logic.rst`
gives the design, the mode table, every register field and the bench cases. Yosys maps the
sixteen-lane group to 26 945 generic cells, 7 216 of them flip-flops.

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
| 0x07 | HOLD_LIMIT | RW | open-loop cycles before REFRESH (50000) |
| 0x08 | REFRESH_LIMIT | RW | closed-loop cycles that count as settled (2000) |
| 0x09 | WAKE_LIMIT | RW | cycles from ACTIVE to data valid (2) |
| 0x0a | HOLD_COUNT | RO | hold timer |
| 0x40 + 4n | LANE_STATUS | RO | lane state, fault cause, slip, checker lock |
| 0x41 + 4n | LANE_TRIM | RO | even and odd slicer trim codes |
| 0x42 + 4n | LANE_SKEW | RO | deskew code and duty trim |
| 0x43 + 4n | LANE_ERRORS | RO | checker flags, saturating |

The logic bench closes the calibration and training loops around a lane plant in `tb/plant.py`
whose figures are typed from the block decks at tt. The same plant built from measured figures
(`LanePlant.from_figures`) gives the codes of the lane and slicer benches. Its seven cocotb cases cover normal
calibration and training of sixteen lanes, a lane beyond the trim range, a lane that never
settles, a lane disabled during CAL and during TRAIN, a burst request at the first, middle and
last cycle of REFRESH, short bursts against the hold timer, and the shared dcc trained once for the
group. A plain Icarus reset test fails on any unknown output. The seven cases run side by side.
`signoff sim signoff/lane.toml logic` printed `failures = 0` and `unknown_outputs = 0` in 43 s of
wall time. The logic's fault (`tests/faults/cal_timeout_from_entry.patch`, the calibration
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
compares a first burst at the lane's step control with a 0.5 ps clamp. Each block deck in
`benches/blocks/` runs on its own with `python3 benches/run_block.py benches/blocks/NAME.sp --corner tt`.
`make blocks`, `make slicer` (each at `CORNER`) and `make logic` run the other three benches.

Every simulator that a bench starts (ngspice, Icarus) first takes one of as many slots as there are
cores, lane runs first (`benches/slots.py`, `LANE_SIM_SLOTS` to set another count). The slots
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
| `analog/` | one SPICE subcircuit a leaf block, and the levels `tx_serializer`, `rx_deser`, `lane_tx`, `lane_rx` |
| `channel/` | stripline generator and decks, pads, package supply (bench models) |
| `benches/` | block decks, the lane, blocks, slicer and logic benches, their measurements and the behavioural reference deck |
| `model/` | the bit-by-bit model: channel networks, pulses, preamp curve, wake envelope, statistical eye |
| `rtl/` | the lane logic in SystemVerilog |
| `tb/` | the logic bench (cocotb) with its lane plant, and the Icarus reset test |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | short tests of the channel, the model and the benches' measurements, their cases, and the planted faults |
| `doc/` | design review, design notes, logic rules, attempts and plots |
