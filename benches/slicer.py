#!/usr/bin/env python3
"""Slicer offset over eight mismatch seeds: preamp, strongarm and trim_dac as in lane_rx, before and after
the logic's calibration."""

import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import plant_figures  # noqa: E402
import slots  # noqa: E402
import spice  # noqa: E402
from codes import logic_codes  # noqa: E402
from logic import BenchError  # noqa: E402
from plant import LANES, trim_mv  # noqa: E402

T8 = 125e-12
FIRST_EDGE = 110e-12

# Fixed mismatch draws, each printed by its name
SEEDS = [("s1", 1), ("s2", 2), ("s3", 3), ("s4", 4), ("s5", 5), ("s6", 6), ("s7", 7), ("s8", 8)]

# Threshold sigma of a device with nfin = 1 and l = 20 nm
SIGMA_UNIT = 30e-3
L_UNIT = 20e-9

# Subcircuit copies, one per instance, so that each instance draws its own mismatch
INSTANCES = [("preamp", "pre"), ("strongarm", "se"), ("strongarm", "so"), ("trim_dac", "tde"), ("trim_dac", "tdo")]

WORDS = 128
MID_WORD = 64
CODE_OHMS = 1000

# Source ramp ranges and decisions a direction. The source drives the pads through 50 ohm into the
# termination, so the pads see half of it. Each later stage ramps one step of the stage before
# either side of the flip that it found, so three stages of 20 decisions resolve 0.1 mV at the source.
FULL_RANGE = 0.1
STAGES = 3
DECISIONS = 20
MARGIN = 1.0
WARM_UP = 2

# The residual after trim is expected within a few steps of zero, so its ramps start at +-20 mV
# and take two stages (0.2 mV at the source). A residual outside that takes the full ramps.
RESIDUAL_RANGE = 0.02
RESIDUAL_STAGES = 2

# The ends of the trim range lie beyond the ramps above, so they take wider ones
END_RANGE = 0.3

LANE_READY = 3

# Logic runs after the first for seeds left more than a trim step off
REFINE_RUNS = 2

# At a 2 ps maximum step both trap and gear stopped with "timestep too small" as the latch
# flipped near the threshold (tt and ff), so the step is held to 1 ps
MAX_STEP = "1p"
METHOD = "gear"

SAVED = ["v(ck_e)", "v(outp)", "v(inp)", "v(inn)", "v(d)"]


# Decision records

class NoFlip(ValueError):
    pass


def flip_point(inputs, decisions, order=None):
    """Input at which one monotone ramp's decisions turn over.

    A rising ramp must go from 0 to 1 and a falling one from 1 to 0. Where the decisions chatter
    near the threshold, the flip is the middle of the span between the first and last change.
    With order (the ramp's source, one value an input) the source must be monotone and the inputs
    may not be, because a decision's kickback can pull the next input back by more than a step.
    """
    inputs = np.asarray(inputs, dtype=float) if inputs is not None else None
    if inputs is None or inputs.ndim != 1 or inputs.size < 2:
        raise ValueError("a ramp record needs at least two inputs")
    if decisions is None or len(decisions) != inputs.size:
        raise ValueError("the decisions do not match the inputs one for one")
    decisions = np.asarray(decisions, dtype=float)
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(decisions)):
        raise ValueError("the ramp record holds NaN or infinite values")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    if order is not None:
        order = np.asarray(order, dtype=float)
        if order.shape != inputs.shape or not np.all(np.isfinite(order)):
            raise ValueError("the ramp's source does not match the inputs one for one")
    steps = np.diff(inputs if order is None else order)
    if np.all(steps > 0):
        start, end = 0, 1
    elif np.all(steps < 0):
        start, end = 1, 0
    else:
        raise ValueError("the ramp inputs are not strictly monotone")
    if decisions[0] != start or decisions[-1] != end:
        direction = "rising" if start == 0 else "falling"
        raise NoFlip(f"no flip in the {direction} ramp from {inputs[0]:.4g} to {inputs[-1]:.4g} "
                         f"(decisions {int(decisions[0])} to {int(decisions[-1])})")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    return 0.5 * (inputs[changes[0]] + inputs[changes[-1] + 1])


def offset_from_ramps(rising, falling, zero=0.0):
    """Offset from the input at zero, and hysteresis, from a rising and a falling ramp, each
    (inputs, decisions) or (inputs, decisions, source) with the source that orders the inputs."""
    up = flip_point(*rising)
    down = flip_point(*falling)
    rising_order, falling_order = rising[2] if len(rising) > 2 else rising[0], falling[2] if len(falling) > 2 else falling[0]
    if np.diff(rising_order)[0] <= 0 or np.diff(falling_order)[0] >= 0:
        raise ValueError("the rising record must rise and the falling one fall")
    if zero is None or not np.isfinite(zero):
        raise ValueError(f"the input at zero is not a finite number: {zero!r}")
    return 0.5 * (up + down) - zero, up - down


def worst(values):
    """Name and value of the largest magnitude in a {name: value} map."""
    if not values:
        raise ValueError("no values to pick a worst from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


# Trim words

def code_levels(word):
    """Pin levels code0..code6 of a ladder word: 64 + m is +m, 63 - m is -m (code6 the sign)."""
    if not 0 <= word < WORDS:
        raise ValueError(f"trim word {word} is outside 0 to {WORDS - 1}")
    negative = word < MID_WORD
    magnitude = MID_WORD - 1 - word if negative else word - MID_WORD
    return [(magnitude >> bit) & 1 for bit in range(6)] + [int(negative)]


def ladder_word(code):
    """Ladder word of a sign-and-magnitude register word (bit 6 set is negative)."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < WORDS:
        raise ValueError(f"trim code {code!r} is outside 0 to {WORDS - 1}")
    magnitude = code & 0x3F
    return MID_WORD - 1 - magnitude if code & 0x40 else MID_WORD + magnitude


# Mismatch

def subcircuit(text, name):
    found = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*", text)
    if not found:
        raise ValueError(f"subcircuit {name} is not in the netlist")
    return found.group(0)


def value_of(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word.strip().lower())
    if not found:
        raise ValueError(f"cannot read {word!r} as a number")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def device_call(words):
    """True for an instance of one of the kit's devices through its junction wrapper."""
    called = [word for word in words if "=" not in word]
    return words[0][0] in "xX" and called[-1].lower() in spice.WRAPPERS


def with_mismatch(text, name, new_name, rng):
    """A renamed copy of one subcircuit with delvtrand on every device; returns the text and the draws.

    Without a generator (rng None) the copy keeps its devices as drawn and the draws are empty.
    """
    body = subcircuit(text, name)
    lines = re.sub(r"\n\+", " ", body).splitlines()
    out, draws, devices = [], {}, 0
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            line = re.sub(rf"(?i)(\.subckt\s+){name}\b", rf"\g<1>{new_name}", line)
        elif words and words[0][0] in "xX" and not device_call(words):
            raise ValueError(f"{name}: instance {words[0]} would keep its devices free of mismatch")
        elif words and (words[0][0] in "nN" or device_call(words)):
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "nfin" not in parameters or "l" not in parameters:
                raise ValueError(f"{name}: device {words[0]} has no nfin or l")
            if "delvtrand" in parameters:
                raise ValueError(f"{name}: device {words[0]} already carries delvtrand")
            devices += 1
            if rng is None:
                out.append(line)
                continue
            sigma = SIGMA_UNIT / np.sqrt(value_of(parameters["nfin"]) * value_of(parameters["l"]) / L_UNIT)
            shift = float(rng.normal(0.0, sigma))
            draws[words[0]] = shift
            code, _, comment = line.partition("$")
            line = f"{code.rstrip()} delvtrand={shift:.6e}" + (f" ${comment}" if comment else "")
        out.append(line)
    if not devices:
        raise ValueError(f"subcircuit {name} has no devices")
    return "\n".join(out) + "\n", draws


def mismatched_cells(netlist, seed):
    """The slice's subcircuit copies drawn from seed, or free of mismatch when seed is None."""
    rng = None if seed is None else np.random.default_rng(seed)
    text, count = "", 0
    for name, label in INSTANCES:
        copy, draws = with_mismatch(netlist, name, f"{name}_{label}", rng)
        text += copy
        count += len(draws)
    return text, count


# Decks

def slice_body(word, source_points, stop, raw):
    """The even slicer and its DAC at one word, the odd slicer as the second preamp load, as in lane_rx."""
    levels = code_levels(word)
    ties = "\n".join(f"rc{bit} code{bit} {'vdd' if level else '0'} {{{CODE_OHMS}*rscale}}"
                     for bit, level in enumerate(levels))
    ramp = " ".join(f"{moment:.6e} {volts:.6e}" for moment, volts in source_points)
    return f"""
vdd vdd 0 {{vdd}}

* 8 GHz clocks through bench inverters, ck_e rises at 110 ps
vcke cke_b 0 pulse({{vdd}} 0 100p 15p 15p 47.5p 125p)
vcko cko_b 0 pulse(0 {{vdd}} 100p 15p 15p 47.5p 125p)
Xce_p ck_e cke_b vdd vdd plvt nfin=4 l=20n
Xce_n ck_e cke_b 0 0 nlvt nfin=4 l=20n
Xco_p ck_o cko_b vdd vdd plvt nfin=4 l=20n
Xco_n ck_o cko_b 0 0 nlvt nfin=4 l=20n

* pads at 0.75 vdd from 50 ohm, differential ramp
xref vdd vref vbias vdd 0 ref_gen
vcm cm 0 {{0.75*vdd}}
vdiff d 0 pwl({ramp})
ep sp cm d 0 0.5
en sn cm d 0 -0.5
rsp sp padp {{50*rscale}}
rsn sn padn {{50*rscale}}
cpadp padp 0 {{100f*cscale}}
cpadn padn 0 {{100f*cscale}}
xterm padp padn ct vdd 0 rx_term

* slice with mismatch
xpre padp padn vdd inp inn vbias vdd 0 preamp_pre
{ties}
xtde code0 code1 code2 code3 code4 code5 code6 tep ten vdd 0 trim_dac_tde
xtdo 0 0 0 0 0 0 0 top ton vdd 0 trim_dac_tdo
xse inp inn ck_e tep ten outp outn vdd 0 strongarm_se
xso inp inn ck_o top ton oddp oddn vdd 0 strongarm_so

* wire as in lane_rx, deserialiser inputs as loads
croutp inp 0 {{1f*cscale}}
croutn inn 0 {{1f*cscale}}
Cw_tep tep 0 {{wire*cscale}}
Cw_ten ten 0 {{wire*cscale}}
Cw_top top 0 {{wire*cscale}}
Cw_ton ton 0 {{wire*cscale}}
Cw_ep outp 0 {{wire*cscale}}
Cw_en outn 0 {{wire*cscale}}
Cw_op oddp 0 {{wire*cscale}}
Cw_on oddn 0 {{wire*cscale}}
Xlp_p lp outp vdd vdd plvt nfin=2 l=20n
Xlp_n lp outp 0 0 nlvt nfin=2 l=20n
Xln_p ln outn vdd vdd plvt nfin=2 l=20n
Xln_n ln outn 0 0 nlvt nfin=2 l=20n
Xlop lop oddp vdd vdd plvt nfin=2 l=20n
Xlon lon oddn vdd vdd plvt nfin=2 l=20n

.options method={METHOD}
.control
set filetype=binary
tran 1p {stop:.6e} 0 {MAX_STEP}
write {raw} {' '.join(SAVED)}
.endc
"""


def edge(index):
    return FIRST_EDGE + index * T8


def ramp_plan(rising, falling):
    """Source points and read windows: zero input, a rising ramp (low, high) and a falling one (high, low).

    The input sits at zero for the warm-up edges, so the last of them gives the slicer input at zero.
    It then steps to the rising ramp's start with one edge left to settle. Every decision edge of a
    ramp falls half a cycle inside it, and the edge between the ramps is not read, because the input
    steps from one ramp's end to the other's start across it.
    """
    zero = edge(WARM_UP - 1)
    start = edge(WARM_UP + 1) - T8 / 2
    top = start + DECISIONS * T8
    turn = top + T8
    stop = turn + DECISIONS * T8
    points = [(0.0, 0.0), (zero + T8 / 4, 0.0), (zero + T8 / 2, rising[0]), (start, rising[0]),
              (top, rising[1]), (turn, falling[0]), (stop, falling[1])]
    windows = {"zero": (zero - T8 / 2, zero + T8 / 4), "rising": (start, top), "falling": (turn, stop)}
    return points, windows, stop + T8 / 2


def read_edges(wave, window, count, vdd):
    """Slicer inputs, source levels and decisions at the rising edges of ck_e inside one window."""
    times = wave["time"]
    edges = measure.edge_times(times, wave["v(ck_e)"], vdd / 2, "rising", times[0], times[-1])
    inside = edges[(edges > window[0]) & (edges < window[1])]
    if len(inside) != count:
        raise ValueError(f"{len(inside)} clock edges from {window[0]:.4g} to {window[1]:.4g} s, expected {count}")

    # Inputs are read just ahead of the edge, before the slicers kick back on the preamp
    before = inside - 5e-12
    slicer = measure.sample(times, wave["v(inp)"] - wave["v(inn)"], before)
    source = measure.sample(times, wave["v(d)"], before)
    decisions = measure.digitise(measure.sample(times, wave["v(outp)"], inside + 0.8 * T8), vdd)
    return slicer, source, decisions


class Slice:
    """One seed's slice (seed None for the nominal slice): its cells, corner and run folder."""

    def __init__(self, name, seed, netlist, corner, wire, folder):
        self.name = name
        self.cells, self.devices = mismatched_cells(netlist, seed)
        self.corner = corner
        self.wire = wire
        self.folder = Path(folder)
        self.vdd = spice.vdd(corner)

    def simulate(self, word, source_points, stop, label):
        raw = f"{self.name}_{label}.raw"
        body = self.cells + slice_body(word, source_points, stop, raw)
        spice.run(spice.deck(body, self.corner, self.wire, levels=[], title=f"slicer {self.name} {label}"),
                  self.folder, f"{self.name}_{label}")
        return spice.read_raw(self.folder / raw)

    def offset(self, word, label, full_range=FULL_RANGE, stages=STAGES):
        """Offset at the slicer input (V) at one word, from rising and falling ramps zooming in.

        The offset is the slicer input at the flip less the slicer input at zero source, so it
        holds the preamp's own offset times its gain as well as the slicer's.
        """
        rising = falling = (-full_range, full_range)
        for stage in range(stages):
            points, windows, stop = ramp_plan(rising, (falling[1], falling[0]))
            wave = self.simulate(word, points, stop, f"{label}{stage}")
            zero = read_edges(wave, windows["zero"], 1, self.vdd)[0][0]
            up_slicer, up_source, up_decisions = read_edges(wave, windows["rising"], DECISIONS, self.vdd)
            down_slicer, down_source, down_decisions = read_edges(wave, windows["falling"], DECISIONS, self.vdd)
            try:
                offset, hysteresis = offset_from_ramps((up_slicer, up_decisions, up_source),
                                                       (down_slicer, down_decisions, down_source), zero)
                up_flip = flip_point(up_source, up_decisions)
                down_flip = flip_point(down_source, down_decisions)
            except ValueError as error:
                kind = NoFlip if isinstance(error, NoFlip) else ValueError
                raise kind(f"seed {self.name}, word {word}, stage {stage}: {error}") from None
            margin = MARGIN * max(np.max(np.abs(np.diff(up_source))), np.max(np.abs(np.diff(down_source))))
            rising = (up_flip - margin, up_flip + margin)
            falling = (down_flip - margin, down_flip + margin)
        return offset, hysteresis


def offset_job(job):
    part, word, label, full_range, stages = job
    return part.offset(word, label, full_range, stages)


def residual_job(job):
    part, word = job
    try:
        return part.offset(word, f"trimmed{word}_", RESIDUAL_RANGE, RESIDUAL_STAGES)[0]
    except NoFlip:
        return part.offset(word, f"trimmed{word}_full", FULL_RANGE, STAGES)[0]


def secant_threshold(points, trim_range_mv):
    """Threshold at word 64 for the plant from a seed's last two measured (code, threshold in mV) points.

    The plant trims in equal steps, while the slice's threshold moves by more or less per code where
    the ladder bends and with the seed's own trim gain. A plant with this threshold reaches zero at
    the code where the line through the two points does. None when the points don't rise with trim.
    """
    (code_a, level_a), (code_b, level_b) = points[-2:]
    span = trim_mv(code_b, trim_range_mv) - trim_mv(code_a, trim_range_mv)
    if span == 0:
        return None
    gain = (level_b - level_a) / span
    if not np.isfinite(gain) or gain <= 0:
        return None
    return trim_mv(0, trim_range_mv) - (trim_mv(code_a, trim_range_mv) - level_a / gain)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--wire", default="0.15f")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds of the list only, while designing")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    os.environ["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", args.corner)
    corner = args.corner
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "slicer" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = spice.cells([])

    started = time.time()
    nominal = Slice("nominal", None, netlist, corner, args.wire, folder)
    parts = [Slice(name, seed, netlist, corner, args.wire, folder) for name, seed in SEEDS[:args.seeds]]

    # untrimmed offsets, and the nominal slice at both ends and mid-scale
    jobs = [(nominal, 0, "low", END_RANGE, STAGES), (nominal, WORDS - 1, "high", END_RANGE, STAGES),
            (nominal, MID_WORD, "untrimmed", FULL_RANGE, STAGES)]
    jobs += [(part, MID_WORD, "untrimmed", FULL_RANGE, STAGES) for part in parts]
    offsets = run_pool(offset_job, jobs)
    low, high, middle = (offset for offset, _ in offsets[:3])
    untrimmed = {part.name: 1e3 * offset for part, (offset, _) in zip(parts, offsets[3:])}
    hysteresis = {part.name: 1e3 * width for part, (_, width) in zip(parts, offsets[3:])}
    trim_range_mv = 1e3 * (high - low) / 2
    if not trim_range_mv > 0:
        raise ValueError(f"the nominal trim range is {trim_range_mv:.4g} mV")

    # The first logic run takes the seeds' thresholds at word 64. A seed whose residual stays over a
    # trim step is run again on the secant through its last two measured codes, because the plant's
    # equal steps can miss the ladder's bend and the seed's own trim gain by a sixth at large codes.
    step_mv = trim_range_mv / 63.5
    thresholds = dict(untrimmed)
    measured = {name: {0: level} for name, level in untrimmed.items()}
    for run in range(1 + REFINE_RUNS):
        # seeds on lanes 0 to 7, the nominal slicer on the rest
        levels = list(thresholds.values()) + [1e3 * middle] * (LANES - len(parts))
        logic = logic_codes(plant_figures.slicer_plant(corner, trim_range_mv, levels), folder / f"logic{run}")
        lanes = dict(zip(untrimmed, logic["lanes"]))
        new = [part for part in parts if lanes[part.name]["trim_even"] not in measured[part.name]]
        residuals = run_pool(residual_job, [(part, ladder_word(lanes[part.name]["trim_even"])) for part in new])
        for part, residual in zip(new, residuals):
            measured[part.name][lanes[part.name]["trim_even"]] = 1e3 * residual
        trimmed = {name: measured[name][lane["trim_even"]] for name, lane in lanes.items()}
        if run == 0:
            first = dict(trimmed)
        again = {}
        for name in trimmed:
            if abs(trimmed[name]) > step_mv and len(measured[name]) >= 2 and run < REFINE_RUNS:
                level = secant_threshold(list(measured[name].items()), trim_range_mv)
                if level is not None:
                    again[name] = level
        if not again:
            break
        thresholds.update(again)

    print("seed names: " + ", ".join(f"{name} ({seed})" for name, seed in SEEDS[:args.seeds]))
    print(f"seeds = {len(parts)}")
    print(f"offset_untrimmed_mv = {abs(worst(untrimmed)[1]):.4g}")
    print(f"offset_trimmed_mv = {abs(worst(trimmed)[1]):.4g}")
    print(f"offset_trimmed_first_mv = {abs(worst(first)[1]):.4g}")
    print(f"logic_runs = {run + 1}")
    print(f"trim_range_mv = {trim_range_mv:.4g}")
    print(f"offset_nominal_mv = {1e3 * middle:.4g}")
    for name in untrimmed:
        lane = lanes[name]
        print(f"offset_untrimmed_mv_{name} = {untrimmed[name]:.4g}")
        print(f"offset_trimmed_mv_{name} = {trimmed[name]:.4g}")
        print(f"code_{name} = {lane['trim_even']}")
        print(f"ladder_word_{name} = {ladder_word(lane['trim_even'])}")
        print(f"lane_state_{name} = {lane['state']}")
        print(f"lane_cause_{name} = {lane['cause']}")
        print(f"hysteresis_mv_{name} = {hysteresis[name]:.4g}")
    saturated = [name for name, lane in lanes.items()
                 if lane["trim_even"] & 0x3F == 0x3F or lane["state"] != LANE_READY]
    print(f"saturated_codes = {len(saturated)}")
    print(f"lanes_ready = {sum(lane['ready'] for lane in logic['lanes'])}")
    print(f"devices_mismatched = {parts[0].devices}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


def run_pool(work, jobs):
    """work over jobs in order, on as many threads as there are simulator slots (benches/slots.py)."""
    pool = ThreadPoolExecutor(slots.count())
    try:
        return list(pool.map(work, jobs))
    finally:
        # A failed job ends the bench, so the jobs still waiting are not started
        pool.shutdown(wait=True, cancel_futures=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, BenchError, ValueError) as error:
        sys.exit(f"slicer bench failed: {error}")
