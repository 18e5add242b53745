#!/usr/bin/env python3
"""The forwarded clock's rising and falling crossings against the data's at the transmit pads, and
at the serialiser's outputs, from the tx_clock_skew deck at one corner."""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import slots  # noqa: E402
import spice  # noqa: E402

DECK = spice.ROOT / "benches" / "blocks" / "tx_clock_skew.sp"
UI = 62.5e-12
# after the release at 2.37 ns, to the end of the deck
WINDOW = (2.6e-9, 5.0e-9)
PAIRS = {
    "serialiser": (("v(xtx.q)", "v(xtx.qb)"), ("v(ckq)", "v(ckqb)")),
    "pads": (("v(padp)", "v(padn)"), ("v(ckpadp)", "v(ckpadn)")),
}


def lags(wave):
    """Rising and falling clock lags behind the data (s) at each place of PAIRS."""
    found = {}
    for place, ((dp, dn), (cp, cn)) in PAIRS.items():
        missing = [name for name in (dp, dn, cp, cn) if name not in wave]
        if missing:
            raise ValueError(f"tx skew: the deck wrote no {', '.join(missing)}")
        found[place] = measure.clock_lags(wave["time"], wave[dp] - wave[dn], wave[cp] - wave[cn], UI, *WINDOW)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--wire", default="0.15f")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    os.environ["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(args.out or spice.ROOT / "build" / "tx_skew" / args.corner)
    started = time.time()
    text = spice.deck(DECK.read_text(), args.corner, args.wire, levels=["tx_serializer", "lane_tx", "clock_tx"], title="tx clock skew")
    spice.run(text, folder, "tx_clock_skew")
    for place, (rising, falling) in lags(spice.read_raw(folder / "tx_clock_skew.raw")).items():
        print(f"clock_lag_rising_{place}_ps = {1e12 * rising:.3f}")
        print(f"clock_lag_falling_{place}_ps = {1e12 * falling:.3f}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"bench_cpu_s = {slots.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"tx skew bench failed: {error}")
