"""Known-answer and bad-input tests of the transmit clock-skew bench's reading of its deck."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import tx_skew  # noqa: E402
from test_measure import _lag_record  # noqa: E402


def wave(serialiser, pads):
    """A deck's vectors with the clock the given (rising, falling) lags behind the data at each place."""
    found = {}
    for (rising, falling), ((dp, dn), (cp, cn)) in zip((serialiser, pads), tx_skew.PAIRS.values()):
        times, data, clock = _lag_record(rising, falling)
        found.update({"time": times, dp: 0.35 + data / 2, dn: 0.35 - data / 2, cp: 0.35 + clock / 2, cn: 0.35 - clock / 2})
    return found


def test_lags_at_each_place():
    # unequal lags in both orders, so a swapped place or a swapped edge shows
    found = tx_skew.lags(wave((3.0e-12, 1.5e-12), (1.0e-12, 4.5e-12)))
    assert found["serialiser"] == pytest.approx((3.0e-12, 1.5e-12), abs=0.3e-12)
    assert found["pads"] == pytest.approx((1.0e-12, 4.5e-12), abs=0.3e-12)


def test_lags_refuse_a_missing_vector():
    vectors = wave((3.0e-12, 1.5e-12), (1.0e-12, 4.5e-12))
    del vectors["v(ckpadn)"]
    with pytest.raises(ValueError):
        tx_skew.lags(vectors)


def test_lags_refuse_a_stopped_clock():
    vectors = wave((3.0e-12, 1.5e-12), (1.0e-12, 4.5e-12))
    vectors["v(ckq)"] = np.full(vectors["time"].size, 0.35)
    vectors["v(ckqb)"] = np.full(vectors["time"].size, 0.35)
    with pytest.raises(ValueError):
        tx_skew.lags(vectors)
