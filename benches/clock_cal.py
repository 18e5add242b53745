#!/usr/bin/env python3
"""The clock lane's own enables on the four levels: CAL with the data driver off, and a disabled data receiver."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from plant_figures import DIST_LOAD, code_levels, code_ties  # noqa: E402

UI = 62.5e-12
T8, T4, T2 = 2 * UI, 4 * UI, 8 * UI

# codes that the logic set for the tt lane: trims as register words, dcc, skew, duty
CODES = {"trim_even": 64, "trim_odd": 64, "dcc": 7, "skew": 14, "duty": 16}

# Time line. The receivers start disabled, so the operating point finds cml2cmos parked, and the
# gates release on a 2 GHz rising edge long after the receive park interval (445 ps at ss).
RX_ON = 100e-12
RELEASE = 2 * T2 + 20e-12
JUDGED = (2.0e-9, 4.0e-9)
STOP = 4.05e-9

# Checks. Both slicer clocks and ck16 run at 8 GHz, and an off driver leaves no data difference.
EDGES_EXPECTED = round((JUDGED[1] - JUDGED[0]) / T8)
PERIOD_TOLERANCE = 0.01
PAD_DIFFERENCE_MV = 5.0

# enables of each case: (tx_en, clock_tx_en, rx_en, clock_rx_en)
CASES = {
    "cal": (0, 1, 1, 1),
    "data_rx_off": (0, 1, 0, 1),
}

SAVED = ["v(ck16)", "v(xrx.ck_e)", "v(xrx.ck_o)", "v(padp)", "v(padn)", "v(ckpadp)", "v(ckpadn)"]


def deck(case, vdd):
    tx_en, clock_tx_en, rx_en, clock_rx_en = CASES[case]
    lines = ["vtx vdd_tx 0 {vdd}", "vrx vdd_rx 0 {vdd}"]

    # bench phases and static data
    for name, period, delay in (("ck2", T2, 0.0), ("ck4", T4, 30e-12), ("ck8", T8, 50e-12)):
        lines += [f"v{name} {name}_s 0 pulse(0 {{vdd}} {delay:.4e} 12p 12p {period / 2 - 12e-12:.4e} {period:.4e})",
                  f"r{name} {name}_s {name}_in 100"]
    lines += [f"rd{line} d{line} 0 500" for line in range(8)]

    # enables, the receive ones rising after the operating point
    steps = {"tx_en": (tx_en, tx_en), "clock_tx_en": (clock_tx_en, clock_tx_en),
             "rx_en": (0, rx_en), "clock_rx_en": (0, clock_rx_en), "ck_en": (0, 1)}
    for name, (start, end) in steps.items():
        moment = RELEASE if name == "ck_en" else RX_ON
        lines += [f"v{name}_s {name}_s 0 pwl(0 {start * vdd:g} {moment:.4e} {start * vdd:g} "
                  f"{moment + 20e-12:.4e} {end * vdd:g})", f"r{name} {name}_s {name} 200"]
    lines += code_ties(code_levels(**CODES), list(code_levels(**CODES)), "vdd_rx")

    # The pads alone: each transmit pad is its receive pad, with no channel between them.
    data = " ".join(f"d{line}" for line in range(8))
    trims = " ".join(f"te{bit}" for bit in range(7)) + " " + " ".join(f"to{bit}" for bit in range(7))
    codes = " ".join(f"sk{bit}" for bit in range(6)) + " " + " ".join(f"dcl{bit}" for bit in range(5))
    words = " ".join(f"q{bit}" for bit in range(8))
    duty = " ".join(f"dcc{bit}" for bit in range(4))
    lines += [
        f"xtx {data} ck2_in ck4_in ck8_in ck_en tx_en padp padn ckq ckqb vdd_tx 0 lane_tx",
        "xclock_tx ckq ckqb ck_en clock_tx_en ckpadp ckpadn vdd_tx 0 clock_tx",
        f"xclock_rx ckpadp ckpadn clock_rx_en {duty} ck16 vdd_rx 0 clock_rx",
        f"xrx padp padn rx_en {trims} {codes} {words} ck_word ck16 vdd_rx vdd_rx 0 lane_rx",
        f"cload16 ck16 0 {{{DIST_LOAD}}}",
        *[f"crt_q{bit} q{bit} 0 {{1f*route*cscale}}" for bit in range(8)], "crt_ck_word ck_word 0 {1f*route*cscale}",
    ]

    # as the lane deck, for the same operating point
    reservoir = f"{0.59 * vdd:.4g}"
    lines += [f".nodeset v(xtx.xcm.reservoir)={reservoir} v(xclock_tx.xcmc.reservoir)={reservoir}",
              ".options method=trap reltol=1e-3 chgtol=1e-18 trtol=14 rshunt=1e9",
              ".control", "save " + " ".join(SAVED), f"tran 1p {STOP:.4e} 0 2p", "write cal.raw", ".endc"]
    return "\n".join(lines)


def clock_figures(wave, node, vdd, start, stop):
    """Rising edges of a clock in the window and their median period."""
    edges = measure.edge_times(wave["time"], wave[node], vdd / 2, "rising", start, stop)
    if len(edges) < 2:
        raise ValueError(f"{node}: {len(edges)} rising edges between {start:.4g} and {stop:.4g} s")
    return len(edges), float(np.median(np.diff(edges)))


def largest_difference(wave, plus, minus, start, stop):
    """Largest magnitude of plus minus minus in the window, in volts."""
    times = wave["time"]
    inside = (times >= start) & (times <= stop)
    difference = (wave[plus] - wave[minus])[inside]
    if difference.size < 2 or not np.all(np.isfinite(difference)):
        raise ValueError(f"{plus} - {minus}: no finite samples between {start:.4g} and {stop:.4g} s")
    return float(np.max(np.abs(difference)))


def judge(case, wave, vdd):
    """Figures of one case and the checks that failed."""
    figures, failed = {}, []
    clocks = ["v(ck16)"] + (["v(xrx.ck_e)", "v(xrx.ck_o)"] if case == "cal" else [])
    for node in clocks:
        name = node[2:-1].split(".")[-1]
        count, period = clock_figures(wave, node, vdd, *JUDGED)
        figures[f"{case}_{name}_edges"] = count
        figures[f"{case}_{name}_period_ps"] = 1e12 * period
        if abs(count - EDGES_EXPECTED) > 1 or abs(period - T8) > PERIOD_TOLERANCE * T8:
            failed.append(f"{case}: {name} gave {count} edges at {1e12 * period:.2f} ps, not {EDGES_EXPECTED} at 125 ps")
    difference = 1e3 * largest_difference(wave, "v(padp)", "v(padn)", *JUDGED)
    figures[f"{case}_data_pad_difference_mv"] = difference
    if case == "cal" and difference > PAD_DIFFERENCE_MV:
        failed.append(f"cal: data pads {difference:.2f} mV apart, more than {PAD_DIFFERENCE_MV} mV")
    figures[f"{case}_clock_pad_swing_mv"] = 1e3 * largest_difference(wave, "v(ckpadp)", "v(ckpadn)", *JUDGED)
    return figures, failed


def run_case(case, corner, folder):
    vdd = spice.vdd(corner)
    text = spice.deck(deck(case, vdd), corner, title=f"clock lane {case} {corner}")
    spice.run(text, folder / case, "cal")
    return judge(case, spice.read_raw(folder / case / "cal.raw"), vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    folder = Path(args.out or spice.ROOT / "build" / "clock_cal" / args.corner)

    with ThreadPoolExecutor(len(CASES)) as pool:
        results = list(pool.map(lambda case: run_case(case, args.corner, folder), CASES))
    failed = []
    for figures, problems in results:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        failed += problems
    for problem in failed:
        print(f"check failed: {problem}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"clock lane check failed: {error}")
