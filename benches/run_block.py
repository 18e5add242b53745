#!/usr/bin/env python3
"""Run one block deck at one corner: python3 benches/run_block.py benches/blocks/NAME.sp [--corner tt | --case ss_cold] [--judge]"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import aperture  # noqa: E402
import block_figures  # noqa: E402
import spice  # noqa: E402

# Crossed corners inside the specification's supply, temperature and RC ranges
CASES = {
    "ss_cold": {"corner": "ss", "vdd": 0.665, "temp": 0, "rscale": 1.15, "cscale": 1.15},
    "ff_hot_low": {"corner": "ff", "vdd": 0.665, "temp": 105, "rscale": 0.85, "cscale": 0.85},
    "ss_rc_low": {"corner": "ss", "vdd": 0.665, "temp": 105, "rscale": 0.85, "cscale": 0.85},
    "ff_rc_high": {"corner": "ff", "vdd": 0.735, "temp": 0, "rscale": 1.15, "cscale": 1.15},
}

# Ends of the range for one figure each, outside the crossed table: the hold's leakage is worst
# with fast devices, high supply and 105 C
ENDS = {
    "ff_hot": {"corner": "ff", "vdd": 0.735, "temp": 105, "rscale": 0.85, "cscale": 0.85},
}
ALL_CASES = {**CASES, **ENDS}

# Decks whose raw files a bench function reduces after the run
READERS = {"strongarm": aperture.read}

OVERRIDES = [("vdd", r"\.param vdd=", ".param vdd={:g}", "{:g}V"),
             ("temp", r"\.temp ", ".temp {:g}", "{:g}C"),
             ("rscale", r"\.param rscale=", ".param rscale={:g}", "r{:g}"),
             ("cscale", r"\.param cscale=", ".param cscale={:g}", "c{:g}")]


def settings(args):
    """Corner, header values and folder label from --case and the single options."""
    case = ALL_CASES[args.case] if args.case else {}
    if args.case and args.corner and args.corner != case["corner"]:
        raise SystemExit(f"--case {args.case} runs at {case['corner']}, not --corner {args.corner}")
    corner = case.get("corner") or args.corner or spice.corner_name()
    values, label = {}, [args.case or corner]
    for name, _, _, tag in OVERRIDES:
        given = getattr(args, name)
        if given is not None:
            values[name] = given
            if not args.case or given != case[name]:
                label.append(tag.format(given))
        elif name in case:
            values[name] = case[name]
    return corner, values, "_".join(label)


def override(text, values):
    """Replace the header's line for each given value, and refuse a header that lacks one."""
    for name, pattern, line, _ in OVERRIDES:
        if name not in values:
            continue
        text, count = re.subn(rf"(?m)^{pattern}.*$", line.format(values[name]), text)
        if count != 1:
            raise spice.SimulationError(f"{count} header lines for {name} in the deck, expected one")
    return text


def judged(deck, values, corner):
    """Lines giving each row of the deck in the block table against its limit at the device corner, and
    whether every limited row passed. A deck with no limited row at the corner fails."""
    if deck not in block_figures.FIGURES:
        return [f"failed: {deck} has no rows in the block table"], False
    lines, held, passed = [], 0, True
    for figure in block_figures.FIGURES[deck]:
        value, verdict, note = block_figures.judge(figure, values, corner)
        limit = figure.limit(corner)
        if value is None:
            lines.append(f"{verdict}: {deck} {corner} {figure.row}, {note}")
        else:
            shown = f"{value:.4g} {figure.unit}".strip()
            lines.append(f"{verdict}: {deck} {corner} {figure.row} = {shown}" + (f" ({limit})" if limit else ""))
        if verdict != "reported":
            held += 1
        if verdict in ("miss", "failed"):
            passed = False
    if not held:
        lines.append(f"failed: no row of {deck} has a limit at {corner}")
        passed = False
    return lines, passed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default=None, choices=sorted(spice.CORNERS))
    parser.add_argument("--case", default=None, choices=sorted(ALL_CASES), help="crossed corner or range end from the tables above")
    parser.add_argument("--wire", default="0.15f")
    parser.add_argument("--vdd", type=float, default=None, help="supply instead of the corner's")
    parser.add_argument("--temp", type=float, default=None, help="temperature instead of the corner's")
    parser.add_argument("--rscale", type=float, default=None, help="resistor scale instead of the corner's")
    parser.add_argument("--cscale", type=float, default=None, help="capacitor scale instead of the corner's")
    parser.add_argument("--out", default=None)
    parser.add_argument("--judge", action="store_true", help="hold the figures to the block table's limits")
    args = parser.parse_args()

    corner, values, label = settings(args)
    body = Path(args.deck).read_text()
    name = Path(args.deck).stem
    folder = Path(args.out or spice.ROOT / "build" / "blocks" / f"{name}.{label}")
    text = override(spice.deck(body, corner, args.wire, title=name), values)
    log = spice.run(text, folder, name)
    measured = spice.measures(log)
    for key, value in measured.items():
        print(f"{key} = {value:.6g}")
    if name in READERS:
        for key, value in READERS[name](folder, corner).items():
            measured[key] = value
            print(f"{key} = {value:.6g}")
    if args.judge:
        lines, passed = judged(name, measured, corner)
        print("\n".join(lines))
        return 0 if passed else 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"simulation failed: {error}")
