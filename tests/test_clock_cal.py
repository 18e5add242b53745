"""Known-answer and bad-input tests of the clock lane check's figures."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import clock_cal  # noqa: E402

VDD = 0.7
GRID = np.arange(0.0, 4.2e-9, 0.5e-12)


def square(period, delay=10e-12):
    phase = np.mod(GRID - delay, period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def wave(ck_e=None, ck_o=None, pads_mv=1.0):
    pads = 1e-3 * pads_mv * np.sin(2 * np.pi * 1e9 * GRID)
    return {"time": GRID, "v(ck16)": square(125e-12), "v(xrx.ck_e)": square(125e-12) if ck_e is None else ck_e,
            "v(xrx.ck_o)": square(125e-12, 72.5e-12) if ck_o is None else ck_o,
            "v(padp)": 0.525 + pads / 2, "v(padn)": 0.525 - pads / 2,
            "v(ckpadp)": 0.525 + 0.08 * np.sign(square(125e-12) - VDD / 2),
            "v(ckpadn)": 0.525 - 0.08 * np.sign(square(125e-12) - VDD / 2)}


def test_clock_edges_and_period():
    count, period = clock_cal.clock_figures(wave(), "v(ck16)", VDD, *clock_cal.JUDGED)
    assert count == 16 and period == pytest.approx(125e-12, abs=0.1e-12)
    count, period = clock_cal.clock_figures(dict(wave(), **{"v(ck16)": square(250e-12)}), "v(ck16)", VDD,
                                            *clock_cal.JUDGED)
    assert count == 8 and period == pytest.approx(250e-12, abs=0.1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_difference_either_sign(sign):
    data = wave(pads_mv=sign * 3.0)
    assert 1e3 * clock_cal.largest_difference(data, "v(padp)", "v(padn)", *clock_cal.JUDGED) == pytest.approx(3.0, rel=1e-3)
    assert 1e3 * clock_cal.largest_difference(data, "v(padn)", "v(padp)", *clock_cal.JUDGED) == pytest.approx(3.0, rel=1e-3)


def test_judge_passes_a_running_lane_and_catches_each_fault():
    figures, failed = clock_cal.judge("cal", wave(), VDD)
    assert failed == [] and figures["cal_ck_e_edges"] == 16 and figures["cal_ck_o_edges"] == 16
    assert figures["cal_clock_pad_swing_mv"] == pytest.approx(160.0)
    assert len(clock_cal.judge("cal", wave(ck_o=square(250e-12)), VDD)[1]) == 1
    assert len(clock_cal.judge("cal", wave(pads_mv=8.0), VDD)[1]) == 1
    # with the data receiver off only ck16 is judged, and the pads are reported
    figures, failed = clock_cal.judge("data_rx_off", wave(ck_e=np.zeros_like(GRID), pads_mv=8.0), VDD)
    assert failed == [] and "data_rx_off_ck_e_edges" not in figures


def test_missing_or_garbled_waves_fail():
    data = wave()
    with pytest.raises(KeyError):
        clock_cal.judge("cal", {key: value for key, value in data.items() if key != "v(xrx.ck_o)"}, VDD)
    with pytest.raises(ValueError):
        clock_cal.clock_figures(dict(data, **{"v(ck16)": np.where(GRID > 3e-9, np.nan, data["v(ck16)"])}),
                                "v(ck16)", VDD, *clock_cal.JUDGED)
    with pytest.raises(ValueError):
        clock_cal.clock_figures(dict(data, **{"v(ck16)": np.zeros_like(GRID)}), "v(ck16)", VDD, *clock_cal.JUDGED)
    with pytest.raises(ValueError):
        clock_cal.largest_difference(dict(data, **{"v(padp)": np.full_like(GRID, np.nan)}), "v(padp)", "v(padn)",
                                     *clock_cal.JUDGED)


def test_clock_levels_take_their_own_enables():
    for case, (tx_en, clock_tx_en, rx_en, clock_rx_en) in clock_cal.CASES.items():
        text = clock_cal.deck(case, VDD)
        clock_tx = re.search(r"(?m)^xclock_tx (.*) clock_tx$", text).group(1).split()
        clock_rx = re.search(r"(?m)^xclock_rx (.*) clock_rx$", text).group(1).split()
        assert {"tx_en", "rx_en"}.isdisjoint(clock_tx + clock_rx)
        assert not re.search(r"(?m)^v\S*_b_s ", text)
        final = re.search(r"(?m)^vrx_en_s rx_en_s 0 pwl\(.* (\S+)\)$", text).group(1)
        assert float(final) == pytest.approx(rx_en * VDD)
    assert clock_cal.CASES["cal"][0] == 0 and clock_cal.CASES["data_rx_off"][2] == 0
