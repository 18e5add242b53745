"""Slicer thresholds of the receive slice on transistors (preamp, trim DACs and both strongarms as in
lane_rx), and the slicer's figures for the logic's plant."""

import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import measure  # noqa: E402
import slots  # noqa: E402
import spice  # noqa: E402
from mismatch import mismatched_copies  # noqa: E402
from plant import LANES, trim_mv  # noqa: E402

T8 = 125e-12
FIRST_EDGE = 110e-12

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

# A threshold outside its placed ramp is found on two stages four times as wide, and failing
# that from zero on the wide ramps
RETRY_WIDTH = 4
RETRY_STAGES = 2
END_RANGE = 0.3

# Paired ramps give each slicer its own window on one deck, at 10 decisions a direction. A later
# stage's window reaches 0.75 of a step beyond the flips found, where the threshold lies within
# half a step.
PAIR_DECISIONS = 10
PAIR_MARGIN = 0.75

# Paired ramps read the input at zero at the first edge of each slicer, where it lies within
# 0.03 mV of the second edge's
PAIR_WARM_UP = 1

# On paired ramps the source holds each level until 20 ps after its slicer's edge, when the
# decision is made, and then moves to the other slicer's level in 10 ps, so the preamp has
# settled for about 30 ps before the next edge
HOLD_AFTER = 20e-12
MOVE_TIME = 10e-12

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


# Trim words

def code_levels(word):
    """Pin levels code0..code6 of a ladder word: 64 + m is +m, 63 - m is -m (code6 the sign)."""
    if not 0 <= word < WORDS:
        raise ValueError(f"trim word {word} is outside 0 to {WORDS - 1}")
    negative = word < MID_WORD
    magnitude = MID_WORD - 1 - word if negative else word - MID_WORD
    return [(magnitude >> bit) & 1 for bit in range(6)] + [int(negative)]


# Decks

def mismatched_cells(netlist, seed):
    """The slice's subcircuit copies drawn from seed, or free of mismatch when seed is None."""
    return mismatched_copies(netlist, [(name, f"{name}_{label}") for name, label in INSTANCES], seed)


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
crt_inp inp 0 {{1f*route*cscale}}
crt_inn inn 0 {{1f*route*cscale}}
{spice.wire_caps(["tep", "ten", "top", "ton", "outp", "outn", "oddp", "oddn"])}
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


def paired_levels(low, high, count=PAIR_DECISIONS):
    """Source levels of one slicer's paired ramps over (low, high): the rising and the falling one.

    The falling levels sit half a step between the rising ones, so the mean of the two flips is
    found to half a step.
    """
    if not np.isfinite(low) or not np.isfinite(high) or not high > low:
        raise ValueError(f"a paired ramp needs low below high, not {low!r} and {high!r}")
    if count < 2:
        raise ValueError(f"a paired ramp needs two decisions at least, not {count}")
    step = (high - low) / count
    rising = low + (np.arange(count) + 0.25) * step
    return rising, high - (np.arange(count) + 0.25) * step


def pair_plan(ramps):
    """Source points, each slicer's read windows and the stop time for paired ramps, {side: (rising, falling)}
    with the source level of each decision.

    The source sits at zero for each slicer's first edge, which gives its input at zero. One edge a
    slicer is left to settle on its first level, then its rising ramp and its falling one follow
    edge by edge. The source takes each slicer's level before that slicer's
    edge, so the levels alternate every half period.
    """
    count = len(ramps["even"][0])
    for side in SIDES:
        rising, falling = ramps[side]
        if len(rising) != count or len(falling) != count or count < 2:
            raise ValueError(f"the {side} ramps need {count} levels each and both slicers as many")
        if not np.all(np.isfinite(rising)) or not np.all(np.isfinite(falling)):
            raise ValueError(f"the {side} ramps hold NaN or infinite levels")
    first = PAIR_WARM_UP + 1
    points, windows = [(0.0, 0.0)], {}
    for index in range(first + 2 * count):
        for side in SIDES:
            rising, falling = ramps[side]
            if index < PAIR_WARM_UP:
                level = 0.0
            elif index < first + count:
                level = rising[max(index - first, 0)]
            else:
                level = falling[index - first - count]
            moment = edge(index) + LAG[side]
            points += [(moment - T8 / 2 + HOLD_AFTER + MOVE_TIME, float(level)), (moment + HOLD_AFTER, float(level))]
    for side in SIDES:
        lag = LAG[side]
        zero = edge(PAIR_WARM_UP - 1) + lag
        windows[side] = {"zero": (zero - T8 / 4, zero + T8 / 4),
                         "rising": (edge(first) + lag - T8 / 4, edge(first + count - 1) + lag + T8 / 4),
                         "falling": (edge(first + count) + lag - T8 / 4, edge(first + 2 * count - 1) + lag + T8 / 4)}
    return points, windows, edge(first + 2 * count - 1) + LAG["odd"] + 1.1 * T8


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

    def pair(self, words, windows, label, stages=1, gain=False):
        """Both slicers' thresholds at words (even, odd) from paired ramps on one deck a stage, each
        zooming in from its own window (low, high) at the source, {side: window}.

        A slicer without a flip in its window gets its NoFlip in place of a threshold, and its
        window stays as it was for the later stages. The first stage's gain is fitted on request.
        """
        windows, found = dict(windows), {}
        for stage in range(stages):
            ramps = {side: paired_levels(*windows[side]) for side in SIDES}
            points, reads, stop = pair_plan(ramps)
            wave = self.simulate(words, points, stop, f"pair_{label}{stage}")
            for side in SIDES:
                if isinstance(found.get(side), NoFlip):
                    continue
                where = f"seed {self.name}, {side} slicer, words {words}, pair_{label}{stage}"
                try:
                    result, up, down = judge(stage_records(wave, reads[side], self.vdd, side, PAIR_DECISIONS), where,
                                             gain and stage == 0)
                except NoFlip as error:
                    found[side] = error
                    continue
                found[side] = result._replace(gain=found[side].gain) if side in found else result
                flips = (0.5 * (up[0] + up[1]), 0.5 * (down[0] + down[1]))
                margin = PAIR_MARGIN * (windows[side][1] - windows[side][0]) / PAIR_DECISIONS
                windows[side] = (min(flips) - margin, max(flips) + margin)
        return found

    def placed(self, words, windows, label, stages=1, gain=False):
        """pair, with a slicer whose flip lies outside its window found again on wider windows.

        The retry takes a window four times as wide about the same middle on two stages, and the
        last try zooms in from the wide ramps around zero. A slicer already found keeps its
        threshold and ramps over the same window again beside the one that is retried.
        """
        attempts = [(label, 1, stages), (f"{label}retry", RETRY_WIDTH, RETRY_STAGES), (f"{label}wide", None, STAGES)]
        given, result = dict(windows), {}
        for name, width, count in attempts:
            trial = {}
            for side in SIDES:
                low, high = given[side]
                if side in result:
                    trial[side] = (low, high)
                elif width is None:
                    trial[side] = (-END_RANGE, END_RANGE)
                else:
                    middle, half = 0.5 * (low + high), 0.5 * width * (high - low)
                    trial[side] = (middle - half, middle + half)
            found = self.pair(words, trial, name, count, gain)
            for side in SIDES:
                if side not in result and not isinstance(found[side], NoFlip):
                    result[side] = found[side]
            missing = [side for side in SIDES if side not in result]
            if not missing:
                return result
            self.retries += [f"{side} {name}" for side in missing]
        raise found[missing[0]]


def run_pool(work, jobs):
    """work over jobs in order, on as many threads as there are simulator slots (benches/slots.py)."""
    pool = ThreadPoolExecutor(slots.count())
    try:
        return list(pool.map(work, jobs))
    finally:
        # A failed job ends the bench, so the jobs still waiting are not started
        pool.shutdown(wait=True, cancel_futures=True)


# Plant figures

def slicer_figures(corner, wire, folder):
    """Trim range and offset of the lane's slicer in the plant's terms, from single ramps on the even
    slicer of the nominal slice (no mismatch) at words 0, 127 and 64 (code +0), the odd one at 64."""
    nominal = Slice("nominal", None, spice.cells([]), corner, wire, folder)
    jobs = [(0, "low", END_RANGE), (WORDS - 1, "high", END_RANGE), (MID_WORD, "untrimmed", FULL_RANGE)]
    low, high, middle = run_pool(
        lambda job: nominal.offset("even", (job[0], MID_WORD), job[1], 0.0, job[2], STAGES).level, jobs)
    return plant_slicer(1e3 * low, 1e3 * high, 1e3 * middle)


def plant_slicer(low_mv, high_mv, threshold_mv):
    """The plant decides one when its offset lies above the trim, the slicer when its threshold lies
    below zero, and code +0 trims half a step, so the offset is that half step less the threshold."""
    trim_range_mv = (high_mv - low_mv) / 2
    if not trim_range_mv > 0 or not np.isfinite(threshold_mv):
        raise ValueError(f"slicer figures: trim range {trim_range_mv!r} mV, threshold {threshold_mv!r} mV")
    return {"trim_range_mv": trim_range_mv, "threshold_mv": threshold_mv,
            "offset_mv": trim_mv(0, trim_range_mv) - threshold_mv}


# Timing for the slicer bench's logic run. That bench judges offsets only, so any timing that trains will do.
SLICER_TIMING = {"ui_ps": 62.5, "slicer_noise_mv": 1.5, "jitter_ps": 1.0, "eye_half_width_ps": 16.0,
                 "dcc_step_ps": 2.3, "dcl_step_ps": 1.15}
SLICER_SKEW = {"skew_codes": [0, 32, 63], "skew_ps": [-20.0, 40.0, 100.0], "spacing_ps": 62.5}


def slicer_plant(corner, trim_range_mv, tables):
    """Plant of the slicer bench's logic run, one lane a trim table of both slicers (trim_words,
    threshold_even_mv and threshold_odd_mv, in mV at the slicer input).

    The plant's decisions follow the tables. Its offsets are the ones that give the same threshold
    at word 64 in equal steps, where code +0 trims half a step, for the lane figures that read them.
    """
    if len(tables) != LANES:
        raise ValueError(f"{len(tables)} trim tables for {LANES} lanes")
    zero = trim_mv(0, trim_range_mv)
    lanes = []
    for table in tables:
        words = table["trim_words"]
        if MID_WORD not in words:
            raise ValueError(f"trim words {words} miss word {MID_WORD}")
        middle = words.index(MID_WORD)
        lanes.append({"offset_even_mv": zero - table["threshold_even_mv"][middle],
                      "offset_odd_mv": zero - table["threshold_odd_mv"][middle],
                      "trim_words": list(words), "threshold_even_mv": list(table["threshold_even_mv"]),
                      "threshold_odd_mv": list(table["threshold_odd_mv"]), **SLICER_SKEW})
    return {"corner": corner, "trim_range_mv": trim_range_mv, **SLICER_TIMING, "lanes": lanes}
