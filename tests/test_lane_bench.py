"""Known-answer checks of the lane bench's codes and waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402


def test_trim_codes_are_sign_and_magnitude():
    levels = lane.code_levels(-5, 6, 9, 33)
    assert [levels[f"te{bit}"] for bit in range(7)] == [1, 0, 1, 0, 0, 0, 1]
    assert [levels[f"to{bit}"] for bit in range(7)] == [0, 1, 1, 0, 0, 0, 0]
    assert [levels[f"dcc{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert [levels[f"sk{bit}"] for bit in range(6)] == [1, 0, 0, 0, 0, 1]


def test_phase_runs_only_inside_windows():
    plan = lane.Plan(180e-12, idle=40e-9)
    points = lane.clock_points(plan, lane.T8, 50e-12, 0.7)
    times = np.array([moment for moment, _ in points])
    parked = (times > plan.times["park"]) & (times < plan.times["unpark"])
    assert not parked.any()
    first_rise = next(moment for moment, volts in points[1:] if volts == 0.7)
    assert first_rise == pytest.approx(50e-12 + 12e-12)


def test_data_line_carries_its_bit_after_launch():
    plan = lane.Plan(180e-12, idle=40e-9)
    stream = lane.Stream(0x7F, int(plan.times["end"] / lane.T2) + 8)
    points = lane.data_points(plan, stream.word, 3, 20e-12, 0.7)
    times = np.array([moment for moment, _ in points])
    volts = np.array([level for _, level in points])
    for slot in (1, 2, 5):
        level = np.interp(slot * lane.T2 + 100e-12, times, volts)
        assert level == pytest.approx(0.7 * stream.bits[8 * slot + 3])
    inverted = lane.data_points(plan, stream.word, 3, 20e-12, 0.7, invert=True)
    assert np.interp(lane.T2 + 100e-12, *zip(*inverted)) == pytest.approx(0.7 * (1 - stream.bits[11]))


def test_pwl_drops_repeated_instants():
    assert lane.pwl([(0.0, 0.0), (0.0, 0.7), (1e-12, 0.7)]) == "pwl(0.000000e+00 0 1.000000e-12 0.7)"


def test_step_control_is_coarse_only_while_parked():
    plan = lane.Plan(180e-12, idle=40e-9)
    times = np.array([moment for moment, _ in lane.pace_points(plan)])
    assert np.all(np.diff(times)[np.diff(times) < 1e-9] == pytest.approx(plan.pace))
    assert not ((times > plan.times["park"]) & (times < plan.times["unpark"])).any()
