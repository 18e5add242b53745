#!/usr/bin/env python3
"""Run one block deck at one corner: python3 benches/run_block.py benches/blocks/NAME.sp [--corner tt] [--wire 0.15f]"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--wire", default="0.15f")
    parser.add_argument("--temp", type=float, default=None, help="temperature instead of the corner's, for crossed corners")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    body = Path(args.deck).read_text()
    name = Path(args.deck).stem
    label = args.corner if args.temp is None else f"{args.corner}_{args.temp:g}C"
    folder = Path(args.out or spice.ROOT / "build" / "blocks" / f"{name}.{label}")
    text = spice.deck(body, args.corner, args.wire, title=name)
    if args.temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {args.temp:g}", text)
    log = spice.run(text, folder, name)
    for key, value in spice.measures(log).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        sys.exit(f"simulation failed: {error}")
