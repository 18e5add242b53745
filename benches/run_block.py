#!/usr/bin/env python3
"""Run one block deck at one corner: python3 benches/run_block.py benches/blocks/NAME.sp [--corner tt] [--wire 0.15f]"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--wire", default="0.15f")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    body = Path(args.deck).read_text()
    name = Path(args.deck).stem
    folder = Path(args.out or spice.ROOT / "build" / "blocks" / f"{name}.{args.corner}")
    log = spice.run(spice.deck(body, args.corner, args.wire, title=name), folder, name)
    for key, value in spice.measures(log).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        sys.exit(f"simulation failed: {error}")
