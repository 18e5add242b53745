"""Known-answer checks of the lane bench's codes and waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import plant_figures  # noqa: E402
import spice  # noqa: E402


def test_trim_codes_are_sign_and_magnitude_words():
    levels = plant_figures.code_levels(0x45, 6, 9, 33, 20)
    assert [levels[f"te{bit}"] for bit in range(7)] == [1, 0, 1, 0, 0, 0, 1]
    assert [levels[f"to{bit}"] for bit in range(7)] == [0, 1, 1, 0, 0, 0, 0]
    assert [levels[f"dcc{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert [levels[f"sk{bit}"] for bit in range(6)] == [1, 0, 0, 0, 0, 1]
    assert [levels[f"dcl{bit}"] for bit in range(5)] == [0, 0, 1, 0, 1]
    for word in (-1, 128):
        with pytest.raises(ValueError):
            plant_figures.code_levels(word, 0, 8, 0)


def test_phase_runs_only_inside_windows():
    plan = lane.Plan(180e-12, first_bits=48, idle=40e-9)
    points = lane.clock_points(plan, lane.T8, 50e-12, 0.7)
    times = np.array([moment for moment, _ in points])
    parked = (times > plan.times["park"]) & (times < plan.times["unpark"])
    assert not parked.any()
    assert not (times[1:] < plan.times["release1"] - plan.lead).any()
    first_rise = next(moment for moment, volts in points[1:] if volts == 0.7)
    assert first_rise == pytest.approx(plan.times["release1"] - plan.lead + 50e-12 + 12e-12)


def test_data_line_carries_its_bit_after_launch():
    plan = lane.Plan(180e-12, first_bits=48, idle=40e-9)
    stream = lane.Stream(0x7F, int(plan.times["end"] / lane.UI) + 64, shift=5)
    points = lane.data_points(plan, stream.word, 3, 20e-12, 0.7)
    times = np.array([moment for moment, _ in points])
    volts = np.array([level for _, level in points])
    first = int(plan.times["release1"] / lane.T2)
    for slot in (first, first + 1, first + 4):
        level = np.interp(slot * lane.T2 + 100e-12, times, volts)
        assert level == pytest.approx(0.7 * stream.bits[8 * slot + 3])


def test_stream_is_prbs7_from_its_shift():
    stream = lane.Stream(0x7F, 300, shift=10)
    assert list(stream.bits[:200]) == list(lane.measure.prbs7(210)[10:])
    assert stream.pattern[0] == 10 and stream.pattern[117] == 0


def test_pwl_drops_repeated_instants():
    assert spice.pwl([(0.0, 0.0), (0.0, 0.7), (1e-12, 0.7)]) == "pwl(0.000000e+00 0 1.000000e-12 0.7)"


def test_step_is_clamped_only_while_running():
    plan = lane.Plan(180e-12, first_bits=48, idle=40e-9)
    middle_of_idle = 0.5 * (plan.times["park"] + plan.times["unpark"])
    assert lane.spice.clamp_step(middle_of_idle, 1e-9, plan.windows, plan.clamp) == 1e-9
    before = plan.times["unpark"] - 0.3e-9
    assert lane.spice.clamp_step(before, 1e-9, plan.windows, plan.clamp) == pytest.approx(0.3e-9)
    assert lane.spice.clamp_step(plan.times["wake"], 1e-9, plan.windows, plan.clamp) == plan.clamp


def test_deck_edit_fails_unless_each_pattern_takes():
    assert lane.edit("Rterm_p padp ct 50\n", r"(?m)^Rterm_p padp ct ", "Rterm_p farp ct ", 1) == "Rterm_p farp ct 50\n"
    with pytest.raises(ValueError):
        lane.edit("Rterm padp ct 50\n", r"(?m)^Rterm_p padp ct ", "Rterm_p farp ct ", 1)
    with pytest.raises(ValueError):
        lane.edit("Cpad_p a 0 1f\n", r"(?m)^(Cpad_[pn]|Cfar_[pn]) .*$\n", "", 4)


def test_wake_in_the_last_cycle_of_a_refresh():
    held = lane.Plan(180e-12, first_bits=72, idle=3e-6, refresh=2e-6)
    inside = lane.Plan(180e-12, first_bits=72, idle=2.5e-6, refresh=2e-6, refresh_hold=0.0)
    assert held.times["wake"] - held.times["refresh_off"] == pytest.approx(lane.REFRESH_HOLD)
    assert inside.times["refresh_off"] == inside.times["wake"]
    assert inside.times["wake"] - inside.times["refresh_on"] == pytest.approx(2e-6)
    # the driver stays on from the refresh into the burst, and the held run gates it before its wake
    enable = dict(lane.controls(inside))["tx_en"]
    assert [level for moment, level in enable if moment > inside.times["off"]] == [1, 1]
    enable = dict(lane.controls(held))["tx_en"]
    assert [level for moment, level in enable if moment > held.times["off"]] == [1, 0, 1]
    segments = inside.segments()
    assert "hold" not in segments and segments["refresh"] == (inside.times["refresh_on"], inside.times["unpark"])
    with pytest.raises(ValueError):
        lane.Plan(180e-12, first_bits=72, idle=2.0e-6, refresh=2e-6, refresh_hold=0.0)
