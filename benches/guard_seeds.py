#!/usr/bin/env python3
"""Tail gate error 1 ns after a wake over the mismatch seeds, with mismatch on the guard buffer only."""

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
import spice  # noqa: E402
from run_block import ALL_CASES, override  # noqa: E402
from mismatch import SEEDS, sigma_bound, subcircuit, with_mismatch, worst  # noqa: E402

DECK = spice.ROOT / "benches" / "blocks" / "cm_loop.sp"

# Guard buffer devices of cm_loop, the only ones that draw mismatch here
GUARD = re.compile(r"(?i)^x(buf_\w+|guard_\w+|bias_i)$")

# The bench deck gates at 3 ns and wakes at 103 ns. Its idle is stretched to the lane's 1 us, so
# the guard node has settled to the buffer's own offset before the wake.
GATE = 3e-9
HELD_AT = 2.9e-9
BENCH_WAKE = 103e-9
IDLE = 1e-6
AFTER_WAKE = 1e-9
STOP_AFTER = 1.5e-9
MAX_STEP = "20p"
SETTLE = 1e-6
LIMIT_MV = 2.0
# The held tail gate may move at most this much over a hold: the droop allowance of the plan
DRIFT_LIMIT_MV = 1.0
# HOLD_LIMIT counts cycles of the 1 GHz core clock
CORE_CYCLE = 1e-9
WORKERS = 2

SAVED = ["v(tailg)", "v(en)", "v(xloop.guard)", "v(xloop.hold)"]


# Measurements

def wake_error(times, tailg, enable, threshold, held_at, after=AFTER_WAKE):
    """Tail gate after the first enable rise past held_at less its value at held_at, and that rise.

    The enable must rise exactly once after held_at, and the waveform must run past the instant read.
    """
    times, tailg = measure._waveform(times, tailg, "tailg")
    _, enable = measure._waveform(times, enable, "enable")
    held_at = measure._scalar("held_at", held_at)
    if not times[0] <= held_at < times[-1]:
        raise ValueError(f"held_at {held_at:g} s lies outside the waveform")
    rises = measure.edge_times(times, enable, threshold, "rising", held_at, times[-1])
    if rises.size != 1:
        raise ValueError(f"{rises.size} enable rises after {held_at:g} s, expected one wake")
    wake = float(rises[0])
    if wake + after > times[-1]:
        raise ValueError(f"the waveform ends {1e12 * (times[-1] - wake):.0f} ps after the wake, "
                         f"before the {1e12 * after:.0f} ps read")
    held, late = np.interp([held_at, wake + after], times, tailg)
    return float(late - held), wake


# Decks

def shifted_loop(netlist, name, seed=None, shifts=None):
    """cm_loop renamed, with threshold shifts on its guard buffer: drawn from seed, or given by device.

    Draws come from the seeds' threshold model in the buffer's device order, so a resized device
    keeps its place in the draw.
    """
    body = subcircuit(netlist, "cm_loop")
    lines = body.splitlines()
    guard = [line for line in lines if line.split() and GUARD.match(line.split()[0])]
    if not guard:
        raise ValueError("cm_loop has no guard buffer devices (Xbuf_*, Xguard_*, Xbias_i)")
    draws = {}
    if seed is not None:
        buffer = ".subckt guard_buffer\n" + "\n".join(guard) + "\n.ends guard_buffer\n"
        copy, draws = with_mismatch(buffer, "guard_buffer", "guard_buffer", np.random.default_rng(seed))
        drawn = {line.split()[0]: line for line in copy.splitlines() if line.split() and GUARD.match(line.split()[0])}
    else:
        drawn = {}
    for device, shift in (shifts or {}).items():
        matches = [line for line in guard if line.split()[0].lower() == device.lower()]
        if len(matches) != 1:
            raise ValueError(f"{device} is not a guard buffer device of cm_loop")
        code, _, comment = matches[0].partition("$")
        drawn[matches[0].split()[0]] = f"{code.rstrip()} delvtrand={shift:.6e}" + (f" ${comment}" if comment else "")
        draws[matches[0].split()[0]] = shift
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = re.sub(r"(?i)(\.subckt\s+)cm_loop\b", rf"\g<1>{name}", line)
        elif words and words[0] in drawn:
            line = drawn[words[0]]
        out.append(line)
    return "\n".join(out) + "\n", draws


def retimed(text, wake):
    """The bench's sources with every instant from its wake on moved to the given wake."""
    def move(found):
        moment = float(found.group(1)) * 1e-9
        if moment < BENCH_WAKE:
            return found.group(0)
        return f"{1e9 * (moment - BENCH_WAKE + wake):.10g}n"

    out = []
    for line in text.splitlines():
        if line.split()[:1] and line.split()[0].lower().startswith("vsrc_"):
            line = re.sub(r"\b(\d+(?:\.\d+)?)n\b", move, line)
        out.append(line)
    return "\n".join(out)


def wake_body(loop_name, raw, idle=IDLE, max_step=MAX_STEP):
    """The cm_loop bench's circuit with the loop under test and a gate of the given idle, then one transient."""
    bench = DECK.read_text()
    circuit = bench[:bench.lower().index(".control")]
    circuit, count = re.subn(r"(?im)^(xloop\b.*\s)cm_loop\s*$", rf"\g<1>{loop_name}", circuit)
    if count != 1:
        raise ValueError(f"{DECK.name}: {count} Xloop lines, expected one")
    wake = GATE + idle
    return f"""{retimed(circuit, wake)}
.control
set filetype=binary
tran 0.5p {wake + STOP_AFTER:.6e} 0 {max_step}
write {raw} {' '.join(SAVED)}
.endc
"""


def one_run(job):
    """Tail gate error 1 ns after the wake, the guard less the hold just before it, and the hold's move in idle."""
    label, seed, shifts, netlist, corner, values, wire, idle, max_step, folder = job
    loop_name = f"cm_loop_{label}"
    loop, draws = shifted_loop(netlist, loop_name, seed, shifts)
    raw = f"{label}.raw"
    text = spice.deck(loop + wake_body(loop_name, raw, idle, max_step), corner, wire, levels=[], title=f"cm_loop wake {label}")
    text = override(text, values)
    run_folder = Path(folder) / label
    spice.run(text, run_folder, label)
    wave = spice.read_raw(run_folder / raw)
    times = wave["time"]
    error, wake = wake_error(times, wave["v(tailg)"], wave["v(en)"], values.get("vdd", spice.vdd(corner)) / 2, HELD_AT)
    guard, hold = np.interp(wake - 1e-9, times, wave["v(xloop.guard)"]), np.interp(wake - 1e-9, times, wave["v(xloop.hold)"])

    # the hold from 1 us after the gate, once the gate's own step has settled
    settled = np.interp(GATE + SETTLE, times, wave["v(xloop.hold)"]) if idle > 2 * SETTLE else None
    drift = None if settled is None else float(hold - settled)
    return {"name": label, "error": error, "guard_offset": float(guard - hold), "drift": drift, "draws": draws}


def default_hold():
    """The hold of the logic's reset HOLD_LIMIT (s)."""
    from lane import register_defaults  # the lane bench reads the reset values from rtl/
    return register_defaults(names=("hold_limit",))["hold_limit"] * CORE_CYCLE


def beyond_limit(values, limit_mv):
    """Names of the runs whose value (V) lies beyond limit_mv either way, in their order."""
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"run {name}: the value is {value}")
    return [name for name, value in values.items() if abs(value) > limit_mv * 1e-3]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=sorted(spice.CORNERS))
    parser.add_argument("--case", default=None, choices=sorted(ALL_CASES),
                        help="supply, temperature and passives of a crossed corner or range end (run_block.py)")
    parser.add_argument("--wire", default="0.15f")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds of the list only, while designing")
    parser.add_argument("--idle", default=str(IDLE),
                        help="idle before the wake (s), or 'default' for the logic's reset HOLD_LIMIT")
    parser.add_argument("--shift", action="append", default=[], metavar="DEVICE=VOLTS",
                        help="a given threshold shift on one guard buffer device, run beside the nominal loop")
    parser.add_argument("--max-step", default=MAX_STEP, help="largest time step, coarser for long idles")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    if not 1 <= args.seeds <= len(SEEDS):
        raise ValueError(f"--seeds {args.seeds} is outside 1 to {len(SEEDS)}")
    args.idle = default_hold() if args.idle == "default" else float(args.idle)
    if not args.idle > 0:
        raise ValueError(f"--idle {args.idle!r} must be positive")

    values = dict(ALL_CASES[args.case]) if args.case else {}
    corner = values.pop("corner", None) or args.corner or spice.corner_name()
    if args.case and args.corner and args.corner != corner:
        raise ValueError(f"--case {args.case} runs at {corner}, not --corner {args.corner}")
    os.environ["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", corner)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "guard_seeds" / (args.case or corner))
    netlist = spice.cells([])
    started = time.time()

    common = (netlist, corner, values, args.wire, args.idle, args.max_step, folder)
    jobs = [("nominal", None, None, *common)]
    if args.shift:
        shifts = {}
        for given in args.shift:
            device, _, volts = given.partition("=")
            shifts[device] = float(volts)
        jobs.append(("shifted", None, shifts, *common))
    else:
        jobs += [(name, seed, None, *common) for name, seed in SEEDS[:args.seeds]]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(one_run, jobs))

    print(f"case = {args.case or corner}" + "".join(f", {name} {value:g}" for name, value in values.items()))
    print(f"idle_ns = {1e9 * args.idle:.4g}")
    for result in results:
        name = result["name"]
        print(f"tailg_error_1n_mv_{name} = {1e3 * result['error']:.3f}")
        print(f"guard_offset_mv_{name} = {1e3 * result['guard_offset']:.3f}")
        if result["drift"] is not None:
            print(f"hold_drift_uv_{name} = {1e6 * result['drift']:.2f}")
        if result["draws"]:
            print(f"shifts_mv_{name} = " + ", ".join(f"{device} {1e3 * shift:+.2f}" for device, shift in result["draws"].items()))
    seeded = {result["name"]: result["error"] for result in results[1:]}
    if len(seeded) > 1:
        sigma, bound = sigma_bound(seeded)
        worst_name, worst_value = worst(seeded)
        offsets = {result["name"]: result["guard_offset"] for result in results[1:]}
        print(f"tailg_error_1n_mv_mean = {1e3 * np.mean(list(seeded.values())):.3f}")
        print(f"tailg_error_1n_mv_sigma = {1e3 * sigma:.3f}")
        print(f"tailg_error_1n_mv_sigma_bound = {1e3 * bound:.3f}")
        print(f"tailg_error_1n_mv_worst = {1e3 * worst_value:.3f}")
        print(f"tailg_error_1n_worst_seed = {worst_name}")
        print(f"guard_offset_mv_sigma = {1e3 * sigma_bound(offsets)[0]:.3f}")
        beyond = beyond_limit(seeded, LIMIT_MV)
        print(f"seeds_beyond_{LIMIT_MV:g}mv = {len(beyond)}" + (f" ({', '.join(beyond)})" if beyond else ""))
    drifts = {result["name"]: result["drift"] for result in results if result["drift"] is not None}
    drifted = []
    if drifts:
        drift_name, drift_value = worst(drifts)
        print(f"hold_drift_uv_worst = {1e6 * drift_value:.2f}")
        print(f"hold_drift_worst_run = {drift_name}")
        drifted = beyond_limit(drifts, DRIFT_LIMIT_MV)
        print(f"runs_drifting_beyond_{DRIFT_LIMIT_MV:g}mv = {len(drifted)}" + (f" ({', '.join(drifted)})" if drifted else ""))
    print(f"runs = {len(results)}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    failures = []
    if len(seeded) > 1 and beyond:
        failures.append(f"{len(beyond)} seeds beyond {LIMIT_MV:g} mV 1 ns after the wake")
    if drifted:
        failures.append(f"{len(drifted)} runs whose hold drifts beyond {DRIFT_LIMIT_MV:g} mV")
    if failures:
        sys.exit("guard seeds bench: " + "; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"guard seeds bench failed: {error}")
