#!/usr/bin/env python3
"""Transistor lane bench: PRBS7 through serialiser, driver, channel, receiver and deserialiser across a burst, an idle and a wake."""

import argparse
import os
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

UI = 62.5e-12
T8, T4, T2 = 2 * UI, 4 * UI, 8 * UI
RATE = 1 / UI

CHANNELS = {
    "long": {"subckt": "channel_7db", "flight": 180e-12},
    "short": {"subckt": "channel_2db", "flight": 50e-12},
}


@dataclass
class Plan:
    """Bench time line, all in seconds, on the 2 GHz grid of the bench phases."""

    flight: float
    idle: float = 1e-6
    running_idle: float = 10e-9
    # The phases run from the start, so the serialiser's latches are flushed within the first
    # nanosecond. The loop still starts from an operating point whose tail gate is railed.
    first_release: float = 0.0
    first_bits: int = 200
    wake_bits: int = 300
    pace: float = 2e-12
    coarse: float = 100e-12
    data_seed: int = 0x7F
    first_only: bool = False
    times: dict = field(default_factory=dict)

    def __post_init__(self):
        t = self.times
        t["release1"] = self.first_release
        t["gate"] = t["release1"] + self.first_bits * UI
        t["off"] = t["gate"] + 2 * T2
        t["park"] = t["off"] + 2 * T2
        t["wake"] = t["off"] + self.idle
        t["unpark"] = t["wake"] - self.running_idle
        t["rx_on"] = t["wake"] + self.flight
        t["release2"] = t["wake"] + 8 * UI
        t["end"] = t["release2"] + (self.wake_bits + 64) * UI
        self.windows = [(0.0, t["park"]), (t["unpark"], t["end"])]
        if self.first_only:
            t["end"] = t["gate"] + 2 * T2
            self.windows = [(0.0, t["end"])]

    def running(self, moment):
        return any(start <= moment <= stop for start, stop in self.windows)


# Bench waveforms

def pwl(points):
    """PWL text from (time, volts) pairs, dropping repeats so ngspice gets no zero-length steps."""
    kept = []
    for moment, volts in points:
        if kept and moment <= kept[-1][0] + 1e-15:
            continue
        kept.append((moment, volts))
    return "pwl(" + " ".join(f"{moment:.6e} {volts:.5g}" for moment, volts in kept) + ")"


def clock_points(plan, period, delay, vdd, edge=12e-12):
    """A bench phase that runs inside the plan's windows and is parked low between them."""
    points = [(0.0, 0.0)]
    for start, stop in plan.windows:
        first = int(np.ceil((start - delay) / period))
        last = int(np.floor((stop - delay) / period))
        for cycle in range(max(first, 0), last):
            rise = delay + cycle * period
            fall = rise + period / 2
            points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return points


def step_points(levels, vdd, edge=20e-12):
    """A logic control from (time, level) changes."""
    points = [(0.0, levels[0][1] * vdd)]
    for moment, level in levels[1:]:
        points += [(moment, points[-1][1]), (moment + edge, level * vdd)]
    return points


def data_points(plan, bits_of_slot, line, launch, vdd, invert=False, edge=15e-12):
    """One line of the 16:8 logic: a new bit at each running 2 GHz rising edge plus the launch delay."""
    points = []
    value = None
    slot = 0
    while True:
        moment = slot * T2 + launch
        if moment > plan.times["end"]:
            break
        if plan.running(slot * T2):
            bit = bits_of_slot(slot)[line] ^ invert
            level = bit * vdd
            if value is None:
                points.append((0.0, level))
            elif level != value:
                points += [(moment, value), (moment + edge, level)]
            value = level
        slot += 1
    return points


def pace_points(plan):
    """Breakpoints every plan.pace while the lane runs, none while it idles, so the idle takes coarse steps."""
    points, level = [], 0.0
    for start, stop in plan.windows:
        for moment in np.arange(start, stop, plan.pace):
            points.append((moment, level))
            level = 1e-3 - level
    return points


# Serialiser timing: bench phase delays and the serial order of the eight 2 GHz lines
TX_TIMING = {"ck2": 0.0, "ck4": 30e-12, "ck8": 50e-12, "launch": 20e-12, "order": list(range(8))}

# The receiver starts disabled so the operating point finds cml2cmos parked
RX_START = 100e-12

# The sequencer's clock-gate enable leaves its flop this long after the 2 GHz rising edge
EN_DELAY = 20e-12

SOURCE_OHMS = {"phase": 100, "data": 500, "control": 200, "code": 1000, "neighbour": 50}
NEIGHBOUR_SEEDS = (0x15, 0x2A, 0x33, 0x4C)
SAVED = [
    "v(die_tx)", "v(die_rx)", "i(vs_txd)", "i(vs_txc)", "i(vs_rxd)", "i(vs_rxc)",
    "v(padp)", "v(padn)", "v(ckpadp)", "v(ckpadn)", "v(rxp)", "v(rxn)",
    "v(xrx.dp)", "v(xrx.dn)", "v(xrx.ep)", "v(xrx.op)", "v(xrx.ck_e)", "v(xrx.ck_o)",
    "v(tx_en)", "v(ck_en)", "v(vdd_txd)",
    *[f"v(q{bit})" for bit in range(8)], "v(ck_word)",
]
SAVED_INSIDE = ["v(xtx.tailg)", "v(xtx.ctailg)", "v(xtx.xdrv.hdr)"]


class Stream:
    """The PRBS7 bit stream as the 16:8 logic presents it, one 8-bit word per 2 GHz slot."""

    def __init__(self, seed, slots):
        self.bits = measure.prbs7(8 * slots, seed)

    def word(self, slot):
        bits = self.bits[8 * slot:8 * slot + 8]
        return [int(bits[TX_TIMING["order"][line]]) for line in range(8)]


def neighbour_line(plan, seed, vcm, swing, name, node):
    """A neighbour pair's nearest line: 16 Gb/s PRBS7 of its own seed, idling and waking with the group."""
    bits = measure.prbs7(int(plan.times["end"] / UI) + 2, seed)
    points, level = [(0.0, vcm)], vcm
    for index, bit in enumerate(bits):
        moment = index * UI
        if moment > plan.times["end"]:
            break
        active = plan.times["release1"] <= moment <= plan.times["gate"] or moment >= plan.times["release2"]
        target = vcm + (swing if bit else -swing) if active else vcm
        if target != level:
            points += [(moment, level), (moment + 15e-12, target)]
            level = target
    return (f"v{name} {name}_s 0 {pwl(points)}\n"
            f"r{name} {name}_s {node} {SOURCE_OHMS['neighbour']}\n")


def code_ties(levels, names, supply):
    """Static code inputs, each tied high or low through the code source resistance."""
    return [f"r{name} {name} {supply if levels[name] else '0'} {SOURCE_OHMS['code']}" for name in names]


def lane_deck(plan, channel, codes, vdd, stream, saved):
    t = plan.times
    lines = [f".include {spice.ROOT}/channel/{CHANNELS[channel]['subckt']}.sp",
             f".include {spice.ROOT}/channel/supply.sp"]

    # supplies, with fifteen neighbour lanes drawing what the simulated data lane draws
    lines += [
        "vboard_tx board_tx 0 {vdd}", "xpkg_tx board_tx die_tx 0 pkg_supply",
        "vs_txd die_tx vdd_txd 0", "vs_txc die_tx vdd_txc 0", "fnb_tx die_tx 0 vs_txd 15",
        "vboard_rx board_rx 0 {vdd}", "xpkg_rx board_rx die_rx 0 pkg_supply",
        "vs_rxd die_rx vdd_rxd 0", "vs_rxc die_rx vdd_rxc 0", "fnb_rx die_rx 0 vs_rxd 15",
    ]

    # bench phases
    for name, period in (("ck2", T2), ("ck4", T4), ("ck8", T8)):
        points = clock_points(plan, period, TX_TIMING[name], vdd)
        lines += [f"v{name} {name}_s 0 {pwl(points)}", f"r{name} {name}_s {name}_in {SOURCE_OHMS['phase']}"]

    # 16:8 logic outputs, both polarities
    for line in range(8):
        for invert, suffix in ((False, ""), (True, "b")):
            points = data_points(plan, stream.word, line, TX_TIMING["launch"], vdd, invert)
            lines += [f"vd{line}{suffix} d{line}{suffix}_s 0 {pwl(points)}",
                      f"rd{line}{suffix} d{line}{suffix}_s d{line}{suffix} {SOURCE_OHMS['data']}"]

    # wake sequencer outputs
    controls = {
        "tx_en": [(0.0, 1), (t["off"], 0), (t["wake"], 1)],
        "tx_en_b": [(0.0, 0), (t["off"], 1), (t["wake"], 0)],
        "ck_en": [(0.0, 1), (t["gate"] + EN_DELAY, 0), (t["release2"] + EN_DELAY, 1)],
        "rx_en": [(0.0, 0), (RX_START, 1), (t["off"], 0), (t["rx_on"], 1)],
    }
    for name, levels in controls.items():
        lines += [f"v{name}_s {name}_s 0 {pwl(step_points(levels, vdd))}",
                  f"r{name} {name}_s {name} {SOURCE_OHMS['control']}"]
    lines += code_ties(codes, list(codes), "vdd_rxd")

    # transmitter
    data_in = " ".join(f"d{line}" for line in range(8)) + " " + " ".join(f"d{line}b" for line in range(8))
    lines.append(f"xtx {data_in} ck2_in ck4_in ck8_in ck_en tx_en tx_en_b padp padn ckpadp ckpadn vdd_txd vdd_txc 0 lane_tx")

    # channels: data lane and clock lane each between two neighbour pairs
    vcm = 0.75 * vdd
    subckt = CHANNELS[channel]["subckt"]
    lines += [f"xchd na1 padp padn na2 fa1 rxp rxn fa2 0 {subckt}",
              f"xchc nc1 ckpadp ckpadn nc2 fc1 rxcp rxcn fc2 0 {subckt}"]
    for index, (near, far) in enumerate((("na1", "fa1"), ("na2", "fa2"), ("nc1", "fc1"), ("nc2", "fc2"))):
        lines.append(neighbour_line(plan, NEIGHBOUR_SEEDS[index], vcm, 0.075, f"nb{index}", near))
        lines += [f"rt{far} {far} ct{far} 50", f"ct{far} ct{far} 0 2p"]

    # receiver, with the fifteen other lanes' deskew inputs and the group wire on the distribution
    trims = " ".join(f"te{bit}" for bit in range(7)) + " " + " ".join(f"to{bit}" for bit in range(7))
    rest = " ".join(f"dcc{bit}" for bit in range(4)) + " " + " ".join(f"sk{bit}" for bit in range(6))
    words = " ".join(f"q{bit}" for bit in range(8))
    lines.append(f"xrx rxp rxn rxcp rxcn rx_en {trims} {rest} {words} ck_word ck16 ck16b vdd_rxd vdd_rxc 0 lane_rx")
    lines += [f"cload16 ck16 0 {{{DIST_LOAD}*cscale}}", f"cload16b ck16b 0 {{{DIST_LOAD}*cscale}}"]
    for bit in range(8):
        lines.append(f"cq{bit} q{bit} 0 1f")
    lines.append("cckw ck_word 0 1f")

    # step pacing: breakpoints while running, coarse steps through the parked idle
    lines += [f"vpace pace 0 {pwl(pace_points(plan))}", "rpace pace 0 1meg"]

    # ASAP7 nodes hold far less charge than ngspice's default charge tolerance
    lines += [".options method=gear reltol=1e-3 chgtol=1e-18",
              ".control", "save " + " ".join(saved),
              f"tran 1p {t['end']:.6e} 0 {plan.coarse:.3e}",
              "write lane.raw", "rusage all", ".endc"]
    return "\n".join(lines)


# Load of fifteen lanes' two deskew-line inputs and the group wire on each distribution output
DIST_LOAD = "30*0.5f+20f"


# Deserialiser: q0..q7 are read this long after each rising edge of ck_word
WORD_READ_DELAY = 100e-12


def slicer_bits(wave, vdd, start, stop):
    """Each slicer decision with its sampling instant (the rising edge of its clock)."""
    instants, values = [], []
    for clock, decision in (("v(xrx.ck_e)", "v(xrx.ep)"), ("v(xrx.ck_o)", "v(xrx.op)")):
        edges = measure.edge_times(wave["time"], wave[clock], vdd / 2, "rising", start, stop)
        # the SR latch holds the decision until the next evaluation, so read it just before then
        reads = edges + T8 * 0.9
        keep = reads < wave["time"][-1]
        instants.append(edges[keep])
        values.append(measure.digitise(measure.sample(wave["time"], wave[decision], reads[keep]), vdd))
    order = np.argsort(np.concatenate(instants))
    return np.concatenate(instants)[order], np.concatenate(values)[order]


def word_bits(wave, vdd, start, stop):
    edges = measure.edge_times(wave["time"], wave["v(ck_word)"], vdd / 2, "rising", start, stop)
    reads = edges + WORD_READ_DELAY
    reads = reads[reads < wave["time"][-1]]
    words = np.array([measure.digitise(measure.sample(wave["time"], wave[f"v(q{bit})"], reads), vdd) for bit in range(8)]).T
    return measure.words_to_bits(words, list(range(8)))


def burst_figures(wave, plan, stream, vdd, release, enable, stop, words=True):
    """Alignment, errors, first good bit and eye of one burst."""
    instants, bits = slicer_bits(wave, vdd, enable, stop)
    sent = stream.bits
    first_slot_bit = max(int(round(release / UI)) - 64, 0)
    window = sent[first_slot_bit:]
    # the bits after the first-bit limit fix the lag, then every bit of the burst is judged against it
    half = int(np.searchsorted(instants, enable + 32 * UI))
    lag, _ = measure.align(bits[half:], window[half:], 96)
    expected = window[lag:lag + len(bits)]
    correct = bits == expected
    figures = {"slicer_lag": lag + first_slot_bit}
    if enable > 0:
        figures["first_bit_ui"] = measure.first_good_bit(enable, instants, correct, UI)

    # eye at the slicer input on the settled bits, and how far the sampling instant is from the best phase
    settled = instants >= enable + 64 * UI
    diff = wave["v(xrx.dp)"] - wave["v(xrx.dn)"]
    figures["eye_mv"] = 1e3 * measure.eye_height(measure.sample(wave["time"], diff, instants[settled]), expected[settled])
    offsets = np.linspace(-UI / 2, UI / 2, 41)
    inside = instants[settled][(instants[settled] + offsets[0] > wave["time"][0]) & (instants[settled] + offsets[-1] < wave["time"][-1])]
    inside_bits = expected[settled][(instants[settled] + offsets[0] > wave["time"][0]) & (instants[settled] + offsets[-1] < wave["time"][-1])]
    heights = measure.eye_scan(wave["time"], diff, inside, inside_bits, offsets)
    figures["best_phase_ps"] = 1e12 * measure.best_phase(offsets, heights)
    figures["best_eye_mv"] = 1e3 * float(np.max(heights))
    if not words:
        return figures

    # deserialiser words against the slicer decisions: word bit j is slicer decision j + word_lag
    received = word_bits(wave, vdd, enable, stop)
    middle = len(received) // 2
    found, _ = measure.align(received[middle:], bits[middle - 32:], 96)
    word_lag = found - 32
    index = np.arange(len(received)) + word_lag
    valid = (index >= 0) & (index < len(bits))
    judged = instants[index[valid]] >= enable + 32 * UI
    figures["errors"] = int(np.sum(received[valid][judged] != expected[index[valid]][judged]))
    figures["bits"] = int(np.sum(judged))
    figures["word_phase"] = int((first_slot_bit + lag + word_lag) % 8)

    return figures


SUPPLIES = (("v(die_tx)", "i(vs_txd)"), ("v(die_tx)", "i(vs_txc)"), ("v(die_rx)", "i(vs_rxd)"), ("v(die_rx)", "i(vs_rxc)"))


def supply_figures(wave, plan, vdd):
    t = plan.times
    time_axis = wave["time"]
    active = (t["release2"] + 64 * UI, t["end"])
    running_idle = (t["unpark"] + 1e-9, t["wake"] - 0.1e-9)
    parked_idle = (t["park"] + 100e-9, t["unpark"] - 1e-9)
    total = sum(wave[current] for _, current in SUPPLIES)
    figures = {}
    joules = measure.energy_per_bit(time_axis, [wave[current] for _, current in SUPPLIES],
                                    [wave[volts] for volts, _ in SUPPLIES], *active, RATE)
    figures["energy_pj"] = joules * 1e12
    active_current = measure.average(time_axis, total, *active)
    figures["active_ma"] = active_current * 1e3
    figures["idle_ua"] = measure.average(time_axis, total, *running_idle) * 1e6
    figures["idle_parked_ua"] = measure.average(time_axis, total, *parked_idle) * 1e6
    figures["idle_pct"] = measure.idle_percent(figures["idle_ua"] * 1e-6, active_current)
    droops = []
    for die in ("v(die_tx)", "v(die_rx)"):
        reference = measure.average(time_axis, wave[die], t["wake"] - 2e-9, t["wake"])
        droops.append(measure.droop(time_axis, wave[die], t["wake"], t["end"], reference))
    figures["droop_tx_mv"], figures["droop_rx_mv"] = droops[0] * 1e3, droops[1] * 1e3
    figures["droop_mv"] = max(droops) * 1e3

    # driver: the loads carry the tail current, the loop holds the pad CM at vref
    header = measure.average(time_axis, wave[HEADER_NODE], *active)
    pads = measure.average(time_axis, wave["v(padp)"] + wave["v(padn)"], *active)
    figures["header_drop_mv"] = (measure.average(time_axis, wave["v(vdd_txd)"], *active) - header) * 1e3
    figures["tail_ma"] = (2 * header - pads) / (50 * spice.CORNERS[spice.corner_name()]["rscale"]) * 1e3
    figures["pad_cm_mv"] = pads / 2 * 1e3
    window = (time_axis >= active[0]) & (time_axis <= active[1])
    diff = (wave["v(padp)"] - wave["v(padn)"])[window]
    figures["swing_mv"] = (np.percentile(diff, 99.5) - np.percentile(diff, 0.5)) * 1e3
    figures["tailg_mv"] = measure.average(time_axis, wave["v(xtx.tailg)"], *active) * 1e3
    return figures


HEADER_NODE = "v(xtx.xdrv.hdr)"


def code_levels(trim_even, trim_odd, dcc, skew):
    """Static logic levels of the receiver's codes: trims are sign and magnitude, the others binary."""
    levels = {}
    for prefix, code in (("te", trim_even), ("to", trim_odd)):
        magnitude = abs(code)
        for bit in range(6):
            levels[f"{prefix}{bit}"] = (magnitude >> bit) & 1
        levels[f"{prefix}6"] = int(code < 0)
    for bit in range(4):
        levels[f"dcc{bit}"] = (dcc >> bit) & 1
    for bit in range(6):
        levels[f"sk{bit}"] = (skew >> bit) & 1
    return levels


# Codes set by the bench until the logic's calibration and training engines supply them
DCC_MIDDLE = 8
APERTURE = 5e-12
CLOCK_AMPLITUDE = 0.035


def trim_fraction(corner, folder, code, cycles=12):
    """Share of ones from the even slicer, behind its preamp, with both pads held at vref."""
    levels = code_levels(code, 0, DCC_MIDDLE, 0)
    ties = "\n".join(code_ties(levels, [f"te{bit}" for bit in range(7)], "vdd"))
    reads = [(cycle + 1) * T8 + 0.8 * T8 for cycle in range(cycles)]
    body = f"""
vdd vdd 0 {{vdd}}
xref vdd vref vbias vdd 0 ref_gen
rpadp vref padp 50
rpadn vref padn 50
xpre padp padn vdd dp dn vbias vdd 0 preamp
{ties}
xtd te0 te1 te2 te3 te4 te5 te6 tp tn vdd 0 trim_dac
vck cks 0 pulse(0 {{vdd}} 50p 12p 12p {T8 / 2 - 12e-12:.4e} {T8:.4e})
xck0 cks ckm vdd 0 ckinv
xck1 ckm ck vdd 0 ckinv
xsa dp dn ck tp tn outp outn vdd 0 strongarm
.subckt ckinv a y vdd vss
np y a vdd vdd pmos_lvt nfin=4 l=20n
nn y a vss vss nmos_lvt nfin=4 l=20n
.ends ckinv
.tran 0.5p {reads[-1] + 10e-12:.4e}
""" + "\n".join(f".meas tran s{index} find v(outp) at={moment:.5e}" for index, moment in enumerate(reads))
    log = spice.run(spice.deck(body, corner, levels=[], title="trim search"), folder / "trim", f"trim_{code + 64}")
    values = spice.measures(log)
    samples = [values[f"s{index}"] for index in range(cycles)]
    return float(np.mean(measure.digitise(np.array(samples), spice.vdd(corner))))


def search_trim(corner, folder):
    """Binary search of the signed trim code at which the slicer's decisions turn over."""
    low, high = -63, 63
    low_share, high_share = trim_fraction(corner, folder, low), trim_fraction(corner, folder, high)
    if low_share == high_share:
        raise ValueError(f"trim search: the decisions do not move between codes -63 and 63 ({low_share})")
    rising = high_share > low_share
    while high - low > 1:
        middle = (low + high) // 2
        share = trim_fraction(corner, folder, middle)
        if (share > 0.5) == rising:
            high = middle
        else:
            low = middle
    return high if rising else low


def skew_delay(corner, folder, code):
    """Crossings of the clock preamp's output and rising edges of ck_e at one deskew code."""
    levels = code_levels(0, 0, DCC_MIDDLE, code)
    ties = "\n".join(code_ties(levels, [*(f"sk{bit}" for bit in range(6)), *(f"dcc{bit}" for bit in range(4))], "vdd"))
    body = f"""
vdd vdd 0 {{vdd}}
xref vdd vref vbias vdd 0 ref_gen
vinp inp 0 sin({{0.75*vdd}} {CLOCK_AMPLITUDE} 8g 0 0 0)
vinn inn 0 sin({{0.75*vdd}} {CLOCK_AMPLITUDE} 8g 0 0 180)
ven en_s 0 pwl(0 0 100p 0 120p {{vdd}})
ren en_s en 200
xpre inp inn en cp cn vbias vdd 0 preamp
{ties}
xc2c cp cn en dcc0 dcc1 dcc2 dcc3 ck ckb vdd 0 cml2cmos
xdist ck ckb ck16 ck16b vdd 0 clk_dist
cload16 ck16 0 {{{DIST_LOAD}*cscale}}
cload16b ck16b 0 {{{DIST_LOAD}*cscale}}
xdsk ck16 sk0 sk1 sk2 sk3 sk4 sk5 ckd vdd 0 deskew_line
xdskb ck16b sk0 sk1 sk2 sk3 sk4 sk5 ckdb vdd 0 deskew_line
xbuf ckd ckdb ck_e ck_o ck_div vdd 0 clk_buf
xse cp cn ck_e 0 0 ep en vdd 0 strongarm
xso cp cn ck_o 0 0 op on vdd 0 strongarm
cdiv ck_div 0 5f
.tran 0.5p 2.4n
.control
run
write skew.raw v(cp) v(cn) v(ck_e)
quit
.endc
"""
    run_folder = folder / "skew" / f"code_{code}"
    spice.run(spice.deck(body, corner, levels=[], title="deskew search"), run_folder, "skew")
    wave = spice.read_raw(run_folder / "skew.raw")
    vdd = spice.vdd(corner)
    crossings = measure.edge_times(wave["time"], wave["v(cp)"] - wave["v(cn)"] + vdd / 2, vdd / 2, "rising", 1.0e-9, 2.4e-9)
    edges = measure.edge_times(wave["time"], wave["v(ck_e)"], vdd / 2, "rising", 1.5e-9, 2.4e-9)
    if len(crossings) < 4 or len(edges) < 4:
        raise ValueError(f"deskew search: no clock at code {code}")
    return crossings, edges


def folded_delay(crossings, edges):
    """Delay from the latest crossing before each edge, folded into one UI."""
    delays = [edge - crossings[crossings < edge][-1] for edge in edges if np.any(crossings < edge)]
    return float(np.median(np.mod(delays, UI)))


def search_skew(corner, folder):
    """Deskew code that puts the slicer's sampling instant half a UI (plus the aperture) after a crossing."""
    # The line spans more than one clock period at tt and ss, so edges are paired over two half
    # spans, each shorter than a period, and the shifts added.
    crossings, first = skew_delay(corner, folder, 0)
    _, middle = skew_delay(corner, folder, 32)
    _, last = skew_delay(corner, folder, 63)
    shifts = []
    for early, late in ((first, middle), (middle, last)):
        pairs = [late[late >= edge][0] - edge for edge in early if np.any(late >= edge)]
        shifts.append(float(np.median(pairs)))
    span = sum(shifts)
    if min(shifts) < 0 or span <= 0:
        raise ValueError(f"deskew search: delay does not grow with code ({shifts})")

    # any extra delay that is a whole UI away from the wanted one will do, so take the one nearest mid-range
    wanted = np.mod(UI / 2 + APERTURE - folded_delay(crossings, first), UI)
    options = [shift for shift in wanted + UI * np.arange(0, 5) if shift <= span] or [wanted]
    shift = min(options, key=lambda value: abs(value - span / 2))
    estimate = int(np.clip(round(shift / span * 63), 0, 63))
    error = {}
    for code in sorted({estimate, max(estimate - 1, 0), min(estimate + 1, 63)}):
        crossings_code, edges = skew_delay(corner, folder, code)
        error[code] = abs(np.mod(folded_delay(crossings_code, edges) - UI / 2 - APERTURE + UI / 2, UI) - UI / 2)
    return int(min(error, key=error.get))


def search_codes(corner, folder, skew=None):
    trim = search_trim(corner, folder)
    return {"trim_even": trim, "trim_odd": trim, "dcc": DCC_MIDDLE,
            "skew": search_skew(corner, folder) if skew is None else skew}


def pace_check(args, folder, vdd):
    """The first burst at the bench's pace against a 0.5 ps pace: same decisions, eye within 1 mV."""
    codes = search_codes(args.corner, folder, args.skew)
    eyes = {}
    for pace in (0.5e-12, Plan(0).pace):
        plan = Plan(CHANNELS[args.channel]["flight"], pace=pace, first_only=True)
        stream = Stream(0x7F, int(plan.times["end"] / T2) + 8)
        body = lane_deck(plan, args.channel, code_levels(**codes), vdd, stream, SAVED + SAVED_INSIDE)
        name = f"pace_{pace * 1e12:g}ps"
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        spice.run(spice.deck(body, args.corner, title=name), folder / name, name, timeout=3 * 3600)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        wave = spice.read_raw(folder / name / "lane.raw")
        figures = burst_figures(wave, plan, stream, vdd, plan.times["release1"], 0.0, plan.times["gate"])
        eyes[pace] = figures["eye_mv"]
        print(f"pace_{pace * 1e12:g}ps_eye_mv = {figures['eye_mv']:.4g}")
        print(f"pace_{pace * 1e12:g}ps_errors = {figures['errors']}")
        print(f"pace_{pace * 1e12:g}ps_points = {len(wave['time'])}")
        print(f"pace_{pace * 1e12:g}ps_cpu_s = {cpu:.4g}")
    paces = sorted(eyes)
    print(f"pace_eye_difference_mv = {abs(eyes[paces[0]] - eyes[paces[1]]):.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--channel", choices=sorted(CHANNELS), default="long")
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--pace", type=float, default=None, help="largest step while running, seconds")
    parser.add_argument("--bits", type=int, default=None, help="bits after the wake")
    parser.add_argument("--idle", type=float, default=None, help="parked idle, seconds")
    parser.add_argument("--skew", type=int, default=None, help="deskew code instead of the search")
    parser.add_argument("--behavioural", action="store_true", help="the reference deck of ideal blocks")
    parser.add_argument("--pace-check", action="store_true", help="first burst at 0.5 ps against the bench pace")
    parser.add_argument("--reuse", action="store_true", help="judge the waveforms of the last run again")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    os.environ["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", args.corner)
    corner = args.corner
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "lane" / f"{args.channel}.{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.vdd(corner)
    plan = Plan(CHANNELS[args.channel]["flight"])
    if args.pace:
        plan.pace = args.pace
    if args.bits:
        plan.wake_bits = args.bits
    if args.idle:
        plan.idle = args.idle
    plan.__post_init__()

    if args.pace_check:
        pace_check(args, folder, vdd)
        return

    started = time.time()
    stream = Stream(0x7F, int(plan.times["end"] / T2) + 8)
    if args.behavioural:
        codes = {"trim_even": 0, "trim_odd": 0, "dcc": DCC_MIDDLE, "skew": 0}
        body = f".include {spice.ROOT}/benches/behavioural/lane_behavioural.sp\n" + lane_deck(plan, args.channel, code_levels(**codes), vdd, stream, SAVED)
        text = spice.deck(body, corner, levels=[], title=f"behavioural lane {args.channel} {corner}")
    else:
        codes = search_codes(corner, folder, args.skew)
        text = spice.deck(lane_deck(plan, args.channel, code_levels(**codes), vdd, stream, SAVED + SAVED_INSIDE), corner, title=f"lane {args.channel} {corner}")
    t = plan.times
    segments = {"first_burst": (0.0, t["park"]), "parked_idle": (t["park"], t["unpark"]),
                "running_idle": (t["unpark"], t["wake"]), "wake": (t["wake"], t["end"] + 1e-12)}
    if args.reuse:
        crossed, cpu = [], float("nan")
    else:
        _, crossed, cpu = spice.run_timed(text, folder, "lane", [stop for _, stop in segments.values()][:-1])
    spent = dict(zip(segments, np.diff([0.0, *[seconds for _, seconds in crossed], cpu])))
    wave = spice.read_raw(folder / "lane.raw")

    figures = {f"code_{name}": value for name, value in codes.items()}
    words = not args.behavioural
    # the first burst is judged up to the clock gating, after which its last word is cut short
    first = burst_figures(wave, plan, stream, vdd, t["release1"], 0.0, t["gate"], words)
    second = burst_figures(wave, plan, stream, vdd, t["release2"], t["wake"], t["end"], words)
    figures.update(second)
    if words:
        figures["first_burst_errors"] = first["errors"]
        figures["alignment_kept"] = int(first["word_phase"] == second["word_phase"])
        figures.update(supply_figures(wave, plan, vdd))

    # time points and CPU by segment
    for name, (start, stop) in segments.items():
        figures[f"points_{name}"] = int(np.sum((wave["time"] >= start) & (wave["time"] < stop)))
        figures[f"cpu_{name}_s"] = float(spent.get(name, float("nan")))
    figures["cpu_s"] = cpu
    figures["wall_s"] = time.time() - started

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"lane bench failed: {error}")
