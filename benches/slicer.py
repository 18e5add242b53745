#!/usr/bin/env python3
"""Offsets of both slicers over eight mismatch seeds, with preamp, strongarms and trim DACs as in lane_rx,
before and after the logic's calibration."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import slots  # noqa: E402
import spice  # noqa: E402
from codes import logic_codes  # noqa: E402
from logic import BenchError  # noqa: E402
from mismatch import SEEDS, worst  # noqa: E402
from model import cal_faults  # noqa: E402
from plant import CORNERS, LANES, ladder_word  # noqa: E402
from slice_offsets import FULL_RANGE, MID_WORD, SIDES, WORDS, Slice, run_pool, slicer_plant  # noqa: E402

# Words of each slicer's trim table. The windows of words 32 and 96 are placed from word 64 with
# the corner's nominal trim step, and those of the ends on the parabola through the three middle
# words. The ends take the wider windows, because the preamp compresses there and the parabola
# falls short by up to 10 mV.
TABLE_WORDS = (0, 32, 64, 96, 127)
TABLE_SPAN = 0.01
END_SPAN = 0.02

# The untrimmed threshold (word 64) zooms in from the full ramps on three stages, to about 0.6 mV
# at the source, because it is the table's middle word and gives the hysteresis
UNTRIMMED_STAGES = 3

# The residuals at the logic's codes take one stage placed by the tables
RESIDUAL_SPAN = 0.005


# Trim tables

def around(centres, span):
    return {side: (centre - span, centre + span) for side, centre in centres.items()}


def transfer(part, step_mv):
    """Both slicers' thresholds at TABLE_WORDS, both DACs at the same word, from the middle out.

    step_mv is the trim step that places the windows of words 32 and 96, in mV at the slicer input.
    """
    full = {side: (-FULL_RANGE, FULL_RANGE) for side in SIDES}
    middle = part.placed((MID_WORD, MID_WORD), full, "untrimmed", UNTRIMMED_STAGES, gain=True)
    table = {MID_WORD: middle}
    for word in (32, 96):
        centres = {side: found.source + 1e-3 * step_mv * (word - MID_WORD) / found.gain for side, found in middle.items()}
        table[word] = part.placed((word, word), around(centres, TABLE_SPAN), f"word{word}_")
    inner = sorted(table)
    ends = {}
    for side in SIDES:
        bend = np.polyfit(inner, [table[word][side].source for word in inner], 2)
        ends[side] = {word: float(np.polyval(bend, word)) for word in (0, WORDS - 1)}
    for word in (0, WORDS - 1):
        table[word] = part.placed((word, word), around({side: ends[side][word] for side in SIDES}, END_SPAN),
                                  f"word{word}_")
    return {side: [table[word][side] for word in TABLE_WORDS] for side in SIDES}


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


def residual_job(job):
    """Both slicers' residuals at the logic's words (even, odd), on windows placed by their tables."""
    part, words, centres = job
    found = part.placed(words, around(dict(zip(SIDES, centres)), RESIDUAL_SPAN), f"trimmed{words[0]}_{words[1]}_")
    return tuple(found[side] for side in SIDES)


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
    chains = run_pool(lambda part: transfer(part, step_mv), parts)
    tables = {part.name: chain for part, chain in zip(parts, chains)}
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
    logic = logic_codes(slicer_plant(corner, trim_range_mv, [figures[lane % len(figures)] for lane in range(LANES)]),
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
    print(f"bench_cpu_s = {slots.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, BenchError, ValueError) as error:
        sys.exit(f"slicer bench failed: {error}")
