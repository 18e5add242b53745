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

The lane figures come from the lane bench as `signoff run signoff/lane.toml` runs it
(`benches/lane.py --channel long` at each corner, two runs side by side). It is transistor-level
throughout, on schematic netlists with 0.15 fF of wire on every local net and route estimates on the
level nets. Trim and deskew codes still come from a bench search, not from the logic.

At tt the transistor lane carried PRBS7 over the 7 dB channel with no error in 288 bits judged
after a 1 us parked idle and a wake, so `prbs_typical` is met. At ss the lane's operating point
fails, at ff one of the two runs stops in its parked idle, and the 2 dB lane stops the same way,
so those corners give no lane figure yet and stand in `signoff/pending`.

| Row of the specification | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors, 7 dB channel | 0 | 0 in 288 bits | no figure | no figure | transistors |
| PRBS7 errors, 2 dB channel (tt) | 0 | no figure | | | transistors |
| First correct bit after 1 us idle | 32 UI | 20.3 UI | no figure | no figure | transistors |
| Idle current against active | 3% | 0.81% | no figure | no figure | transistors |
| Supply droop, sixteen lanes waking | 35 mV | 10.9 mV | no figure | no figure | transistors |
| Energy, clock path included (tt) | 1.4 pJ/bit | 0.649 pJ/bit | | | transistors |
| Slicer residual offset after trim | 8 mV | pending: the eight-seed slicer bench is not built | | | transistors |
| Eye height at 1e-12, both channels | 40 mV | pending: the model is not built | | | model |
| Model against transistors on eye height | 20% | pending: the model is not built | | | model |
| Wake within 16 UI (stretch) | 16 UI | 20.3 UI, not met | | | transistors |

The tt lane figures are from two runs side by side of 1 248 BSIM-CMG devices each (run 0 with a
48 UI first burst, then 104 bits judged after its wake, run 1 with 184). Both runs used the
codes of one bench search (trim -1, deskew 31), and both saw the data driver at 6.06 mA of tail
current after the wake (6.08 mA in the first burst), against 6.00 mA in the driver deck. The
slicer-input eye of the settled bits is 355 mV with no noise or jitter, and the receive die
droops 1.0 mV at the wake. Every one of the 127 PRBS7 patterns was judged by both slicers. The lane costs 12 to 13 CPU s a
simulated UI after the wake.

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
| Loop tail gate at the operating point | 0.414 V | 0.420 V | 0.410 V | `cm_loop` |
| Loop settling from a grounded tail gate, to 2 mV | 1.05 us | 2.06 us | 0.53 us | `cm_loop` |
| Tail gate error 1 ns after the fourth wake (target 2 mV) | -1.35 mV | -2.72 mV | -1.37 mV | `cm_loop_hold` |
| Preamp DC gain | 3.18 | 2.48 | 3.56 | `preamp` |
| Preamp current | 0.547 mA | 0.411 mA | 0.731 mA | `preamp` |
| cml2cmos delay, code 8 | 32.7 ps | 43.0 ps | 26.6 ps | `cml2cmos` |
| cml2cmos park after enable | 320 ps | 448 ps | 260 ps | `cml2cmos` |
| Edges before the first forwarded edge, +-45 mV offset | 0 | 0 | 0 | `cml2cmos` |
| Input offset covered by the duty trim (at least 45 mV) | +64 / -69 mV | +74 / -81 mV | +62 / -69 mV | `cml2cmos` |
| Clock path delay D, deskew code 0 (plan 150 ps at tt) | 171 ps | 237 ps | 133 ps | `clk_path` |
| Clock path delay D, deskew code 63 | 292 ps | 417 ps | 216 ps | `clk_path` |
| Duty trim span of clk_buf, codes 0 to 31 | -17.6 / +18.1 ps | -26.2 / +29.6 ps | -11.4 / +11.0 ps | `clk_path` |
| Sampling shift in the first 2 ns after a wake, code 63 (target 6 ps) | 2.4 ps | 4.4 ps | 1.4 ps | `clk_path` |
| Slicer resolve time, about 0.8 mV overdrive | 35.4 ps | 48.2 ps | 28.3 ps | `strongarm` |
| Trim range at the slicer input (at least 85 mV at ss) | +-107 mV | +-95 mV | +-125 mV | `trim_dac` |
| Largest trim step (limit 4 mV at ff) | 1.95 mV | 1.62 mV | 2.28 mV | `trim_dac` |
| Flip-flop clock to q | 23.8 ps | 32.6 ps | 18.7 ps | `dff_static` |

The decks of `deskew_line` (fed through `clk_dist`), `rx_deser` and its `dff_tspc` flip-flop
were not rerun on the committed netlists, so their figures are left out here and stand in
`signoff/pending`.

The channel figures come from `python channel/stripline.py --report`. The 7 dB channel is
27.9 mm long with 178.5 ps of flight and 7.00 dB of loss at 8 GHz in the scikit-rf model (7.06 dB
in the 45-section ladder). The 2 dB channel is 7.96 mm with 50.9 ps of flight.

CI on a clean clone took 70 minutes on 8 cores, almost all of it the two tt lane runs, while
other simulations shared the machine. The ss lane bench stops at its operating point at once, and
the ff and 2 dB benches stop about 15 minutes in, so today the tt lane sets the CI time.

## Set-up

The project needs ngspice 45 with its shared library, the ASAP7 kit under `$PDK_ROOT/asap7`, GNU
make, Python 3 with venv, and the sign-off command `signoff`. Two commands set up and check it:

```
make venv        # Python environment with numpy, scipy, scikit-rf, matplotlib and pytest
make test        # the project's own tests
```

`make lane` runs the transistor lane over the 7 dB channel at `CORNER=tt` (or ss, ff) and prints
its table of figures, and `make lane-short` does the same over the 2 dB channel. `make lane-step`
compares a first burst at the lane's step control with a 0.5 ps clamp. Each block deck in
`benches/blocks/` runs on its own with `python3 benches/run_block.py benches/blocks/NAME.sp --corner tt`.

`signoff run signoff/lane.toml` is the project's sign-off. It runs the lane benches at the three
locked corners and holds each figure to the specification's limits. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending` with its reason. CI (`.ci/run`) installs what it uses, runs `make test` and
then the whole sign-off.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a leaf block, and the levels `tx_serializer`, `rx_deser`, `lane_tx`, `lane_rx` |
| `channel/` | stripline generator and decks, pads, package supply (bench models) |
| `benches/` | block decks, the lane bench `lane.py`, its measurements and the behavioural reference deck |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | short tests of the channel and of the lane bench's measurements |
| `doc/` | design review, design notes, logic rules, attempts and plots |
