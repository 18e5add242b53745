#!/usr/bin/env python3
"""cml2cmos duty and even-to-odd spacing over the mismatch seeds, before and after the duty trims."""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import plant_figures  # noqa: E402
import spice  # noqa: E402
from mismatch import SEEDS, mismatched_copies, sigma_bound, worst  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI

# Cells that draw mismatch, in drawing order, and the suffix of their copies
CELLS = ["preamp", "cml2cmos", "clk_dist", "deskew_line", "clk_buf"]
SUFFIX = "seeded"

DCC_BITS = 4
DCC_MIDDLE = 8
DCL_BITS = 5
DCL_MIDDLE = 16

# Deskew codes that the logic set on the lane bench over the 7 dB channel
LANE_SKEW = {"tt": 13, "ss": 17, "ff": 36}

ENABLE = 100e-12
STOP = 2.15e-9
SETTLED = 1.5e-9
MIN_PAIRS = 4
MIN_PERIODS = 3
STEP = "0.5p"
SAVED = ["v(ck)", "v(ck_e)", "v(ck_o)", "v(cp)", "v(cn)"]

TARGET_PS = 2.0
WORKERS = 2


class ClockLost(ValueError):
    pass


# Measurements

def _edges(name, values):
    edges = np.asarray(values, dtype=float) if values is not None else None
    if edges is None or edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{name}: no edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: edge times hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edge times are not strictly increasing")
    return edges


def spacing(even, odd, min_pairs=MIN_PAIRS):
    """Median of each ck_o rising edge less the ck_e rising edge before it.

    Between two ck_e edges there must be exactly one ck_o edge. A lost or extra edge on either
    clock would pair the wrong edges, so it fails instead.
    """
    even = _edges("ck_e", even)
    odd = _edges("ck_o", odd)
    odd = odd[odd > even[0]]
    if odd.size == 0:
        raise ValueError("no ck_o edge follows a ck_e edge")
    before = np.searchsorted(even, odd, side="left") - 1

    # each ck_e edge has one ck_o edge after it, the last ck_e edge perhaps none yet
    if before[0] != 0 or np.any(np.diff(before) != 1) or before[-1] < even.size - 2:
        raise ValueError("ck_e and ck_o rising edges do not alternate")
    if odd.size < min_pairs:
        raise ValueError(f"{odd.size} ck_o edges follow a ck_e edge, at least {min_pairs} needed")
    return float(np.median(odd - even[before]))


def high_time(rising, falling, min_periods=MIN_PERIODS):
    """Median high time and median period of one clock, from its rising and falling crossings."""
    rising = _edges("rising", rising)
    falling = _edges("falling", falling)
    falling = falling[falling > rising[0]]
    periods = np.diff(rising)
    count = min(periods.size, falling.size)
    if count < min_periods:
        raise ValueError(f"{count} whole periods, at least {min_periods} needed")
    high = falling[:count] - rising[:count]
    if np.any(high <= 0) or np.any(high >= periods[:count]):
        raise ValueError("rising and falling edges do not alternate")
    return float(np.median(high)), float(np.median(periods))


def duty_error(rising, falling, min_periods=MIN_PERIODS):
    """High time less half the period (s), positive for a duty cycle above 50%."""
    high, period = high_time(rising, falling, min_periods)
    return high - 0.5 * period


def equivalent_offset(error, amplitude, period=PERIOD):
    """Input offset that moves the high time of a sinusoid of this peak by error, for an ideal comparator."""
    if error is None or not np.isfinite(error) or not abs(error) < 0.5 * period:
        raise ValueError(f"duty error {error!r} is not within half a period")
    if amplitude is None or not np.isfinite(amplitude) or amplitude <= 0:
        raise ValueError(f"amplitude {amplitude!r} must be positive")
    return float(amplitude * np.sin(np.pi * error / period))


# Trim search

def trim_search(value_at, target, bits, start):
    """Code whose measured value lies nearest the target, that value, and whether the target lay in range.

    The value may rise or fall with the code but must be monotone. The search starts from start
    and one code a quarter of the range below it, then measures the code that the line through
    the nearest known codes predicts, until two neighbouring codes hold the target or an end code
    falls short of it. A code is never measured twice.
    """
    if target is None or not np.isfinite(target):
        raise ValueError(f"target {target!r} is not a finite number")
    top = (1 << bits) - 1
    if not 0 <= start <= top:
        raise ValueError(f"start code {start} is outside 0 to {top}")
    known = {}

    def at(code):
        if code not in known:
            value = value_at(code)
            if value is None or not np.isfinite(value):
                raise ValueError(f"the value at code {code} is not a finite number: {value!r}")
            known[code] = float(value)
        return known[code]

    probe = start - (1 << (bits - 2)) if start >= 1 << (bits - 2) else start + (1 << (bits - 2))
    if at(start) == at(probe):
        raise ValueError(f"codes {start} and {probe} give the same value, {at(start):.4g}")
    sign = 1.0 if (at(probe) - at(start)) * (probe - start) > 0 else -1.0

    for _ in range(top + 1):
        codes = sorted(known)
        along = [sign * (known[code] - target) for code in codes]
        if any(later < earlier for earlier, later in zip(along, along[1:])):
            raise ValueError("the value is not monotone in the code: "
                             + ", ".join(f"{code}: {known[code]:.4g}" for code in codes))
        low = [code for code, offset in zip(codes, along) if offset <= 0]
        high = [code for code, offset in zip(codes, along) if offset >= 0]
        if low and high and min(high) - max(low) <= 1:
            best = min((max(low), min(high)), key=lambda code: abs(known[code] - target))
            return best, known[best], True
        if not low and codes[0] == 0 or not high and codes[-1] == top:
            end = codes[0] if not low else codes[-1]
            return end, known[end], False

        # next code on the line through the two known codes nearest the target
        if low and high:
            left, right = max(low), min(high)
            floor, ceiling = left + 1, right - 1
        elif low:
            left, right = codes[-2], codes[-1]
            floor, ceiling = codes[-1] + 1, top
        else:
            left, right = codes[0], codes[1]
            floor, ceiling = 0, codes[0] - 1
        if known[right] == known[left]:
            guess = floor if low and not high else ceiling
        else:
            guess = left + (target - known[left]) * (right - left) / (known[right] - known[left])
        at(int(min(max(round(guess), floor), ceiling)))
    raise ValueError("the trim search did not close")


# Decks

def mismatched_path(netlist, seed):
    return mismatched_copies(netlist, [(name, f"{name}_{SUFFIX}") for name in CELLS], seed)


def code_ties(skew, dcc, dcl):
    for name, code, bits in (("deskew", skew, 6), ("dcc", dcc, DCC_BITS), ("dcl", dcl, DCL_BITS)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 1 << bits:
            raise ValueError(f"{name} code {code!r} is outside 0 to {(1 << bits) - 1}")
    levels = [(f"sk{bit}", (skew >> bit) & 1) for bit in range(6)]
    levels += [(f"dcc{bit}", (dcc >> bit) & 1) for bit in range(DCC_BITS)]
    levels += [(f"dcl{bit}", (dcl >> bit) & 1) for bit in range(DCL_BITS)]
    return "\n".join(f"r{name} {name} {'vdd' if level else '0'} {{1k*rscale}}" for name, level in levels)


def path_body(skew, dcc, dcl, amplitude, raw):
    return f"""
* Floating switched-capacitor plates and dynamic flip-flop stages have no DC path, so every
* node gets a 100 Mohm leak for the operating point.
.options rshunt=1e8

* supplies, the path straight on the die supply as in clock_rx and lane_rx
vdd vdd 0 {{vdd}}
vdd_clk vdd_clk 0 {{vdd}}
vvss vss 0 0
{plant_figures.clock_supply()}
xref vdd_clk vref vbias vdd_clk 0 ref_gen

* forwarded clock, 50 ohm a side into the pads and the termination
vsp sp 0 sin({{0.75*vdd}} {amplitude:.6g} 8g 0 0 0)
vsn sn 0 sin({{0.75*vdd}} {amplitude:.6g} 8g 0 0 180)
rsp sp ckpadp 50
rsn sn ckpadn 50
cpadp ckpadp 0 {{100f*cscale}}
cpadn ckpadn 0 {{100f*cscale}}
xtermc ckpadp ckpadn cct vdd_clk 0 rx_term
ven en_s 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + 20e-12:.4e} {{vdd}})
ren en_s en 200

* static codes
{code_ties(skew, dcc, dcl)}

* shared part, with mismatch, and the other fifteen lanes' line inputs with the group wire
xprec ckpadp ckpadn en cp cn vbias vdd_clk 0 preamp_{SUFFIX}
xc2c cp cn en dcc0 dcc1 dcc2 dcc3 ck ckb vdd_ckf 0 cml2cmos_{SUFFIX}
xdist ck ckb ck16 vdd_ckf 0 clk_dist_{SUFFIX}
cload16 ck16 0 {{{plant_figures.DIST_LOAD}}}

* this lane, with mismatch
xdsk ck16 sk0 sk1 sk2 sk3 sk4 sk5 ckd vdd_ckf 0 deskew_line_{SUFFIX}
xbuf ckd dcl0 dcl1 dcl2 dcl3 dcl4 ck_e ck_o ck_div vdd_ckf 0 clk_buf_{SUFFIX}

* loads as in lane_rx: both slicers, the deserialiser and the route estimates
{plant_figures.slicer_clock_loads(["cct", "cp", "cn", "ck", "ckb", "ckd", "ck_div"])}

.control
set filetype=binary
tran {STEP} {STOP:.4e}
write {raw} {' '.join(SAVED)}
.endc
"""


class ClockPath:
    """One seed's clock path at one corner: its mismatched cells, run folder and the runs made so far."""

    def __init__(self, name, seed, netlist, corner, wire, amplitude, folder):
        self.name = name
        self.cells, self.devices = mismatched_path(netlist, seed)
        self.corner = corner
        self.wire = wire
        self.amplitude = amplitude
        self.folder = Path(folder) / name
        self.vdd = spice.vdd(corner)
        self.runs = {}

    def run(self, skew, dcc, dcl):
        """Duty of ck, even-to-odd spacing and the amplitude at the cml2cmos input at one set of codes.

        A clock with too few edges after the settling time leaves its figure None and says why.
        """
        key = (skew, dcc, dcl)
        if key in self.runs:
            return self.runs[key]
        label = f"skew{skew}_dcc{dcc}_dcl{dcl}"
        raw = f"{label}.raw"
        text = spice.deck(self.cells + path_body(skew, dcc, dcl, self.amplitude, raw), self.corner, self.wire,
                          levels=["rx_deser"], title=f"clock path {self.name} {label}")
        spice.run(text, self.folder, label)
        wave = spice.read_raw(self.folder / raw)
        times = wave["time"]

        def crossings(vector, direction):
            return measure.edge_times(times, wave[vector], self.vdd / 2, direction, SETTLED, times[-1])

        result = {"duty": None, "spacing": None, "lost": []}
        try:
            rising, falling = crossings("v(ck)", "rising"), crossings("v(ck)", "falling")
            if min(rising.size - 1, falling.size) < MIN_PERIODS:
                result["lost"].append(f"{rising.size} rising and {falling.size} falling ck edges")
            else:
                result["duty"] = duty_error(rising, falling)
            even, odd = crossings("v(ck_e)", "rising"), crossings("v(ck_o)", "rising")
            if min(even.size, odd.size) < MIN_PAIRS:
                result["lost"].append(f"{even.size} ck_e and {odd.size} ck_o rising edges")
            else:
                result["spacing"] = spacing(even, odd)
        except ValueError as error:
            raise ValueError(f"seed {self.name}, {label}: {error}") from None
        late = times >= SETTLED
        difference = wave["v(cp)"][late] - wave["v(cn)"][late]
        result["amplitude"] = 0.5 * float(np.max(difference) - np.min(difference))
        result["lost"] = [f"seed {self.name}, {label}: {message} after {1e9 * SETTLED:.3g} ns"
                          for message in result["lost"]]
        self.runs[key] = result
        return result

    def figure(self, skew, dcc, dcl, name):
        result = self.run(skew, dcc, dcl)
        if result[name] is None:
            raise ClockLost("; ".join(result["lost"]))
        return result[name]


def one_seed(job):
    """The seed's dcc found on the duty of ck, then its dcl on the spacing at that dcc and the lane's deskew code."""
    name, seed, netlist, corner, wire, amplitude, skew, trim, folder = job
    path = ClockPath(name, seed, netlist, corner, wire, amplitude, folder)
    result = {"name": name, "devices": path.devices, "lost": None, "trimmed": trim}
    try:
        untrimmed = path.run(skew, DCC_MIDDLE, DCL_MIDDLE)
        result["duty_before"] = path.figure(skew, DCC_MIDDLE, DCL_MIDDLE, "duty")
        result["spacing_before"] = path.figure(skew, DCC_MIDDLE, DCL_MIDDLE, "spacing") - UI
        result["amplitude"] = untrimmed["amplitude"]
        result["offset"] = equivalent_offset(result["duty_before"], untrimmed["amplitude"])
        if not trim:
            result["runs"] = len(path.runs)
            return result

        result["dcc"], result["duty_after"], result["dcc_in_range"] = trim_search(
            lambda code: path.figure(skew, code, DCL_MIDDLE, "duty"), 0.0, DCC_BITS, DCC_MIDDLE)
        result["spacing_dcc"] = path.figure(skew, result["dcc"], DCL_MIDDLE, "spacing") - UI
        result["dcl"], result["spacing_after"], result["dcl_in_range"] = trim_search(
            lambda code: path.figure(skew, result["dcc"], code, "spacing") - UI, 0.0, DCL_BITS, DCL_MIDDLE)
    except ClockLost as error:
        # A lost clock is a result of the seed, so the other seeds still run and the bench fails at the end
        result["lost"] = str(error)
    result["runs"] = len(path.runs)
    return result


# Report

COLUMNS = [
    ("duty_before", "duty error, dcc 8 (ps)"),
    ("duty_after", "duty error, trimmed (ps)"),
    ("spacing_before", "spacing error, mid codes (ps)"),
    ("spacing_after", "spacing error, trimmed (ps)"),
]


def table(results):
    """A reStructuredText table of the seeds' errors and codes, with the sigma and bound of each error."""
    columns = COLUMNS if results[0]["trimmed"] else [COLUMNS[0], COLUMNS[2]]
    codes = ["dcc", "dcl"] if results[0]["trimmed"] else []
    headings = ["seed", *(heading for _, heading in columns), *codes]
    rows = [[result["name"], *(f"{1e12 * result[key]:+.2f}" for key, _ in columns), *(str(result[code]) for code in codes)]
            for result in results]
    figures = [sigma_bound({result["name"]: result[key] for result in results}) for key, _ in columns]
    rows.append(["sigma", *(f"{1e12 * sigma:.2f}" for sigma, _ in figures), *("" for _ in codes)])
    rows.append(["bound", *(f"{1e12 * bound:.2f}" for _, bound in figures), *("" for _ in codes)])
    widths = [max(len(row[column]) for row in [headings, *rows]) for column in range(len(headings))]
    rule = "  ".join("=" * size for size in widths)
    lines = [rule, "  ".join(cell.ljust(size) for cell, size in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(size) for cell, size in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def forwarded_amplitude(corner, wire, folder):
    """Differential amplitude of the forwarded clock at the pads over the 7 dB channel, from the model's pulse."""
    pulses, _, _ = blocks.pulse_run("long", corner, folder, wire)
    return plant_figures.forwarded_clock(pulses)[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--wire", default="0.15f")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds of the list only, while designing")
    parser.add_argument("--skew", type=int, default=None, help="deskew code, the lane bench's at the corner by default")
    parser.add_argument("--amplitude", type=float, default=None,
                        help="forwarded clock amplitude at the pads (V), the model's over the 7 dB channel by default")
    parser.add_argument("--only", default=None, help="comma-separated seed names, instead of the first --seeds")
    parser.add_argument("--untrimmed", action="store_true", help="mid codes only, no trim search")
    parser.add_argument("--workers", type=int, default=WORKERS, help="seeds simulated side by side")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    if not 1 <= args.seeds <= len(SEEDS):
        raise ValueError(f"--seeds {args.seeds} is outside 1 to {len(SEEDS)}")
    if args.workers < 1:
        raise ValueError(f"--workers {args.workers} must be at least 1")
    chosen = SEEDS[:args.seeds]
    if args.only:
        names = args.only.split(",")
        chosen = [(name, seed) for name, seed in SEEDS if name in names]
        if len(chosen) != len(names):
            raise ValueError(f"--only {args.only}: seeds are named {', '.join(name for name, _ in SEEDS)}")

    os.environ["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", args.corner)
    corner = args.corner
    skew = LANE_SKEW[corner] if args.skew is None else args.skew
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "duty_seeds" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    amplitude = forwarded_amplitude(corner, args.wire, folder / "model") if args.amplitude is None else args.amplitude
    if not amplitude > 0:
        raise ValueError(f"forwarded clock amplitude {amplitude!r} must be positive")
    netlist = spice.cells([])

    jobs = [(name, seed, netlist, corner, args.wire, amplitude, skew, not args.untrimmed, folder)
            for name, seed in chosen]
    pool = ThreadPoolExecutor(args.workers)
    try:
        results = list(pool.map(one_seed, jobs))
    finally:
        # A failed seed ends the bench, so the seeds still waiting are not started
        pool.shutdown(wait=True, cancel_futures=True)

    print("seed names: " + ", ".join(f"{name} ({seed})" for name, seed in chosen))
    print(f"seeds = {len(results)}")
    print(f"skew_code = {skew}")
    print(f"clock_amplitude_mv = {1e3 * amplitude:.4g}")
    done = [result for result in results if result["lost"] is None]
    for result in done:
        name = result["name"]
        print(f"duty_error_before_ps_{name} = {1e12 * result['duty_before']:.3f}")
        print(f"spacing_error_before_ps_{name} = {1e12 * result['spacing_before']:.3f}")
        print(f"input_offset_mv_{name} = {1e3 * result['offset']:.3f}")
        print(f"amplitude_cml2cmos_mv_{name} = {1e3 * result['amplitude']:.4g}")
        print(f"runs_{name} = {result['runs']}")
        if not result["trimmed"]:
            continue
        print(f"dcc_{name} = {result['dcc']}")
        print(f"duty_error_after_ps_{name} = {1e12 * result['duty_after']:.3f}")
        print(f"dcc_in_range_{name} = {int(result['dcc_in_range'])}")
        print(f"spacing_error_dcc_trimmed_ps_{name} = {1e12 * result['spacing_dcc']:.3f}")
        print(f"dcl_{name} = {result['dcl']}")
        print(f"spacing_error_after_ps_{name} = {1e12 * result['spacing_after']:.3f}")
        print(f"dcl_in_range_{name} = {int(result['dcl_in_range'])}")

    trimmed = not args.untrimmed
    if len(done) > 1:
        for key, _ in COLUMNS if trimmed else [COLUMNS[0], COLUMNS[2]]:
            values = {result["name"]: result[key] for result in done}
            sigma, bound = sigma_bound(values)
            worst_name, worst_value = worst(values)
            print(f"{key}_ps_mean = {1e12 * np.mean(list(values.values())):.3f}")
            print(f"{key}_ps_sigma = {1e12 * sigma:.3f}")
            print(f"{key}_ps_sigma_bound = {1e12 * bound:.3f}")
            print(f"{key}_ps_worst = {1e12 * worst_value:.3f}")
            print(f"{key}_worst_seed = {worst_name}")
        for key in ("duty_after", "spacing_after") if trimmed else ():
            beyond = [result["name"] for result in done if abs(result[key]) > TARGET_PS * 1e-12]
            print(f"{key}_beyond_{TARGET_PS:g}ps = {len(beyond)}" + (f" ({', '.join(beyond)})" if beyond else ""))
    for trim in ("dcc", "dcl") if trimmed else ():
        outside = [result["name"] for result in done if not result[f"{trim}_in_range"]]
        print(f"{trim}_out_of_range = {len(outside)}" + (f" ({', '.join(outside)})" if outside else ""))
    print(f"devices_mismatched = {results[0]['devices']}")
    print(f"runs = {sum(result['runs'] for result in results)}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    if len(done) > 1:
        print()
        print(table(done))

    lost = [result["lost"] for result in results if result["lost"] is not None]
    print(f"clocks_lost = {len(lost)}")
    if lost:
        sys.exit("duty seeds bench failed: the clock was lost in " + "; ".join(lost))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"duty seeds bench failed: {error}")
