#!/usr/bin/env python3
"""Offsets of both slicers over eight mismatch seeds, with preamp, strongarms and trim DACs as in lane_rx,
before and after the logic's calibration."""

import argparse
import os
import re
import resource
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import plant_figures  # noqa: E402
import slots  # noqa: E402
import spice  # noqa: E402
from codes import logic_codes  # noqa: E402
from logic import BenchError  # noqa: E402
from model import cal_faults  # noqa: E402
from plant import CORNERS, LANES, ladder_word  # noqa: E402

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

Threshold = namedtuple("Threshold", "level hysteresis source gain")

# Source ramp ranges and decisions a direction. The source drives the pads through 50 ohm into the
# termination, so the pads see half of it. Each later stage ramps one step of the stage before
# either side of the flip that it found, so three stages of 20 decisions resolve 0.1 mV at the source.
FULL_RANGE = 0.1
STAGES = 3
DECISIONS = 20
MARGIN = 1.0
WARM_UP = 2

# The untrimmed threshold (word 64) takes two stages (1 mV at the source), the first of them on
# one deck for both slicers
UNTRIMMED_STAGES = 2

# Words of each slicer's trim table. The ramps of words 32 and 96 are placed from word 64 with the
# corner's nominal trim step, and those of the ends on the parabola through the three middle words,
# so one stage of 20 decisions resolves them (1.5 and 2 mV at the source). The ends take the wider
# ramps, because the preamp compresses there and the parabola falls short by up to 10 mV.
TABLE_WORDS = (0, 32, 64, 96, 127)
TABLE_SPAN = 0.015
END_SPAN = 0.02

# The residuals at the logic's codes are placed by the tables and take one stage, on one deck for
# both slicers where their expected flips lie within this of each other (0.5 to 1 mV at the source)
RESIDUAL_SPAN = 0.005

# A threshold outside its placed ramp is found on two stages four times as wide, and failing
# that from zero on the wide ramps
RETRY_WIDTH = 4
RETRY_STAGES = 2
END_RANGE = 0.3

LANE_READY = 3

# At a 2 ps maximum step both trap and gear stopped with "timestep too small" as the latch
# flipped near the threshold (tt and ff), so the step is held to 1 ps
MAX_STEP = "1p"
METHOD = "gear"

SIDES = ("even", "odd")
CLOCK = {"even": "v(ck_e)", "odd": "v(ck_o)"}
OUTPUT = {"even": "v(outp)", "odd": "v(oddp)"}
# ck_o rises half a period after ck_e, so the odd slicer's ramps come that much later
LAG = {"even": 0.0, "odd": T8 / 2}

SAVED = ["v(ck_e)", "v(ck_o)", "v(outp)", "v(oddp)", "v(inp)", "v(inn)", "v(d)"]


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

def code_ties(prefix, word):
    return "\n".join(f"r{prefix}{bit} {prefix}{bit} {'vdd' if level else '0'} {{{CODE_OHMS}*rscale}}"
                     for bit, level in enumerate(code_levels(word)))


def slice_body(words, source_points, stop, raw):
    """Both slicers, each with its own DAC at its word (even, odd), on one preamp as in lane_rx."""
    even_pins = " ".join(f"ce{bit}" for bit in range(7))
    odd_pins = " ".join(f"co{bit}" for bit in range(7))
    ramp = " ".join(f"{moment:.6e} {volts:.6e}" for moment, volts in source_points)
    return f"""
vdd vdd 0 {{vdd}}

* 8 GHz clocks through bench inverters, ck_e rises at 110 ps and ck_o at 172.5 ps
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
{code_ties("ce", words[0])}
{code_ties("co", words[1])}
xtde {even_pins} tep ten vdd 0 trim_dac_tde
xtdo {odd_pins} top ton vdd 0 trim_dac_tdo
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
Xlop_p lop oddp vdd vdd plvt nfin=2 l=20n
Xlop_n lop oddp 0 0 nlvt nfin=2 l=20n
Xlon_p lon oddn vdd vdd plvt nfin=2 l=20n
Xlon_n lon oddn 0 0 nlvt nfin=2 l=20n

.options method={METHOD}
.control
set filetype=binary
tran 1p {stop:.6e} 0 {MAX_STEP}
write {raw} {' '.join(SAVED)}
.endc
"""


def edge(index):
    return FIRST_EDGE + index * T8


def ramp_plan(rising, falling, lag=0.0):
    """Source points and read windows: zero input, a rising ramp (low, high) and a falling one (high, low).

    The input sits at zero for the warm-up edges, so the last of them gives the slicer input at zero.
    It then steps to the rising ramp's start with one edge left to settle. Every decision edge of a
    ramp falls half a cycle inside it, and the edge between the ramps is not read, because the input
    steps from one ramp's end to the other's start across it. Everything moves by lag for a slicer
    clocked that much after ck_e.
    """
    zero = edge(WARM_UP - 1) + lag
    start = edge(WARM_UP + 1) - T8 / 2 + lag
    top = start + DECISIONS * T8
    turn = top + T8
    stop = turn + DECISIONS * T8
    points = [(0.0, 0.0), (zero + T8 / 4, 0.0), (zero + T8 / 2, rising[0]), (start, rising[0]),
              (top, rising[1]), (turn, falling[0]), (stop, falling[1])]
    windows = {"zero": (zero - T8 / 2, zero + T8 / 4), "rising": (start, top), "falling": (turn, stop)}
    return points, windows, stop + T8 / 2


def read_edges(wave, window, count, vdd, side="even"):
    """Slicer inputs, source levels and decisions at the rising edges of one slicer's clock inside one window."""
    times = wave["time"]
    edges = measure.edge_times(times, wave[CLOCK[side]], vdd / 2, "rising", times[0], times[-1])
    inside = edges[(edges > window[0]) & (edges < window[1])]
    if len(inside) != count:
        raise ValueError(f"{len(inside)} {side} clock edges from {window[0]:.4g} to {window[1]:.4g} s, "
                         f"expected {count}")

    # Inputs are read just ahead of the edge, before the slicers kick back on the preamp
    before = inside - 5e-12
    slicer = measure.sample(times, wave["v(inp)"] - wave["v(inn)"], before)
    source = measure.sample(times, wave["v(d)"], before)
    levels = measure.sample(times, wave[OUTPUT[side]], inside + 0.8 * T8)

    # A decision a fraction of a mV from the threshold was still resolving 100 ps after its edge
    # at ss, so an undecided level is read again just before the next edge
    undecided = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(undecided):
        levels[undecided] = measure.sample(times, wave[OUTPUT[side]], inside[undecided] + 0.95 * T8)
    return slicer, source, measure.digitise(levels, vdd)


def source_gain(source, slicer):
    """Slope of the slicer input against the source over a record, which must rise with it."""
    source, slicer = np.asarray(source, float), np.asarray(slicer, float)
    if source.size < 2 or np.ptp(source) <= 0 or not np.all(np.isfinite(slicer)):
        raise ValueError("no gain from a record without a spread of source levels")
    gain = float(np.polyfit(source, slicer, 1)[0])
    if not gain > 0:
        raise ValueError(f"the slicer input moves {gain:.3g} times the source")
    return gain


def shared_windows(windows):
    """The odd slicer's windows on a plan laid out for the even one (no lag), with a decision less a ramp.

    Its edges fall half a cycle after the even ones, so the last one of a ramp would fall on the
    turn, and its zero is read one edge earlier, before the input leaves zero.
    """
    zero, rising, falling = windows["zero"], windows["rising"], windows["falling"]
    return {"zero": (zero[0] - T8 / 4, zero[0] + T8 / 4), "rising": (rising[0] + T8 / 2, rising[1] - T8 / 4),
            "falling": (falling[0] + T8 / 2, falling[1] - T8 / 4)}


def stage_records(wave, windows, vdd, side, count=DECISIONS):
    """Slicer input at zero source and the rising and falling ramps' records (slicer, source, decisions) of one slicer."""
    zero = read_edges(wave, windows["zero"], 1, vdd, side)[0][0]
    return zero, read_edges(wave, windows["rising"], count, vdd, side), read_edges(wave, windows["falling"], count, vdd, side)


def judge(records, where, gain=True):
    """Threshold of one stage's records, with the rising and falling ramps of the next stage.

    The gain is fitted only on request (else None), because kickback scatters the slicer input
    of a narrow ramp enough to turn its slope.
    """
    zero, up, down = records
    try:
        offset, hysteresis = offset_from_ramps((up[0], up[2], up[1]), (down[0], down[2], down[1]), zero)
        up_flip = flip_point(up[1], up[2])
        down_flip = flip_point(down[1], down[2])
    except ValueError as error:
        kind = NoFlip if isinstance(error, NoFlip) else ValueError
        raise kind(f"{where}: {error}") from None
    if gain:
        gain = source_gain(np.concatenate([up[1], down[1]]), np.concatenate([up[0], down[0]]))
    margin = MARGIN * max(np.max(np.abs(np.diff(up[1]))), np.max(np.abs(np.diff(down[1]))))
    return (Threshold(offset, hysteresis, 0.5 * (up_flip + down_flip), gain),
            (up_flip - margin, up_flip + margin), (down_flip - margin, down_flip + margin))


class Slice:
    """One seed's slice (seed None for the nominal slice): its cells, corner and run folder."""

    def __init__(self, name, seed, netlist, corner, wire, folder):
        self.name = name
        self.cells, self.devices = mismatched_cells(netlist, seed)
        self.corner = corner
        self.wire = wire
        self.folder = Path(folder)
        self.vdd = spice.vdd(corner)
        self.retries = []

    def simulate(self, words, source_points, stop, label):
        raw = f"{self.name}_{label}.raw"
        body = self.cells + slice_body(words, source_points, stop, raw)
        spice.run(spice.deck(body, self.corner, self.wire, levels=[], title=f"slicer {self.name} {label}"),
                  self.folder, f"{self.name}_{label}")
        return spice.read_raw(self.folder / raw)

    def offset(self, side, words, label, centre=0.0, span=FULL_RANGE, stages=STAGES, ramps=None, gain=None):
        """Threshold of one slicer at the slicer input with the DACs at words (even, odd), from rising
        and falling ramps zooming in from centre +- span at the source, or from ramps (rising, falling)
        that an earlier stage left, with its gain.

        The threshold is the slicer input at the flip less the slicer input at zero source, so it
        holds the preamp's own offset times its gain as well as the slicer's. The source at the flip
        and the first stage's gain from source to slicer input come with it, to place later ramps.
        """
        rising, falling = ramps or ((centre - span, centre + span), (centre - span, centre + span))
        for stage in range(stages):
            points, windows, stop = ramp_plan(rising, (falling[1], falling[0]), LAG[side])
            wave = self.simulate(words, points, stop, f"{side}_{label}{stage}")
            where = f"seed {self.name}, {side} slicer, words {words}, {label}{stage}"
            found, rising, falling = judge(stage_records(wave, windows, self.vdd, side), where, gain is None)
            gain = gain or found.gain
        return found._replace(gain=gain)

    def both(self, words, label, centre, span, gain=True):
        """One stage that both slicers read, on ramps laid out for the even one: each slicer's
        threshold with its next stage's ramps (rising, falling)."""
        rising = (centre - span, centre + span)
        points, windows, stop = ramp_plan(rising, (rising[1], rising[0]))
        wave = self.simulate(words, points, stop, f"both_{label}0")
        result = {}
        for side, plan, count in (("even", windows, DECISIONS), ("odd", shared_windows(windows), DECISIONS - 1)):
            found, up, down = judge(stage_records(wave, plan, self.vdd, side, count),
                                    f"seed {self.name}, {side} slicer, words {words}, both_{label}0", gain)
            result[side] = (found, (up, down))
        return result

    def placed(self, side, words, label, centre, span, gain=None):
        """offset on one stage placed around an expected flip, on wider ramps when the flip lies outside
        (gain False to fit none)."""
        attempts = [(label, centre, span, 1), (f"{label}retry", centre, RETRY_WIDTH * span, RETRY_STAGES),
                    (f"{label}wide", 0.0, END_RANGE, STAGES)]
        for number, (name, middle, width, stages) in enumerate(attempts):
            try:
                return self.offset(side, words, name, middle, width, stages, gain=gain)
            except NoFlip:
                if number == len(attempts) - 1:
                    raise
                self.retries.append(name)


# Trim tables

def first_stages(part):
    """Both slicers' first stage at word 64 from one deck, on the full ramps."""
    try:
        return part.both((MID_WORD, MID_WORD), "untrimmed", 0.0, FULL_RANGE)
    except NoFlip:
        part.retries.append("both_untrimmed")
        return {side: (None, None) for side in SIDES}


def transfer(part, side, step_mv, first):
    """One slicer's thresholds at TABLE_WORDS, the other slicer at the same word, from the middle out.

    first is the slicer's first stage at word 64 from first_stages (None to start it alone), and step_mv
    the trim step that places the ramps of words 32 and 96, in mV at the slicer input.
    """
    found, ramps = first
    if found is None:
        middle = part.offset(side, (MID_WORD, MID_WORD), "untrimmed", 0.0, END_RANGE, STAGES)
    else:
        middle = part.offset(side, (MID_WORD, MID_WORD), "untrimmed_zoom", stages=UNTRIMMED_STAGES - 1,
                             ramps=ramps, gain=found.gain)
    table = {MID_WORD: middle}
    for word in (32, 96):
        centre = middle.source + 1e-3 * step_mv * (word - MID_WORD) / middle.gain
        table[word] = part.placed(side, (word, word), f"word{word}_", centre, TABLE_SPAN)
    inner = sorted(table)
    bend = np.polyfit(inner, [table[word].source for word in inner], 2)
    for word in (0, WORDS - 1):
        table[word] = part.placed(side, (word, word), f"word{word}_", float(np.polyval(bend, word)), END_SPAN)
    return [table[word] for word in TABLE_WORDS]


def table_source(words, points, word):
    """Source at the flip at one word, interpolated along a table's points."""
    return float(np.interp(word, words, [point.source for point in points]))


def worst_of_sides(levels):
    """Name and value of the largest magnitude over both slicers of every seed, {seed: (even, odd)}."""
    if not levels:
        raise ValueError("no seeds to pick a worst from")
    flat = {}
    for name, pair in levels.items():
        if not isinstance(pair, (tuple, list)) or len(pair) != len(SIDES):
            raise ValueError(f"seed {name} needs one value a slicer, not {pair!r}")
        flat.update({f"{name} {side}": value for side, value in zip(SIDES, pair)})
    return worst(flat)


def run_chain(job):
    return transfer(*job)


def residual_job(job):
    """Both slicers' residuals at the logic's words, from one deck where their expected flips lie close."""
    part, words, centres = job
    label = f"trimmed{words[0]}_{words[1]}_"
    apart = abs(centres[0] - centres[1]) / 2
    if apart < RESIDUAL_SPAN:
        try:
            result = part.both(words, label, float(np.mean(centres)), RESIDUAL_SPAN + apart, gain=False)
            return tuple(result[side][0] for side in SIDES)
        except NoFlip:
            part.retries.append(f"both_{label}")
    return tuple(part.placed(side, words, label, centre, RESIDUAL_SPAN, gain=False)
                 for side, centre in zip(SIDES, centres))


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
    parts = [Slice(name, seed, netlist, corner, args.wire, folder) for name, seed in SEEDS[:args.seeds]]
    if not parts:
        raise ValueError("no seeds to run")

    # each slicer's trim table, the threshold at word 64 first
    step_mv = CORNERS[corner]["trim_range_mv"] / 63.5
    firsts = run_pool(first_stages, parts)
    chains = run_pool(run_chain, [(part, side, step_mv, first[side]) for part, first in zip(parts, firsts)
                                  for side in SIDES])
    tables = {part.name: dict(zip(SIDES, chains[2 * index:2 * index + 2])) for index, part in enumerate(parts)}
    middle = TABLE_WORDS.index(MID_WORD)
    untrimmed = {name: tuple(1e3 * table[side][middle].level for side in SIDES) for name, table in tables.items()}
    spans = [1e3 * (table[side][-1].level - table[side][0].level) / 2 for table in tables.values() for side in SIDES]
    trim_range_mv = float(np.mean(spans))
    if not trim_range_mv > 0:
        raise ValueError(f"the trim range is {trim_range_mv:.4g} mV")

    # One logic run on the tables, seeds on lanes 0 to 7 and again on lanes 8 to 15
    figures = [{"trim_words": list(TABLE_WORDS),
                **{f"threshold_{side}_mv": [1e3 * point.level for point in table[side]] for side in SIDES}}
               for table in tables.values()]
    logic = logic_codes(plant_figures.slicer_plant(corner, trim_range_mv, [figures[lane % len(figures)]
                                                                           for lane in range(LANES)]),
                        folder / "logic")
    lanes = dict(zip(tables, logic["lanes"]))

    # residual at the codes, both DACs set as the logic left them
    jobs = []
    for part in parts:
        lane = lanes[part.name]
        words = (ladder_word(lane["trim_even"]), ladder_word(lane["trim_odd"]))
        centres = [table_source(TABLE_WORDS, tables[part.name][side], word) for side, word in zip(SIDES, words)]
        jobs.append((part, words, centres))
    residuals = run_pool(residual_job, jobs)
    trimmed = {part.name: tuple(1e3 * found.level for found in pair) for part, pair in zip(parts, residuals)}

    print("seed names: " + ", ".join(f"{name} ({seed})" for name, seed in SEEDS[:args.seeds]))
    print(f"seeds = {len(parts)}")
    print(f"slicers = {len(SIDES) * len(parts)}")
    print(f"offset_untrimmed_mv = {abs(worst_of_sides(untrimmed)[1]):.4g}")
    print(f"offset_trimmed_mv = {abs(worst_of_sides(trimmed)[1]):.4g}")
    print(f"worst_trimmed: {worst_of_sides(trimmed)[0]}")
    print(f"trim_range_mv = {trim_range_mv:.4g}")
    print(f"trim_range_min_mv = {min(spans):.4g}")
    for name, table in tables.items():
        lane = lanes[name]
        codes = {"even": lane["trim_even"], "odd": lane["trim_odd"]}
        for index, side in enumerate(SIDES):
            print(f"offset_untrimmed_mv_{name}_{side} = {untrimmed[name][index]:.4g}")
            print(f"offset_trimmed_mv_{name}_{side} = {trimmed[name][index]:.4g}")
            print(f"code_{name}_{side} = {codes[side]}")
            print(f"ladder_word_{name}_{side} = {ladder_word(codes[side])}")
            print(f"hysteresis_mv_{name}_{side} = {1e3 * table[side][middle].hysteresis:.4g}")
            for word, point in zip(TABLE_WORDS, table[side]):
                print(f"threshold_mv_{name}_{side}_word{word} = {1e3 * point.level:.4g}")
        print(f"lane_state_{name} = {lane['state']}")
        print(f"lane_cause_{name} = {lane['cause']}")
    saturated = [f"{name} {side}" for name, lane in lanes.items() for side in SIDES
                 if lane[f"trim_{side}"] & 0x3F == 0x3F]
    print(f"saturated_codes = {len(saturated)}")
    if saturated:
        print("saturated: " + ", ".join(saturated))
    print(f"lanes_ready = {sum(lane['ready'] for lane in logic['lanes'])}")
    print(f"lanes_not_ready = {sum(not lane['ready'] for lane in logic['lanes'])}")
    print(f"devices_mismatched = {parts[0].devices}")
    print(f"ramp_retries = {sum(len(part.retries) for part in parts)}")
    faults = cal_faults.fault_figures([level for pair in untrimmed.values() for level in pair], trim_range_mv,
                                      len(parts))
    for key, value in faults.items():
        print(f"{key} = {value if isinstance(value, int) else f'{value:.4g}'}")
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
