#!/usr/bin/env python3
"""Transistor lane bench: PRBS7 through serialiser, driver, channel, receiver and deserialiser across an idle and a wake."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from multiprocessing import get_context
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import blocks  # noqa: E402
import lane_logic  # noqa: E402
from logic import BenchError  # noqa: E402
import measure  # noqa: E402
from plant_figures import (DCC_MIDDLE, DCL_MIDDLE, DIST_LOAD, code_levels, code_ties, eye_target,  # noqa: E402
                           find_codes, measure_plant, plant_lines, slicer_aperture)
from plant import LanePlant  # noqa: E402
import slots  # noqa: E402
import spice  # noqa: E402
from model import eye  # noqa: E402

UI = 62.5e-12
T8, T4, T2 = 2 * UI, 4 * UI, 8 * UI
RATE = 1 / UI

CHANNELS = {
    "long": {"subckt": "channel_7db", "flight": 180e-12},
    "short": {"subckt": "channel_2db", "flight": 50e-12},
}

# Bits after enable that the first-bit row allows, and UI after the last judged bit for the
# deserialiser to hand it out
JUDGE_FROM = 32
TAIL = 16

# The first burst's request, in UI of words. It is long enough for the logic's checker to lock on
# its words before the park, so that the checker counts what the wake does to the stream, and
# for the word search, which skips the deserialiser's first 12 bits. Its words are read until the
# receiver turns off, because the last decisions before the gating leave the deserialiser a word
# later.
FIRST_BITS = 160

# Hold between the end of a refresh and the wake in a run that ends its idle with a refresh
REFRESH_HOLD = 0.5e-6

# The clock gates release this many UI after the transmit enable, and the first burst after SETTLE
# is judged as if its enable came as long before its release
RELEASE_UI = 8

# A bit sent at UI index i reaches its slicer about this many UI after i*UI (one word in the
# serialiser, driver, flight, preamp), which places each run's judged bits in the PRBS
LATENCY_UI = 12


@dataclass(frozen=True)
class StepControl:
    """Integration method, tolerances and the step clamp inside the running windows."""

    method: str = "trap"
    clamp: float = 2e-12
    reltol: float = 1e-3
    chgtol: float = 1e-18
    trtol: float = 14
    solver: str = "sparse"

    def options(self):
        return f"method={self.method} reltol={self.reltol:g} chgtol={self.chgtol:g} trtol={self.trtol:g} {self.solver}"


# The bench's step control, chosen by the step check (make lane-step) against REFERENCE_STEP.
# KLU solves the same points in the same iterations as Sparse 1.3 and cuts a run's CPU by a fifth.
STEP = StepControl(solver="klu")
REFERENCE_STEP = StepControl(method="gear", clamp=0.5e-12, trtol=7)


@dataclass
class Plan:
    """One lane run's time line in seconds, on the 2 GHz grid of the bench phases.

    The loop settles from an operating point with the driver on and the phases parked. One run
    also carries a first burst, so the word boundary is compared across the wake.
    """

    flight: float
    settle: float = 200e-9
    first_bits: int = 0
    idle: float = 1e-6
    lead: float = 0.5e-9
    bits: int = 64
    shift: int = 0
    clamp: float = STEP.clamp
    coarse: float = 1e-9
    first_only: bool = False
    refresh: float = 0.0
    refresh_hold: float = REFRESH_HOLD
    times: dict = field(default_factory=dict)
    # the lane logic's own run that this plan follows (timeline), and how to run it again
    timeline: object = None
    logic_image: str = None
    logic_arguments: tuple = ()
    enables: dict = None

    def __post_init__(self):
        if self.first_bits % 8 or abs(round(self.settle / T2) * T2 - self.settle) > 1e-15:
            raise ValueError("the settle and the first burst must end on the 2 GHz grid")
        t = self.times
        t["release1"] = self.settle
        t["enable1"] = t["release1"] - RELEASE_UI * UI
        if self.first_bits:
            t["gate"] = t["release1"] + self.first_bits * UI
            t["off"] = t["gate"] + 2 * T2
            # the bench phases stop as the transmitter turns off, after its gates have parked
            t["park"] = t["off"]
        else:
            t["gate"] = t["off"] = t["park"] = self.settle
        t["wake"] = t["off"] + round(self.idle / T2) * T2
        if self.refresh:
            # the last refresh before the wake, then a short hold; with no hold the burst request
            # comes in the refresh's last cycle, and the wake takes the lane from it
            t["refresh_off"] = t["wake"] - round(self.refresh_hold / T2) * T2
            t["refresh_on"] = t["refresh_off"] - round(self.refresh / T2) * T2
            if t["refresh_on"] < t["park"] + 150e-9:
                raise ValueError("the idle must hold the refresh, the hold after it and 150 ns of parked idle")
        t["unpark"] = t["wake"] - self.lead
        t["rx_on"] = t["wake"] + self.flight
        t["release2"] = t["wake"] + RELEASE_UI * UI
        t["end"] = t["wake"] + (JUDGE_FROM + self.bits + TAIL) * UI
        self.windows = [(t["release1"] - self.lead, t["park"])] if self.first_bits else []
        self.windows.append((t["unpark"], t["end"]))
        if self.first_only:
            # Stop half a UI off every bench clock edge. Stops on the bench clocks' edges (the
            # park, a cycle after it, and a cycle and a half) ended in a last step of 1e-24 s.
            t["end"] = t["park"] + 1.5 * T2 + UI / 2
            self.windows = self.windows[:1]

    def running(self, moment):
        return any(start <= moment <= stop for start, stop in self.windows)

    def segments(self):
        t = self.times
        parts = {"settle": (0.0, t["release1"] - self.lead if self.first_bits else t["off"])}
        if self.first_bits:
            parts["first_burst"] = (t["release1"] - self.lead, t["park"])
        if self.first_only:
            return parts
        if self.refresh and self.refresh_hold:
            parts.update({"parked_idle": (t["park"], t["refresh_on"]), "refresh": (t["refresh_on"], t["refresh_off"]),
                          "hold": (t["refresh_off"], t["unpark"])})
        elif self.refresh:
            parts.update({"parked_idle": (t["park"], t["refresh_on"]), "refresh": (t["refresh_on"], t["unpark"])})
        else:
            parts["parked_idle"] = (t["park"], t["unpark"])
        parts.update({"running_idle": (t["unpark"], t["wake"]), "wake": (t["wake"], t["end"])})
        return parts


# Bench waveforms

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


def data_points(plan, bits_of_slot, line, launch, vdd, edge=15e-12):
    """One line of the 16:8 logic: a new bit at each running 2 GHz rising edge plus the launch delay."""
    points = []
    value = None
    slot = 0
    while True:
        moment = slot * T2 + launch
        if moment > plan.times["end"]:
            break
        if plan.running(slot * T2):
            level = bits_of_slot(slot)[line] * vdd
            if value is None:
                points.append((0.0, level))
            elif level != value:
                points += [(moment, value), (moment + edge, level)]
            value = level
        slot += 1
    return points


# Serialiser timing: bench phase delays and the serial order of the eight 2 GHz lines
TX_TIMING = {"ck2": 0.0, "ck4": 30e-12, "ck8": 50e-12, "launch": 20e-12, "order": list(range(8))}

# The receiver starts disabled so the operating point finds cml2cmos parked
RX_START = 100e-12

# The sequencer's clock-gate enable leaves its flop this long after the 2 GHz rising edge
EN_DELAY = 20e-12

SOURCE_OHMS = {"phase": 100, "data": 500, "control": 200, "neighbour": 50}
NEIGHBOUR_SEEDS = (0x15, 0x2A, 0x33, 0x4C)
SAVED = [
    "v(die_tx)", "v(die_rx)", "i(vs_txd)", "i(vs_txc)", "i(vs_rxd)", "i(vs_rxk)", "i(vs_rxc)",
    "v(padp)", "v(padn)", "v(rxp)", "v(rxn)", "v(rxcp)", "v(rxcn)",
    "v(xrx.dp)", "v(xrx.dn)", "v(xrx.ep)", "v(xrx.op)", "v(xrx.ck_e)", "v(xrx.ck_o)",
    "v(vdd_txd)", *[f"v(q{bit})" for bit in range(8)], "v(ck_word)", "v(ckpadp)", "v(ckpadn)",
    "v(xclock_rx.cp)", "v(xclock_rx.cn)", "v(xclock_rx.ck)", "v(ck16)", "v(xrx.ckd)",
]
SAVED_INSIDE = ["v(xtx.tailg)", "v(xtx.xdrv.hdr)"]


class Stream:
    """PRBS7 as the 16:8 logic presents it: bit i of the lane's UI grid is PRBS bit (i + shift) mod 127."""

    def __init__(self, seed, count, shift=0):
        base = measure.prbs7(measure.PRBS7_PERIOD, seed)
        self.pattern = (np.arange(count) + shift) % measure.PRBS7_PERIOD
        self.bits = base[self.pattern]

    def word(self, slot):
        bits = self.bits[8 * slot:8 * slot + 8]
        return [int(bits[TX_TIMING["order"][line]]) for line in range(8)]


# Bits ahead of the first byte through the gates in a line stream, where the first burst's bits
# are searched from (the tree sends the bits it held through the operating point first)
LINE_LEAD = 16


class LineStream:
    """The lane logic's bits in the order they go through the gates, LINE_LEAD unknown bits ahead.

    pattern holds each bit's PRBS7 pattern, or -1 for a bit outside the PRBS (idle, flush or
    framing words).
    """

    def __init__(self, timeline):
        bits, patterns = timeline.line()
        self.timeline = timeline
        self.bits = np.concatenate([np.zeros(LINE_LEAD, np.int8), bits])
        self.pattern = np.concatenate([np.full(LINE_LEAD, -1), patterns])
        self.data = np.concatenate([np.zeros(LINE_LEAD, bool), timeline.data_mask()])

    def word(self, slot):
        byte = self.timeline.slot(slot)
        return [(byte >> TX_TIMING["order"][line]) & 1 for line in range(8)]

    def start(self, release):
        """Line index of the first byte that goes through the gates opened at release."""
        rows = self.timeline.ck2
        gated = (rows[:, 0] > 0) & (rows[:, 2] == 1)
        after = np.flatnonzero(gated & (rows[:, 0] >= round(release / lane_logic.PS) - 1))
        if not len(after):
            raise ValueError(f"line stream: no byte goes through the gates after {release:.4g} s")
        return LINE_LEAD + 8 * int(np.count_nonzero(gated[:after[0]]))


def delayed(levels, delay):
    """A control's (time, level) changes, every change after the first moved by delay."""
    return [levels[0]] + [(moment + delay, level) for moment, level in levels[1:]]


def logic_plan(timeline, flight, bits, settle, idle=1e-6, coarse=Plan.coarse, refresh=0.0, refresh_hold=REFRESH_HOLD,
               image=None, arguments=()):
    """A plan whose times, bytes and enables are those of the lane logic's own run.

    The receive enables cross the sideband, so they reach the receive die one flight later.
    """
    spans = timeline.gate_spans()
    tx_en = timeline.changes("tx_en")
    rx_en = timeline.changes("rx_en")
    if tx_en[0][1] != 1 or rx_en[0][1] != 0:
        raise ValueError("logic plan: the run does not start with the driver on and the receiver off (REFRESH)")
    if not spans or spans[-1][1] is not None:
        raise ValueError("logic plan: the gates do not open for the last burst")
    first = spans[:-1]
    if len(first) > 1:
        raise ValueError(f"logic plan: {len(first)} bursts before the wake, expected at most one")
    gated = first[0][1] - first[0][0] if first else 0.0
    plan = Plan(flight, settle=settle, first_bits=int(round(gated / UI)), idle=idle, bits=bits, coarse=coarse,
                refresh=refresh, refresh_hold=refresh_hold)
    t = plan.times
    if first:
        t["release1"], t["gate"] = first[0]
        if abs(t["release1"] - settle) > 1e-15:
            raise ValueError(f"logic plan: the first release at {t['release1']:.6g} s is not the settle")
        t["enable1"] = t["release1"] - RELEASE_UI * UI
        start = t["gate"]
    else:
        start = settle
    offs = [moment for moment, level in tx_en[1:] if not level and moment >= start]
    wakes = [moment for moment, level in rx_en[1:] if level and moment > start]
    if not offs or not wakes:
        raise ValueError("logic plan: no park and wake after the first burst")
    t["off"] = t["park"] = offs[0]
    if not first:
        t["release1"] = t["gate"] = settle
    t["wake"] = wakes[-1]
    t["release2"] = spans[-1][0]
    if refresh:
        refreshes = [span for span in timeline.mode_spans(lane_logic.M_REFRESH) if span[0] > t["park"]]
        if not refreshes:
            raise ValueError("logic plan: no refresh in the idle")
        t["refresh_on"] = refreshes[0][0]
        t["refresh_off"] = refreshes[0][1] if refresh_hold else t["wake"]
    t["unpark"] = t["wake"] - plan.lead
    t["rx_on"] = t["wake"] + flight
    t["end"] = t["wake"] + (JUDGE_FROM + bits + TAIL) * UI
    plan.idle = t["wake"] - t["off"]
    plan.windows = [(t["release1"] - plan.lead, t["park"])] if first else []
    plan.windows.append((t["unpark"], t["end"]))
    plan.timeline, plan.logic_image, plan.logic_arguments = timeline, image, tuple(arguments)
    plan.enables = {
        "tx_en": tx_en,
        "ck_en": [(moment + EN_DELAY if moment else moment, level) for moment, level in timeline.changes("gate", "ck2")],
        "rx_en": delayed(rx_en, flight),
        "clock_tx_en": timeline.changes("clock_tx_en"),
        "clock_rx_en": delayed(timeline.changes("clock_rx_en"), flight),
    }
    return plan


def neighbour_line(plan, seed, vcm, swing, name, node):
    """A neighbour pair's nearest line: 16 Gb/s PRBS7 of its own seed, idling and waking with the group."""
    bits = measure.prbs7(int(plan.times["end"] / UI) + 2, seed)
    points, level = [(0.0, vcm)], vcm
    t = plan.times
    for index, bit in enumerate(bits):
        moment = index * UI
        if moment > t["end"]:
            break
        active = (plan.first_bits and t["release1"] <= moment <= t["gate"]) or moment >= t["release2"]
        target = vcm + (swing if bit else -swing) if active else vcm
        if target != level:
            points += [(moment, level), (moment + 15e-12, target)]
            level = target
    return (f"v{name} {name}_s 0 {spice.pwl(points)}\n"
            f"r{name} {name}_s {node} {SOURCE_OHMS['neighbour']}\n")


def controls(plan):
    t = plan.times
    release = [(t["release1"] + EN_DELAY, 1), (t["gate"] + EN_DELAY, 0)] if plan.first_bits else []
    refresh = [(t["refresh_on"], 1), (t["refresh_off"], 0)] if plan.refresh else []
    if plan.refresh and not plan.refresh_hold:
        # the driver is on from the refresh into the burst
        refresh = [(t["refresh_on"], 1)]
    enables = {
        "tx_en": [(0.0, 1), (t["off"], 0), *refresh, (t["wake"], 1)],
        "ck_en": [(0.0, 0), *release, (t["release2"] + EN_DELAY, 1)],
        "rx_en": [(0.0, 0), (RX_START, 1), (t["off"], 0), (t["rx_on"], 1)],
    }

    # the group's clock enables come from sources of their own, on the data lane's time line here
    for clock, data in (("clock_tx_en", "tx_en"), ("clock_rx_en", "rx_en")):
        enables[clock] = list(enables[data])
    return enables


def lane_deck(plan, channel, codes, vdd, stream, saved, step=STEP):
    t = plan.times
    lines = [f".include {spice.ROOT}/channel/{CHANNELS[channel]['subckt']}.sp",
             f".include {spice.ROOT}/channel/supply.sp"]

    # supplies, with fifteen neighbour lanes drawing what the simulated data lane draws
    # The receive lane has two pins, its data (vs_rxd) and its deskew line and splitter (vs_rxk),
    # and the group's clock part a third (vs_rxc), so sixteen lines and splitters start at once.
    # The neighbours' lines and splitters are held out of the operating point and ramp in over
    # the settle's first nanosecond. As a current-controlled source from the start they lost the
    # operating point at tt and ff in gmin and source stepping, singular in the deskew line.
    lines += [
        "vboard_tx board_tx 0 {vdd}", "xpkg_tx board_tx die_tx 0 pkg_supply",
        "vs_txd die_tx vdd_txd 0", "vs_txc die_tx vdd_txc 0", "fnb_tx die_tx 0 vs_txd 15",
        "vboard_rx board_rx 0 {vdd}", "xpkg_rx board_rx die_rx 0 pkg_supply",
        "vs_rxd die_rx vdd_rxd 0", "vs_rxk die_rx vdd_rxk 0", "vs_rxc die_rx vdd_rxc 0",
        "fnb_rx die_rx 0 vs_rxd 15", "bnb_rxk die_rx 0 i=15*i(vs_rxk)*min(time/1e-9, 1)",
    ]

    # bench phases
    for name, period in (("ck2", T2), ("ck4", T4), ("ck8", T8)):
        points = clock_points(plan, period, TX_TIMING[name], vdd)
        lines += [f"v{name} {name}_s 0 {spice.pwl(points)}", f"r{name} {name}_s {name}_in {SOURCE_OHMS['phase']}"]

    # 16:8 logic outputs
    for line in range(8):
        points = data_points(plan, stream.word, line, TX_TIMING["launch"], vdd)
        lines += [f"vd{line} d{line}_s 0 {spice.pwl(points)}", f"rd{line} d{line}_s d{line} {SOURCE_OHMS['data']}"]

    # wake sequencer outputs
    for name, levels in (plan.enables or controls(plan)).items():
        lines += [f"v{name}_s {name}_s 0 {spice.pwl(step_points(levels, vdd))}",
                  f"r{name} {name}_s {name} {SOURCE_OHMS['control']}"]
    lines += code_ties(codes, list(codes), "vdd_rxd")

    # transmitter
    data_in = " ".join(f"d{line}" for line in range(8))
    lines.append(f"xtx {data_in} ck2_in ck4_in ck8_in ck_en tx_en padp padn ckq ckqb vdd_txd 0 lane_tx")
    lines.append("xclock_tx ckq ckqb ck_en clock_tx_en ckpadp ckpadn vdd_txc 0 clock_tx")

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
    rest = " ".join(f"sk{bit}" for bit in range(6)) + " " + " ".join(f"dcl{bit}" for bit in range(5))
    words = " ".join(f"q{bit}" for bit in range(8))
    duty = " ".join(f"dcc{bit}" for bit in range(4))
    lines.append(f"xclock_rx rxcp rxcn clock_rx_en {duty} ck16 vdd_rxc 0 clock_rx")
    lines.append(f"xrx rxp rxn rx_en {trims} {rest} {words} ck_word ck16 vdd_rxd vdd_rxk 0 lane_rx")
    lines.append(f"cload16 ck16 0 {{{DIST_LOAD}}}")
    for bit in range(8):
        lines.append(f"crt_q{bit} q{bit} 0 {{1f*route*cscale}}")
    lines.append("crt_ck_word ck_word 0 {1f*route*cscale}")

    # Steps come from error control, clamped inside the running windows by the runner. ASAP7
    # nodes hold far less charge than ngspice's default charge tolerance. KLU can't find this
    # lane's operating point on its own (singular matrix, also with rshunt), so the guesses are
    # solved with Sparse 1.3 and KLU starts from their nodesets.
    # Switched-capacitor plates and dynamic flip-flop nodes have no DC path, and the OSDI model
    # adds no gmin, so the operating point fails without rshunt. At 1 Gohm it moves the held tail
    # gate by under 1 mV, where 100 Mohm moved it by 7 mV.
    # The loops' reservoirs start near the settled tail gate. Without this guess the 2 dB lane's
    # first run at tt lost its operating point in gmin and source stepping.
    # The deskew line's gate-load devices have source, drain and body on one rail, so their
    # internal drain and thermal nodes carry almost no conductance at the low end of gmin
    # stepping, and Sparse 1.3 refused them as pivots below its default pivtol of 1e-13. Every
    # run also starts from a guess (with_guess).
    reservoir = f"{0.59 * vdd:.4g}"
    lines.append(f".nodeset v(xtx.xcm.reservoir)={reservoir} v(xclock_tx.xcmc.reservoir)={reservoir}")
    lines += [f".options {step.options()} rshunt=1e9 pivtol=1e-20",
              ".control", "save " + " ".join(saved),
              f"tran 1p {t['end']:.6e} 0 {plan.coarse:.3e}",
              "write lane.raw", "rusage all", ".endc"]
    return "\n".join(lines)


# The lane's operating point with a 1 Gohm shunt sits on a knife edge: gmin and source stepping
# failed at one corner or another with every other solver setting tried. With a 100 Mohm shunt
# it converges at most codes, and from that solution as a starting guess the deck's own operating
# point is found in plain Newton steps, in a few seconds. At tt with deskew code 14 the 100 Mohm
# point failed as well, after 7 minutes of gmin and source stepping, where a 10 Mohm one converged
# in source stepping in 28 s and the 100 Mohm one from it in 3 s. So every guess steps from 10 Mohm.
GUESS_SHUNT = "rshunt=1e8"
LOW_SHUNT = "rshunt=1e7"
LANE_SHUNT = "rshunt=1e9"


def guess_deck(text, shunt=GUESS_SHUNT, raw="guess.raw"):
    """An operating-point-only copy of a lane deck with a larger shunt, writing every node."""
    if text.count(LANE_SHUNT) != 1:
        raise ValueError(f"operating point guess: the deck has {text.count(LANE_SHUNT)} '{LANE_SHUNT}', expected one")
    text = text.replace(LANE_SHUNT, shunt)
    text = re.sub(r"(?m)^(\.options .*) klu( |$)", r"\1 sparse\2", text)
    text, made = re.subn(r"(?ms)^\.control\b.*?^\.endc\b", f".control\nop\nwrite {raw} all\n.endc", text)
    if made != 1:
        raise ValueError(f"operating point guess: the deck has {made} control blocks, expected one")
    return text


def nodesets(solution, per_line=8):
    """.nodeset lines for every circuit node of an operating point, internal device nodes left out."""
    pairs = []
    for name, values in solution.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if name == "time" or name.startswith("i(") or "#" in node:
            continue
        value = float(values[0])
        if not np.isfinite(value):
            raise ValueError(f"operating point guess: node {node} is {value}")
        pairs.append(f"v({node})={value:.6g}")
    if not pairs:
        raise ValueError("operating point guess: no node voltages")
    return [".nodeset " + " ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line)]


def with_nodesets(text, lines):
    head, control, tail = text.partition("\n.control")
    if not control:
        raise ValueError("operating point guess: the deck has no control block")
    return head + "\n" + "\n".join(lines) + control + tail


def with_guess(text, folder):
    """The lane deck with a .nodeset of every node from its operating point at 100 Mohm, itself
    found from the one at 10 Mohm."""
    spice.run(guess_deck(text, LOW_SHUNT, "guess_low.raw"), folder, "guess_low")
    lower = nodesets(spice.read_raw(Path(folder) / "guess_low.raw"))
    spice.run(with_nodesets(guess_deck(text), lower), folder, "guess")
    return with_nodesets(text, nodesets(spice.read_raw(Path(folder) / "guess.raw")))


# A run judges about 64 bits, and a PRBS7 window that long is already unique within +-96 bits.
# The run that carries the first burst judges fewer bits after its wake, and its word search over
# 64 lags then keeps about 32 at the furthest lag, so its bursts are aligned on 24.
MIN_OVERLAP = 40
SHORT_BURST_OVERLAP = 24

# The first burst leaves too few decisions for a word search over four words either side. A word
# and a half either side still shows any shift of the word boundary across the wake, where the
# lag found at tt was one bit.
FIRST_WORD_SPAN = 12

# Deserialiser: q0..q7 are read this long after each rising edge of ck_word
WORD_READ_DELAY = 100e-12


def slicer_bits(wave, vdd, start, stop):
    """Each slicer decision with its sampling instant (the rising edge of its clock) and its slicer (0 even, 1 odd)."""
    instants, values, slicers = [], [], []
    for slicer, (clock, decision) in enumerate((("v(xrx.ck_e)", "v(xrx.ep)"), ("v(xrx.ck_o)", "v(xrx.op)"))):
        edges = measure.edge_times(wave["time"], wave[clock], vdd / 2, "rising", start, stop)
        # the SR latch holds the decision until the next evaluation, so read it just before then
        reads = edges + T8 * 0.9
        keep = reads < wave["time"][-1]
        instants.append(edges[keep])
        values.append(measure.digitise(measure.sample(wave["time"], wave[decision], reads[keep]), vdd))
        slicers.append(np.full(int(np.sum(keep)), slicer, dtype=np.int8))
    order = np.argsort(np.concatenate(instants), kind="stable")
    return np.concatenate(instants)[order], np.concatenate(values)[order], np.concatenate(slicers)[order]


def word_bits(wave, vdd, start, stop):
    edges = measure.edge_times(wave["time"], wave["v(ck_word)"], vdd / 2, "rising", start, stop)
    reads = edges + WORD_READ_DELAY
    reads = reads[reads < wave["time"][-1]]
    words = np.array([measure.digitise(measure.sample(wave["time"], wave[f"v(q{bit})"], reads), vdd) for bit in range(8)]).T
    return measure.words_to_bits(words, list(range(8)))


PAD_CLOCK_BIAS = 0.5

# phases at which the transistor eye's tallest point is sought for the model agreement
FINE_OFFSETS = np.linspace(-UI / 2, UI / 2, 201)


def pad_clock(wave, start, stop):
    """Rising and falling crossings of the forwarded clock at the receive pads."""
    diff = wave["v(rxcp)"] - wave["v(rxcn)"] + PAD_CLOCK_BIAS
    edges = [measure.edge_times(wave["time"], diff, PAD_CLOCK_BIAS, direction, start, stop)
             for direction in ("rising", "falling")]
    if min(len(found) for found in edges) < 8:
        raise ValueError(f"pad clock: {[len(found) for found in edges]} crossings between {start:.4g} and {stop:.4g} s")
    return edges


def clock_timing(wave, instants, slicers, enable, stop, early, settled):
    """Each slicer's sampling instants against the forwarded clock edge that made them.

    The even slicer samples on the pad clock's rising edges and the odd one on its falling edges.
    A slicer's first instant comes from the first edge of the forwarded clock's train, which sets
    the nominal delay that pairs every later instant with its edge. Returns the worst shift of an
    early delay from the settled delay, the worst shift of an early pad edge from the settled pad
    clock, and each slicer's settled delay, all in seconds.
    """
    pads = pad_clock(wave, max(enable - 1e-9, float(wave["time"][0])), stop)
    shifts, pad_shifts, delays = [], [], []
    for slicer, edges in enumerate(pads):
        mine = slicers == slicer
        train = measure.regular_train(edges, T8)
        nominal = instants[mine][0] - train[0]
        if not 0 < nominal < 1e-9:
            raise ValueError(f"clock timing: slicer {slicer}'s first instant lies {1e12 * nominal:.0f} ps "
                             "from the forwarded clock's first edge")
        delay, taken = measure.edge_delays(instants[mine], train, nominal, T8)
        shifts.append(measure.delay_shift(delay, early[mine], settled[mine]))
        phase = taken - T8 * np.round((taken - taken[0]) / T8)
        pad_shifts.append(measure.delay_shift(phase, early[mine], settled[mine]))
        delays.append(float(np.median(delay[settled[mine]])))
    return max(shifts, key=abs), max(pad_shifts, key=abs), delays


def burst_figures(wave, stream, vdd, release, enable, stop, words=True, min_overlap=None, record=None, word_span=32,
                  settled_ui=64, words_stop=None, aperture=None, first_slot_bit=None):
    """Alignment, errors, first good bit, eye and the PRBS7 patterns judged by each slicer in one burst.

    A record dict, when given, receives the settled bits' indices in the stream and their slicer-input samples.
    The deserialiser's words are searched within word_span bits either side of the slicer decisions,
    and read until words_stop (stop if None), because the last decisions of a burst leave the
    deserialiser a word later.
    The eye is taken on the decisions from settled_ui after enable. The settled sampling phase
    needs the slicer's aperture (s, positive when it samples ahead of its clock edge). The bits are
    searched in the stream from first_slot_bit, by default 64 bits ahead of the release's UI slot.
    """
    instants, bits, slicers = slicer_bits(wave, vdd, enable, stop)
    if first_slot_bit is None:
        first_slot_bit = max(int(round(release / UI)) - 64, 0)
    window = stream.bits[first_slot_bit:]
    # the bits after the first-bit limit fix the lag, then every bit of the burst is judged against it
    half = int(np.searchsorted(instants, enable + JUDGE_FROM * UI))
    min_overlap = min_overlap or MIN_OVERLAP
    lag, _ = measure.align(bits[half:], window[half:], 96, min_overlap)
    expected = window[lag:lag + len(bits)]
    patterns = stream.pattern[first_slot_bit + lag:first_slot_bit + lag + len(bits)]
    correct = bits == expected
    figures = {"slicer_lag": lag + first_slot_bit}
    if enable > 0:
        figures["first_bit_ui"] = measure.first_good_bit(enable, instants, correct, UI)
        data = getattr(stream, "data", None)
        if data is not None:
            # the first PRBS data bit decided after enable, the framing and flush bits before it aside
            indices = first_slot_bit + lag + np.arange(len(bits))
            carries = data[indices] & (instants >= enable)
            if not carries.any():
                raise ValueError("burst figures: no data bit decided after enable")
            first_data = instants[np.flatnonzero(carries)[0]]
            figures["first_data_bit_ui"] = max(figures["first_bit_ui"], float((first_data - enable) / UI))
        # sampling instants of the first bits against the settled ones: each against the forwarded
        # edge that made it, the forwarded edges themselves, and the instants on their own grid
        early = (instants >= enable) & (instants < enable + JUDGE_FROM * UI)
        late = instants >= enable + settled_ui * UI
        shift, pad_shift, delays = clock_timing(wave, instants, slicers, enable, stop, early, late)
        figures["sampling_shift_ui"] = shift / UI
        figures["pad_clock_shift_ui"] = pad_shift / UI
        figures["clock_path_delay_even_ps"], figures["clock_path_delay_odd_ps"] = (1e12 * delay for delay in delays)
        figures["sampling_shift_grid_ui"] = measure.sampling_shift(instants, slicers, T8, early, late) / UI

    # eye at the slicer input on the settled bits, and how far the sampling instant is from the best phase
    settled = instants >= enable + settled_ui * UI
    diff = wave["v(xrx.dp)"] - wave["v(xrx.dn)"]
    settled_samples = measure.sample(wave["time"], diff, instants[settled])
    figures["eye_mv"] = 1e3 * measure.eye_height(settled_samples, expected[settled])
    offsets = np.linspace(-UI / 2, UI / 2, 41)
    inside = (instants - UI / 2 > wave["time"][0]) & (instants + UI / 2 < wave["time"][-1]) & settled
    heights = measure.eye_scan(wave["time"], diff, instants[inside], expected[inside], offsets)
    figures["best_phase_ps"] = 1e12 * measure.best_phase(offsets, heights)
    figures["best_eye_mv"] = 1e3 * float(np.max(heights))
    # each slicer's settled instant against the best phase of its own eye
    best_samples = np.empty(np.count_nonzero(inside))
    for slicer, name in ((0, "even"), (1, "odd")):
        mine = inside & (slicers == slicer)
        own = measure.eye_scan(wave["time"], diff, instants[mine], expected[mine], offsets)
        figures[f"best_phase_{name}_ps"] = 1e12 * measure.best_phase(offsets, own)
        fine = measure.eye_scan(wave["time"], diff, instants[mine], expected[mine], FINE_OFFSETS)
        tallest = FINE_OFFSETS[int(np.argmax(fine))]
        best_samples[slicers[inside] == slicer] = measure.sample(wave["time"], diff, instants[mine] + tallest)
    if record is not None:
        # the model is judged on the same bits at the transistor eye's best phase of each slicer, and
        # on the same bits at the lane's own instants
        record["decided"] = first_slot_bit + lag + np.flatnonzero(inside)
        record["samples"] = measure.sample(wave["time"], diff, instants[inside])
        record["best_samples"] = best_samples
        record["slicers"] = slicers[inside]
    figures["best_phase_worst_ps"] = max(figures["best_phase_even_ps"], figures["best_phase_odd_ps"], key=abs)
    # A slicer samples an aperture ahead of its clock edge (the strongarm deck's sweep), so its
    # instant lies on the best phase when that comes an aperture before the edge
    if aperture is not None:
        if not np.isfinite(aperture) or abs(aperture) > UI / 2:
            raise ValueError(f"burst figures: the slicer aperture {aperture!r} s is not a number within half a UI")
        figures["sampling_phase_error_ps"] = max((figures[f"best_phase_{name}_ps"] + 1e12 * aperture
                                                  for name in ("even", "odd")), key=abs)
    if not words:
        return figures, {}

    # deserialiser words against the slicer decisions: word bit j is slicer decision j + word_lag
    received = word_bits(wave, vdd, enable, stop if words_stop is None else words_stop)
    found, _ = measure.align(received[word_span:], bits, 2 * word_span, min_overlap)
    word_lag = found - word_span
    index = np.arange(len(received)) + word_lag
    valid = (index >= 0) & (index < len(bits))
    judged = index[valid][instants[index[valid]] >= enable + JUDGE_FROM * UI]
    figures["errors"] = int(np.sum(received[valid][instants[index[valid]] >= enable + JUDGE_FROM * UI] != expected[judged]))
    figures["bits"] = int(len(judged))
    figures["word_phase"] = int((first_slot_bit + lag + word_lag) % 8)
    # a bit outside the PRBS (pattern -1) reaches no pattern
    seen = {slicer: set(patterns[judged][slicers[judged] == slicer].tolist()) - {-1} for slicer in (0, 1)}
    return figures, seen


def sent_bits(wave, start, stop):
    """Bits at the transmit pads, one at each forwarded clock edge there, read half a UI after it."""
    clock = wave["v(ckpadp)"] - wave["v(ckpadn)"] + PAD_CLOCK_BIAS
    edges = np.sort(np.concatenate([measure.edge_times(wave["time"], clock, PAD_CLOCK_BIAS, direction, start, stop)
                                    for direction in ("rising", "falling")]))
    reads = edges + UI / 2
    reads = reads[reads < wave["time"][-1]]
    data = measure.sample(wave["time"], wave["v(padp)"] - wave["v(padn)"], reads)
    return reads, (data > 0).astype(np.int8)


def undecided_bits(wave, vdd, release, close, tail=0.5e-9, skip=16):
    """Bits sent after a release before the first one that a slicer decides: the lag of the burst's
    decisions behind the bits at the transmit pads, which both count one a forwarded clock edge.

    The pads are read until tail after the gates close, and the slicers 1.5 ns later still, while
    the last edges cross the receive clock path.
    """
    _, pads = sent_bits(wave, release, close + tail)
    _, decisions, _ = slicer_bits(wave, vdd, release, min(close + tail + 1.5e-9, float(wave["time"][-1]) - T8))
    count = min(len(decisions), len(pads)) - skip - 12
    if count < 32:
        raise ValueError(f"undecided bits: {len(decisions)} decisions and {len(pads)} sent bits after "
                         f"{release:.4g} s, too few to align")
    lag, errors = measure.align(decisions[skip:skip + count], pads[skip:], 12, count - 12)
    return lag, errors, len(decisions), len(pads)


def logic_figures(wave, plan, vdd, folder):
    """The lane logic's checker on the transistor words: the deserialiser's bytes at each word clock
    edge go back into the logic's receive path on its own time line (benches/lane_logic.py)."""
    timeline = plan.timeline
    end = plan.times["end"]
    edges = measure.edge_times(wave["time"], wave["v(ck_word)"], vdd / 2, "rising", 0.0, end)
    reads = edges + WORD_READ_DELAY
    keep = reads < wave["time"][-1]
    edges, reads = edges[keep], reads[keep]
    levels = np.array([measure.digitise(measure.sample(wave["time"], wave[f"v(q{bit})"], reads), vdd)
                       for bit in range(8)]).T
    values = (levels.astype(int) << np.arange(8)).sum(axis=1)
    words = Path(folder).resolve() / "deser_words.txt"
    lane_logic.word_file(words, edges, values)
    text = lane_logic.simulate(plan.logic_image, folder, "replay",
                               [*plan.logic_arguments, f"+replay={words}", f"+zero_ps={timeline.zero_ps}"])
    again = lane_logic.parse(text, zero_ps=timeline.zero_ps)
    if not (np.array_equal(again.ck2, timeline.ck2) and np.array_equal(again.core, timeline.core)):
        raise ValueError("logic replay: the logic's bytes and enables differ from the run that planned the lane")
    replay = lane_logic.parse_replay(text, timeline.zero_ps)
    lane, share, _ = lane_logic.matching_slip(replay, timeline.sent_words(), 0)
    if not replay.locked_at_wake[lane]:
        raise ValueError("logic replay: the checker had not locked on the first burst when the wake came, "
                         "so it can't count what the wake does")
    wake_ps = timeline.marks["wake_request"]
    counts = replay.counts[lane]
    if (counts[-1][1] if counts else 0) != replay.errors[lane]:
        raise ValueError(f"logic replay: the error counter's last change ({counts[-1:]}) is not its final "
                         f"{replay.errors[lane]}")
    before = max([count for time, count in counts if time < wake_ps], default=0)
    return {
        "wake_flags": replay.errors[lane],
        "wake_flags_before_wake": before,
        "wake_flags_after_wake": replay.errors[lane] - before,
        "logic_slip": lane,
        "logic_words_matched_pct": 100 * share,
        "logic_locked_at_end": replay.locked_at_end[lane],
        "deser_words_replayed": len(edges),
    }


SUPPLIES = (("v(die_tx)", "i(vs_txd)"), ("v(die_tx)", "i(vs_txc)"), ("v(die_rx)", "i(vs_rxd)"), ("v(die_rx)", "i(vs_rxk)"),
            ("v(die_rx)", "i(vs_rxc)"))
HEADER_NODE = "v(xtx.xdrv.hdr)"
REGISTERS = Path(__file__).resolve().parent.parent / "rtl" / "lane_group.sv"


def driver_figures(wave, window, rscale):
    """Tail current, header drop, pad common mode and swing of the data driver over a window.

    The loads carry the tail current and the loop holds the pads' common mode at vref. The swing
    is the distance between the medians of the high and the low pad levels.
    """
    time_axis = wave["time"]
    header = measure.average(time_axis, wave[HEADER_NODE], *window)
    pads = measure.average(time_axis, wave["v(padp)"] + wave["v(padn)"], *window)
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    diff = (wave["v(padp)"] - wave["v(padn)"])[inside]
    return {
        "header_drop_mv": (measure.average(time_axis, wave["v(vdd_txd)"], *window) - header) * 1e3,
        "tail_ma": (2 * header - pads) / (50 * rscale) * 1e3,
        "pad_cm_mv": pads / 2 * 1e3,
        # settled levels, so edge overshoot from the pads' load does not count as swing
        "swing_mv": (np.median(diff[diff > 0]) - np.median(diff[diff < 0])) * 1e3,
        "tailg_mv": measure.average(time_axis, wave["v(xtx.tailg)"], *window) * 1e3,
    }


# The driver deck's PRBS stretch, clear of the tail turning on and of its later tailg steps
DRIVER_DECK_WINDOW = (3e-9, 10.4e-9)
DRIVER_DECK_NAMES = {"v(xdrv.hdr)": HEADER_NODE, "v(vdd_drv)": "v(vdd_txd)", "v(tailg)": "v(xtx.tailg)"}


def edit(text, pattern, replacement, count):
    """re.sub that fails unless the pattern matched exactly count times, so a changed deck can't slip through."""
    text, made = re.subn(pattern, replacement, text)
    if made != count:
        raise ValueError(f"driver deck: {pattern!r} matched {made} times, expected {count}")
    return text


def driver_reference(corner, folder, tailg_volts, channel, wire="0.15f"):
    """Tail current and pad swing of the driver deck with its tail gate held where the lane held it.

    The deck's lumped far end is replaced by the lane's channel and termination, because the
    channel's impedance does not follow rscale and sets the pad levels between reflections.
    """
    body = (spice.ROOT / "benches" / "blocks" / "cml_driver.sp").read_text()
    body = edit(body, r"(?m)^\.param vtg=.*$", f".param vtg={tailg_volts:.5f}", 1)
    body = edit(body, r"(?m)^(Cpad_[pn]|Cfar_[pn]) .*$\n", "", 4)
    body = edit(body, r"(?m)^Rterm_p padp ct ", "Rterm_p farp ct ", 1)
    body = edit(body, r"(?m)^Rterm_n padn ct ", "Rterm_n farn ct ", 1)
    subckt = CHANNELS[channel]["subckt"]
    body += "\n".join([
        f".include {spice.ROOT}/channel/{subckt}.sp",
        f"xchannel na1 padp padn na2 fa1 farp farn fa2 0 {subckt}",
        *[f"r{near} {near} vref {SOURCE_OHMS['neighbour']}" for near in ("na1", "na2")],
        *[f"r{far} {far} c{far} 50\nc{far} c{far} 0 2p" for far in ("fa1", "fa2")],
    ]) + "\n"
    # a 1 ps cap is ample for averages of tail current and pad levels
    body = edit(body, r"(?m)^\.tran .*$", ".tran 1p 10.6n", 1)
    body = re.sub(r"(?ms)^\.meas .*?$\n", "", body)
    body = edit(body, r"(?ms)^\.control.*?^\.endc", "\n".join([
        ".control", "save " + " ".join(["time", "v(padp)", "v(padn)", *DRIVER_DECK_NAMES]), "run", "write driver.raw", ".endc"]), 1)
    name = f"driver_{1e3 * tailg_volts:.1f}mv"
    spice.run(spice.deck(body, corner, wire=wire, title=name), Path(folder) / name, "driver")
    wave = spice.read_raw(Path(folder) / name / "driver.raw")
    for deck_name, lane_name in DRIVER_DECK_NAMES.items():
        wave[lane_name] = wave[deck_name]
    return driver_figures(wave, DRIVER_DECK_WINDOW, spice.CORNERS[corner]["rscale"])


def driver_match(lane_figures, reference):
    """Largest difference of tail current and swing from the driver deck, in percent, signed."""
    worst = 0.0
    for key in ("tail_ma", "swing_mv"):
        if not reference[key] > 0:
            raise ValueError(f"driver deck {key} is not positive: {reference[key]}")
        difference = 100 * (lane_figures[key] - reference[key]) / reference[key]
        if abs(difference) > abs(worst):
            worst = difference
    return worst


def register_defaults(path=REGISTERS, names=("hold_limit", "refresh_limit")):
    """Reset values of the named registers, read from the logic's own reset branch."""
    text = Path(path).read_text()
    values = {}
    for name in names:
        found = re.findall(rf"\b{name}\s*<=\s*\d+'d([0-9_]+)\s*;", text)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} reset values for {name}, expected one")
        values[name] = int(found[0].replace("_", ""))
    return values


def refresh_duty(defaults):
    """Share of the time spent in REFRESH when the lane idles from one refresh to the next."""
    hold, refresh = defaults["hold_limit"], defaults["refresh_limit"]
    if hold <= 0 or refresh <= 0:
        raise ValueError(f"hold {hold} and refresh {refresh} cycles must both be positive")
    return refresh / (hold + refresh)


def supply_figures(wave, plan, vdd, duty=None):
    """Energy, active and idle currents, and droop. REFRESH runs the transmit side with its clock
    gates parked, as the settle does, so the refresh current is the transmit supplies' current at the
    end of the settle, and the idle figure adds it at the refresh duty of the register defaults."""
    duty = refresh_duty(register_defaults()) if duty is None else duty
    t = plan.times
    time_axis = wave["time"]
    active = (t["release2"] + 64 * UI, t["end"])
    running_idle = (t["unpark"] + 0.1e-9, t["wake"] - 0.05e-9)
    parked_idle = (t["park"] + 100e-9, (t["refresh_on"] if plan.refresh else t["unpark"]) - 1e-9)
    settled = t["release1"] - plan.lead if plan.first_bits else t["off"]
    total = sum(wave[current] for _, current in SUPPLIES)
    figures = {}
    joules = measure.energy_per_bit(time_axis, [wave[current] for _, current in SUPPLIES],
                                    [wave[volts] for volts, _ in SUPPLIES], *active, RATE)
    figures["energy_pj"] = joules * 1e12
    active_current = measure.average(time_axis, total, *active)
    figures["active_ma"] = active_current * 1e3
    figures["idle_ua"] = measure.average(time_axis, total, *running_idle) * 1e6
    figures["idle_parked_ua"] = measure.average(time_axis, total, *parked_idle) * 1e6
    refresh = measure.average(time_axis, wave["i(vs_txd)"] + wave["i(vs_txc)"], settled - 20e-9, settled)
    figures["refresh_ma"] = refresh * 1e3
    figures["refresh_duty_pct"] = 100 * duty
    figures["idle_refresh_ua"] = refresh * duty * 1e6
    idle = max(figures["idle_ua"], figures["idle_parked_ua"]) + figures["idle_refresh_ua"]
    figures["idle_pct"] = measure.idle_percent(idle * 1e-6, active_current)
    droops = []
    for die in ("v(die_tx)", "v(die_rx)"):
        reference = measure.average(time_axis, wave[die], t["wake"] - 2e-9, t["wake"])
        droops.append(measure.droop(time_axis, wave[die], t["wake"], t["end"], reference))
    figures["droop_tx_mv"], figures["droop_rx_mv"] = droops[0] * 1e3, droops[1] * 1e3
    figures["droop_mv"] = max(droops) * 1e3
    return figures


CODE_NAMES = ("trim_even", "trim_odd", "dcc", "skew", "duty")


def codes_phases(pulses, plant, codes):
    """Model phase of each slicer where the trained codes sample: the plant's target in the model's
    eye (its tallest phase) plus the plant's sampling error at the codes (the forwarded clock's
    crossing and the clock path's delay at the code, from its clock runs)."""
    centre, _ = eye_target(pulses)
    errors = LanePlant.from_figures(plant).phase_errors(0, codes["skew"], codes["duty"], codes["dcc"])
    return [centre + 1e-12 * error for error in errors]


def given_codes(text):
    values = [int(value) for value in text.split(",")]
    if len(values) != len(CODE_NAMES):
        raise ValueError(f"--codes needs {len(CODE_NAMES)} values ({','.join(CODE_NAMES)})")
    return dict(zip(CODE_NAMES, values))


# Runs side by side

# The model's first bit should lie this close to the transistors'
FIRST_BIT_AGREEMENT_UI = 2

# Bits that the run with the first burst judges after its wake at the least
MIN_FIRST_SHARE = 40

# Bits the wake judges at the least when the first burst carries the others, so that the wake has
# 64 UI of settled decisions for its eye and its settled sampling instants
MIN_WAKE_BITS = 96


def run_plans(count, flight, bits, idle, settle, first_bits=None, refresh=0.0, coarse=Plan.coarse,
              refresh_hold=REFRESH_HOLD):
    """Plans of the runs that together judge the bits: the first carries a first burst, and their
    PRBS phases continue one another so that the runs together cover consecutive PRBS bits.

    The first run judges fewer bits after the wake, by its first burst and the park after it, so
    the runs take about the same time, but never fewer than its word search needs.
    """
    first_bits = FIRST_BITS if first_bits is None else first_bits
    extra = first_bits + 24 if first_bits and count > 1 else 0
    first = max(int(np.ceil((bits - (count - 1) * extra) / count)), min(MIN_FIRST_SHARE, int(np.ceil(bits / count))))
    rest = int(np.ceil((bits - first) / (count - 1))) if count > 1 else 0
    shares = [first] + [rest] * (count - 1)
    plans, start = [], 0
    for index, share in enumerate(shares):
        plan = Plan(flight, settle=settle, first_bits=first_bits if index == 0 else 0, idle=idle, bits=share,
                    refresh=refresh, coarse=coarse, refresh_hold=refresh_hold)
        first_judged = int(round(plan.times["wake"] / UI)) + JUDGE_FROM - LATENCY_UI
        plan.shift = (start - first_judged) % measure.PRBS7_PERIOD
        plans.append(plan)
        start += share
    return plans


def one_run(job):
    """One lane transient, judged. Runs in its own process, because ngspice's shared library is one circuit a process."""
    index, plan, channel, corner, codes, folder, step, wire, reuse, aperture = job
    os.environ["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", corner)
    os.environ["LANE_SIM_PRIORITY"] = str(slots.LANE_RUN)
    vdd = spice.vdd(corner)
    folder = Path(folder) / f"run{index}"
    logic = plan.timeline is not None
    stream = LineStream(plan.timeline) if logic else Stream(0x7F, int(plan.times["end"] / UI) + 64, plan.shift)
    body = lane_deck(plan, channel, code_levels(**codes), vdd, stream, SAVED + SAVED_INSIDE, step)
    text = spice.deck(body, corner, wire=wire, title=f"lane {channel} {corner} run {index}")
    segments = plan.segments()
    started = time.time()
    if reuse:
        crossed, cpu = [], float("nan")
    else:
        text = with_guess(text, folder)
        _, crossed, cpu = spice.run_timed(text, folder, "lane", [stop for _, stop in segments.values()][:-1],
                                          windows=plan.windows, clamp=plan.clamp)
    wave = spice.read_raw(folder / "lane.raw")
    t = dict(plan.times)
    # ngspice stops a hair short of the final time, so every window closes at the last point
    t["end"] = min(t["end"], float(wave["time"][-1]))
    plan.times["end"] = t["end"]

    figures = {"devices": spice.device_count(text), "points": len(wave["time"])}
    spent = dict(zip(segments, np.diff([0.0, *[seconds for _, seconds in crossed], cpu])))
    for name, (start, stop) in segments.items():
        figures[f"points_{name}"] = int(np.sum((wave["time"] >= start) & (wave["time"] < stop)))
        figures[f"cpu_{name}_s"] = float(spent.get(name, float("nan")))
    running_ui = sum(stop - start for start, stop in plan.windows) / UI
    figures["cpu_s"] = cpu
    figures["cpu_per_ui_s"] = (figures["cpu_wake_s"] + figures.get("cpu_first_burst_s", 0.0)) / running_ui
    figures["wall_s"] = time.time() - started

    record = {"bits": stream.bits}
    # with the logic's line the bits are searched from a little ahead of the burst's first byte
    def start(release):
        return stream.start(release) - LINE_LEAD if logic else None

    wake, seen = burst_figures(wave, stream, vdd, t["release2"], t["wake"], t["end"], record=record,
                               min_overlap=SHORT_BURST_OVERLAP if plan.first_bits else None, aperture=aperture,
                               first_slot_bit=start(t["release2"]))
    figures.update(wake)
    if plan.first_bits:
        # A first burst too short for the word search is judged on its slicer decisions alone,
        # and then no word boundary is compared across the wake
        first_record = {} if logic else None
        try:
            first, _ = burst_figures(wave, stream, vdd, t["release1"], t["enable1"], t["gate"],
                                     min_overlap=SHORT_BURST_OVERLAP, word_span=FIRST_WORD_SPAN, words_stop=t["off"],
                                     first_slot_bit=start(t["release1"]), record=first_record)
        except ValueError as error:
            raise ValueError(f"run {index}: the first burst's word boundary can't be compared ({error})") from None
        figures["first_burst_errors"] = first["errors"]
        figures["first_burst_bits"] = first["bits"]
        if logic:
            # On the logic's time line the first burst is a wake from REFRESH that carries most of
            # the judged bits, so both bursts count, and both give the eye and the model agreement.
            figures["wake_errors"], figures["wake_bits"] = wake["errors"], wake["bits"]
            figures["errors"] = wake["errors"] + first["errors"]
            figures["bits"] = wake["bits"] + first["bits"]
            figures["wake_eye_mv"] = wake["eye_mv"]
            figures["eye_mv"] = min(wake["eye_mv"], first["eye_mv"])
            for key in ("decided", "samples", "best_samples", "slicers"):
                record[key] = np.concatenate([first_record[key], record[key]])
        figures["alignment_kept"] = int(first["word_phase"] == wake["word_phase"])
        figures["first_burst_eye_mv"] = first["eye_mv"]
        figures["first_burst_first_bit_ui"] = first["first_bit_ui"]
        for key, value in driver_figures(wave, (t["release1"] + 24 * UI, t["gate"]), spice.CORNERS[corner]["rscale"]).items():
            figures[f"first_{key}"] = value
        if logic:
            figures["undecided_bits_first"], figures["undecided_first_errors"], figures["first_decisions"], \
                figures["first_sent_bits"] = undecided_bits(wave, vdd, t["release1"], t["gate"])
    if logic:
        figures["undecided_bits_wake"], figures["undecided_wake_errors"], _, _ = undecided_bits(
            wave, vdd, t["release2"], t["end"] - 2.5e-9)
        if plan.first_bits:
            try:
                figures.update(logic_figures(wave, plan, vdd, folder))
            except BenchError as error:
                raise ValueError(f"run {index}: {error}") from None
    for key, value in driver_figures(wave, (t["release2"] + 24 * UI, t["end"]), spice.CORNERS[corner]["rscale"]).items():
        figures[f"wake_{key}"] = value
    figures.update(supply_figures(wave, plan, vdd))
    # the loop must have settled before the first release or the gating
    settled = t["release1"] - plan.lead if plan.first_bits else t["off"]
    figures["settle_tailg_mv"] = 1e3 * measure.average(wave["time"], wave["v(xtx.tailg)"], settled - 20e-9, settled)
    figures["settle_tailg_drift_mv"] = figures["settle_tailg_mv"] - 1e3 * measure.average(
        wave["time"], wave["v(xtx.tailg)"], 10e-9, 30e-9)
    figures["wake_tailg_error_mv"] = figures["wake_tailg_mv"] - figures["settle_tailg_mv"]
    if plan.refresh:
        # the tail gate that the refresh leaves, against the settled loop's
        end = measure.average(wave["time"], wave["v(xtx.tailg)"], t["refresh_off"] - 20e-9, t["refresh_off"])
        figures["refresh_tailg_error_mv"] = 1e3 * end - figures["settle_tailg_mv"]
    return index, figures, seen, record


def model_pulses(channel, corner, folder, wire):
    """The corner's pulse responses and preamp fit for the bit-by-bit model (the blocks bench's own pulse run)."""
    os.environ["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", corner)
    pulses, _, _ = blocks.pulse_run(channel, corner, folder, wire)
    return pulses


def combine(results):
    """Lane figures from the runs: bits and errors summed, the worst of every limit taken."""
    figures = {}
    runs = [result[1] for result in sorted(results, key=lambda item: item[0])]
    worst = ("first_bit_ui", "idle_pct", "droop_mv", "droop_tx_mv", "droop_rx_mv", "energy_pj", "eye_mv",
             "sampling_shift_ui", "pad_clock_shift_ui", "sampling_phase_error_ps")
    if not all(np.isfinite(run[key]) for run in runs for key in worst):
        raise ValueError("combine: a run figure is not finite")
    figures["errors"] = sum(run["errors"] for run in runs)
    figures["bits"] = sum(run["bits"] for run in runs)
    figures["first_bit_ui"] = max(run["first_bit_ui"] for run in runs)
    for key in ("idle_pct", "droop_mv", "droop_tx_mv", "droop_rx_mv", "energy_pj"):
        figures[key] = max(run[key] for run in runs)
    figures["eye_mv"] = min(run["eye_mv"] for run in runs)
    for key in ("sampling_shift_ui", "pad_clock_shift_ui", "sampling_phase_error_ps"):
        figures[key] = max((run[key] for run in runs), key=abs)
    for slicer, name in ((0, "even"), (1, "odd")):
        figures[f"patterns_{name}"] = len(set().union(*(result[2][slicer] for result in results)))
    if all("wake_flags" in run for run in runs):
        figures["wake_flags"] = sum(run["wake_flags"] for run in runs)
    for key in ("undecided_bits_first", "undecided_bits_wake", "first_data_bit_ui"):
        if all(key in run for run in runs):
            figures[key] = max(run[key] for run in runs)
    return figures, runs


# Step controls the step check tries against the reference, by name
STEP_CANDIDATES = {
    "bench": STEP,
    "trap_sparse": StepControl(),
    "trap_chgtol17": StepControl(chgtol=1e-17, trtol=7),
    "trap_reltol2m": StepControl(reltol=2e-3, trtol=7),
    "trap_trtol7": StepControl(trtol=7),
    "trap_trtol28": StepControl(trtol=28),
}


def step_check(args, folder):
    """A whole first burst at each candidate step control against the reference: same decisions,
    slicer-input eye within 1 mV."""
    corner = args.corner
    if args.codes:
        codes = given_codes(args.codes)
    else:
        codes = find_codes(corner, folder, args.wire, model_pulses(args.channel, corner, str(folder / "model"), args.wire))[0]
    print("codes: " + ", ".join(f"{name} {value}" for name, value in codes.items()), flush=True)
    cases = {"reference": REFERENCE_STEP, **{name: step for name, step in STEP_CANDIDATES.items()
                                               if name == "bench" or step != STEP}}
    if args.step_cases:
        cases = {name: cases[name] for name in ["reference", *args.step_cases.split(",")]}
    jobs = []
    for name, step in cases.items():
        plan = Plan(CHANNELS[args.channel]["flight"], first_bits=FIRST_BITS, clamp=step.clamp, first_only=True)
        jobs.append((name, plan, args.channel, corner, codes, str(folder / "step"), step, args.wire, args.reuse))
    with ProcessPoolExecutor(len(jobs), mp_context=get_context("spawn")) as pool:
        results = dict(zip(cases, pool.map(first_burst_run, jobs)))
    reference = results["reference"]
    for name, result in results.items():
        print(f"step_{name} = {cases[name]}")
        print(f"step_{name}_eye_mv = {result['eye_mv']:.4g}")
        print(f"step_{name}_first_bit_ui = {result['first_bit_ui']:.4g}")
        print(f"step_{name}_points = {result['points']}")
        print(f"step_{name}_cpu_s = {result['cpu_s']:.4g}")
        if name != "reference":
            for key, value in step_difference(result, reference).items():
                print(f"step_{name}_{key} = {value:.4g}" if isinstance(value, float) else f"step_{name}_{key} = {value}")


def step_difference(result, reference):
    """Decisions that differ, on the bits both runs judged, and the eye's difference from the reference."""
    count = min(len(result["decisions"]), len(reference["decisions"]))
    if count == 0 or len(result["decisions"]) != len(reference["decisions"]):
        raise ValueError(f"step check: {len(result['decisions'])} decisions against {len(reference['decisions'])} "
                         "in the reference")
    if np.max(np.abs(result["instants"] - reference["instants"])) > UI / 2:
        raise ValueError("step check: the decisions are not at the reference's instants")
    return {"decisions_compared": count,
            "decisions_differing": int(np.sum(result["decisions"] != reference["decisions"])),
            "eye_difference_mv": abs(result["eye_mv"] - reference["eye_mv"])}


def first_burst_run(job):
    index, plan, channel, corner, codes, folder, step, wire, reuse = job
    os.environ["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", corner)
    os.environ["LANE_SIM_PRIORITY"] = str(slots.LANE_RUN)
    vdd = spice.vdd(corner)
    stream = Stream(0x7F, int(plan.times["end"] / UI) + 64)
    body = lane_deck(plan, channel, code_levels(**codes), vdd, stream, SAVED + SAVED_INSIDE, step)
    text = spice.deck(body, corner, wire=wire, title=f"lane first burst {index}")
    cpu = float("nan")
    if not reuse:
        text = with_guess(text, Path(folder) / index)
        _, _, cpu = spice.run_timed(text, Path(folder) / index, "lane", [], windows=plan.windows, clamp=plan.clamp)
    wave = spice.read_raw(Path(folder) / index / "lane.raw")
    t = plan.times
    # judged from the first-bit limit on, as the lane bench judges a burst
    figures, _ = burst_figures(wave, stream, vdd, t["release1"], t["enable1"], t["gate"], words=False,
                               min_overlap=SHORT_BURST_OVERLAP, settled_ui=JUDGE_FROM)
    instants, decisions, _ = slicer_bits(wave, vdd, t["enable1"] + JUDGE_FROM * UI, t["gate"])
    return {"instants": instants, "decisions": decisions, "eye_mv": figures["eye_mv"],
            "first_bit_ui": figures["first_bit_ui"], "points": len(wave["time"]), "cpu_s": cpu}


def behavioural(args, folder):
    """The reference deck of ideal blocks over the same bench, judged on its slicer decisions."""
    vdd = spice.vdd(args.corner)
    plan = Plan(CHANNELS[args.channel]["flight"], first_bits=64, idle=args.idle, bits=args.bits)
    stream = Stream(0x7F, int(plan.times["end"] / UI) + 64)
    codes = code_levels(0, 0, DCC_MIDDLE, 0, DCL_MIDDLE)
    body = f".include {spice.ROOT}/benches/behavioural/lane_behavioural.sp\n" + lane_deck(plan, args.channel, codes, vdd, stream, SAVED)
    text = spice.deck(body, args.corner, levels=[], title=f"behavioural lane {args.channel} {args.corner}")
    spice.run_timed(text, folder, "lane", [], windows=plan.windows, clamp=plan.clamp)
    wave = spice.read_raw(folder / "lane.raw")
    t = plan.times
    # ngspice stops a hair short of the final time, as in the transistor runs
    t["end"] = min(t["end"], float(wave["time"][-1]))
    figures, _ = burst_figures(wave, stream, vdd, t["release2"], t["wake"], t["end"], words=False)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def logic_run_plan(args, folder):
    """The plan of the lane's one run, on the lane logic's own time line: PRBS7 with its flush words,
    a first burst from REFRESH (none with --first-bits 0), the parked idle and the wake."""
    if args.first_bits % 16:
        raise ValueError(f"--first-bits {args.first_bits} is not a whole number of 16-bit words")
    work = folder / "logic"
    try:
        image = lane_logic.build(work)
        arguments = lane_logic.plan_arguments(args.first_bits // 16, args.idle, args.refresh, args.refresh_hold,
                                              (JUDGE_FROM + args.bits + TAIL + 64) * UI + 20e-9)
        timeline = lane_logic.parse(lane_logic.simulate(image, work, "plan", arguments), settle_s=args.settle)
    except BenchError as error:
        raise ValueError(f"lane logic: {error}") from None
    # the first burst is judged from JUDGE_FROM after its enable to its gates' closing, so the wake
    # carries only the rest of the bits, but never fewer than its own eye and word search need
    spans = timeline.gate_spans()
    first = (spans[0][1] - spans[0][0]) / UI - (JUDGE_FROM - RELEASE_UI) if len(spans) > 1 else 0
    bits = max(args.bits - int(first), MIN_WAKE_BITS) if first else args.bits
    plan = logic_plan(timeline, CHANNELS[args.channel]["flight"], bits, args.settle, args.idle, args.coarse,
                      args.refresh, args.refresh_hold, str(image), arguments)
    t = plan.times
    print(f"logic time line: first burst {plan.first_bits} UI through the gates, parked idle "
          f"{1e6 * plan.idle:.4f} us, wake release {1e12 * (t['release2'] - t['wake']):.0f} ps after enable", flush=True)
    return plan


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--channel", choices=sorted(CHANNELS), default="long")
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--bits", type=int, default=254,
                        help="bits judged after the wakes, over all runs (the first burst's and the last wake's)")
    parser.add_argument("--runs", type=int, default=1,
                        help="lane runs side by side; one follows the lane logic's own time line, more the bench's own stream")
    parser.add_argument("--idle", type=float, default=1e-6, help="parked idle, seconds")
    parser.add_argument("--settle", type=float, default=Plan(0).settle, help="settling with the phases parked, seconds")
    parser.add_argument("--first-bits", type=int, default=FIRST_BITS,
                        help="first burst request, UI of whole words (the logic adds its flush words)")
    parser.add_argument("--refresh", type=float, default=0.0, help="a refresh of this many seconds ends the idle")
    parser.add_argument("--refresh-hold", type=float, default=REFRESH_HOLD,
                        help="open-loop hold from the refresh's end to the wake, seconds; 0 wakes in the refresh's last cycle")
    parser.add_argument("--coarse", type=float, default=Plan.coarse, help="largest step outside the running windows, seconds")
    parser.add_argument("--wire", default="0.15f")
    parser.add_argument("--behavioural", action="store_true", help="the reference deck of ideal blocks")
    parser.add_argument("--step-check", action="store_true", help="first burst at each candidate step control against the reference")
    parser.add_argument("--step-cases", default=None, help="with --step-check: candidates to run, comma-separated")
    parser.add_argument("--reuse", action="store_true", help="judge the waveforms of the last runs again, with the codes of --codes")
    parser.add_argument("--codes", default=None, help="trim_even,trim_odd,dcc,skew,duty instead of the logic's (trims as register words)")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    os.environ["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", args.corner)
    os.environ["LANE_SIM_PRIORITY"] = str(slots.LANE_SETUP)
    corner = args.corner
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "lane" / f"{args.channel}.{corner}")
    folder.mkdir(parents=True, exist_ok=True)

    if args.behavioural:
        behavioural(args, folder)
        return
    if args.step_check:
        step_check(args, folder)
        return

    started = time.time()
    plant = None
    with ProcessPoolExecutor(3, mp_context=get_context("spawn")) as pool:
        pulses = pool.submit(model_pulses, args.channel, corner, str(folder / "model"), args.wire)
        # the model's first bit needs the driver's wake envelope and the serialiser's latency
        envelope = pool.submit(blocks.wake_run, corner, str(folder / "model"), args.wire)
        latency = pool.submit(blocks.latency_run, corner, str(folder / "model"), args.wire)
        measured = None if args.codes else measure_plant(corner, folder, args.wire, pulses)
        sweep = measured[1] if measured else slicer_aperture(corner, folder, args.wire)
        pulses, envelope, latency = pulses.result(), envelope.result(), latency.result()
    if args.codes:
        codes = given_codes(args.codes)
    else:
        codes, plant = find_codes(corner, folder, args.wire, pulses, measured)
    aperture = 1e-12 * sweep["aperture_ps"]
    print("codes: " + ", ".join(f"{name} {value}" for name, value in codes.items()), flush=True)
    codes_s = time.time() - started
    plans = [logic_run_plan(args, folder)] if args.runs == 1 else \
        run_plans(args.runs, CHANNELS[args.channel]["flight"], args.bits, args.idle, args.settle, args.first_bits,
                  args.refresh, args.coarse, args.refresh_hold)
    jobs = [(index, plan, args.channel, corner, codes, str(folder), STEP, args.wire, args.reuse, aperture)
            for index, plan in enumerate(plans)]
    with ProcessPoolExecutor(len(jobs), mp_context=get_context("spawn")) as pool:
        results = list(pool.map(one_run, jobs))

    figures, runs = combine(results)
    figures.update({f"code_{name}": value for name, value in codes.items()})
    if plant:
        figures.update(plant_lines(plant))
    figures["codes_wall_s"] = codes_s
    figures.update({f"slicer_{key}": value for key, value in sweep.items() if key.startswith("aperture")})

    # the model's first bit from the same corner's blocks, beside the transistors'
    model_first, launch = blocks.model_first_bit(envelope[0], pulses, latency[0], aperture)
    figures.update({"model_first_bit_ui": model_first, "first_bit_model_difference_ui": model_first - figures["first_bit_ui"],
                    "model_first_launch_ps": 1e12 * launch, "serializer_latency_ps": 1e12 * latency[0],
                    "serializer_latency_cpu_s": latency[1], "wake_envelope_cpu_s": envelope[1]})
    within = abs(model_first - figures["first_bit_ui"]) <= FIRST_BIT_AGREEMENT_UI
    print(f"model first bit: {model_first:.2f} UI against the transistors' {figures['first_bit_ui']:.2f} UI, "
          f"{'within' if within else 'a miss of'} the {FIRST_BIT_AGREEMENT_UI:g} UI target", flush=True)

    # tail current and swing of every burst against the driver deck at the burst's tail gate voltage
    # bursts whose tail gates lie within 0.5 mV share one deck run
    bursts = [(f"run{index}_{part}", run, part) for index, run in enumerate(runs) for part in ("first", "wake")
              if f"{part}_tailg_mv" in run]
    levels = sorted({round(run[f"{part}_tailg_mv"] * 2) / 2 for _, run, part in bursts})
    with ThreadPoolExecutor(min(len(levels), 2)) as pool:
        decks = dict(zip(levels, pool.map(lambda level: driver_reference(corner, folder / "driver", level / 1e3, args.channel,
                                                                          args.wire), levels)))
    references = [decks[round(run[f"{part}_tailg_mv"] * 2) / 2] for _, run, part in bursts]
    matches = []
    for (label, run, part), reference in zip(bursts, references):
        mine = {key: run[f"{part}_{key}"] for key in ("tail_ma", "swing_mv")}
        matches.append(driver_match(mine, reference))
        figures[f"{label}_deck_tail_ma"] = reference["tail_ma"]
        figures[f"{label}_deck_swing_mv"] = reference["swing_mv"]
    figures["driver_match_pct"] = max(matches, key=abs)

    # noiseless model eye on each run's own bits: both eyes at their best phases, then the model
    # where the codes sample against the lane's own decisions
    phases = codes_phases(pulses, plant, codes) if plant else None
    agreements, at_codes = [], []
    for index, _, _, record in sorted(results, key=lambda item: item[0]):
        agreement = eye.eye_error_pct(pulses["victim"], record["bits"], record["decided"], record["best_samples"],
                                      preamp=pulses["preamp"], slicers=record["slicers"])
        agreements.append(agreement["eye_error_pct"])
        for key, value in agreement.items():
            if key != "eye_error_pct":
                figures[f"run{index}_{key}"] = value
        if phases is None:
            continue
        coded = eye.eye_error_pct(pulses["victim"], record["bits"], record["decided"], record["samples"],
                                  preamp=pulses["preamp"], slicers=record["slicers"], phases=phases)
        at_codes.append(coded["eye_error_pct"])
        figures[f"run{index}_codes_model_eye_mv"] = coded["model_eye_mv"]
        figures[f"run{index}_codes_transistor_eye_mv"] = coded["transistor_eye_mv"]
    figures["eye_error_pct"] = max(agreements)
    if phases is None:
        print("codes_eye_error_pct: not computed, because the codes were given and no plant was measured")
    else:
        figures["codes_model_phase_even_ps"], figures["codes_model_phase_odd_ps"] = (1e12 * phase for phase in phases)
        figures["codes_eye_error_pct"] = max(at_codes)
    for index, run in enumerate(runs):
        for key, value in run.items():
            figures[f"run{index}_{key}"] = value
    figures["wall_s"] = time.time() - started
    figures["bench_cpu_s"] = slots.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"lane bench failed: {error}")
