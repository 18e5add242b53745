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
bench 2/4/8 GHz -> clock gates --^                cm_loop (hold, restore)                    trim DACs ^        ^ /2 /4
                   replica 2:1 -> predriver -> CML driver =pads= stripline =pads= term -> preamp -> cml2cmos -> clk_dist -> deskew -> clk_buf
```

## Results

The specification's rows are not met yet. The transistor lane is built from every block below,
but its bench does not finish inside its time limit (see `doc/attempts/prbs_typical.rst`), so
every lane row stands in `signoff/pending` with its reason. The block figures come from the block
decks, run as `python3 benches/run_block.py benches/blocks/DECK.sp --corner CORNER` on
schematic netlists with 0.15 fF of wire on every local net.

| Row of the specification | Limit | Status |
|---|---|---|
| PRBS7 errors, 7 dB channel, every corner (transistors) | 0 over at least 254 bits | pending: the lane bench does not finish (at ss its deskew search finds no clock at code 63) |
| First correct bit after 1 us idle (transistors) | 32 UI | pending: the lane bench does not finish |
| Idle current against active (transistors) | 3% | pending: the lane bench does not finish |
| Supply droop, sixteen lanes waking (transistors) | 35 mV | pending: the lane bench does not finish |
| Slicer residual offset after trim (transistors) | 8 mV | pending: the eight-seed slicer bench is not built |
| Energy at typical (transistors) | 1.4 pJ/bit | pending: the lane bench does not finish |
| Eye height at 1e-12, both channels (model) | 40 mV | pending: the model is not built |
| Model against transistors on eye height | 20% | pending: the model is not built |
| Wake within 16 UI (stretch) | 16 UI | not measured |

| Block figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| Serialiser bit errors at q and qb, 80 bits each | 0 | 0 | 0 | `tx_serializer` |
| Driver tail current, tail gate at 0.412 V | 6.00 mA | 4.70 mA | 7.83 mA | `cml_driver` |
| Driver header drop | 24.5 mV | 30.0 mV | 23.1 mV | `cml_driver` |
| Driver differential swing, peak to peak | 298 mV | 270 mV | 329 mV | `cml_driver` |
| Tail current dip during transitions (limit 10%) | 2.96% | 2.61% | 2.87% | `cml_driver_dip` |
| Loop tail gate at the operating point | 0.414 V | 0.420 V | 0.410 V | `cm_loop` |
| Loop settling from a grounded tail gate, to 2 mV | 1.05 us | 2.06 us | 0.53 us | `cm_loop` |
| Tail gate error 1 ns after the fourth wake | -1.35 mV | -2.72 mV | -1.37 mV | `cm_loop_hold` |
| Preamp DC gain | 3.18 | 2.48 | 3.56 | `preamp` |
| Preamp current | 0.547 mA | 0.411 mA | 0.731 mA | `preamp` |
| Slicer resolve time, 0.8 mV input | 37 ps | 50 ps | 30 ps | `strongarm` |
| Trim range at the slicer input | +-138 mV | +-121 mV | +-160 mV | `trim_dac` |
| Largest trim step (limit 4 mV at ff) | 2.77 mV | 2.39 mV | 3.18 mV | `trim_dac` |
| cml2cmos delay, 146 mV input, code 8 | 29.9 ps | 39.5 ps | 24.3 ps | `cml2cmos` |
| cml2cmos park after enable | 320 ps | 448 ps | 260 ps | `cml2cmos` |
| Edges before the first forwarded edge, +-45 mV offset | 0 | 0 | 0 | `cml2cmos` |
| Deskew range (at least 78 ps at ff) | 137.2 ps | 213.1 ps | 82.9 ps | `deskew_line` |
| Deskew largest step (at most 4 ps at ss) | 2.72 ps | 3.81 ps | 1.68 ps | `deskew_line` |
| Flip-flop clock to q | 23.8 ps | 32.6 ps | 18.7 ps | `dff_static` |
| Deserialiser bit errors, 168 bits with a 100 ns park | 0 | 0 | 0 | `rx_deser` |

The channel figures come from `python channel/stripline.py --report`. The 7 dB channel is
27.9 mm long with 178.5 ps of flight and 7.00 dB of loss at 8 GHz in the scikit-rf model (7.06 dB
in the 45-section ladder). The 2 dB channel is 7.96 mm with 50.9 ps of flight.

CI on a clean clone took about 31 minutes on 8 cores, most of it the lane benches running
to their 30-minute limit.

## Set-up

The project needs ngspice 45 with its shared library, the ASAP7 kit under `$PDK_ROOT/asap7`, GNU
make, Python 3 with venv, and the sign-off command `signoff`. Two commands set up and check it:

```
make venv        # Python environment with numpy, scipy, scikit-rf, matplotlib and pytest
make test        # the project's own tests
```

`make lane` runs the transistor lane over the 7 dB channel at `CORNER=tt` (or ss, ff) and prints
its table of figures, and `make lane-short` does the same over the 2 dB channel. `make lane-pace`
compares the first burst at the lane's step pacing with a 0.5 ps pacing. Each block deck in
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
