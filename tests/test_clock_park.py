import numpy as np
import pytest

from model import clock_park

UI = clock_park.UI
STEP = UI / 50


def triangle(tail=0.0, tau=20 * UI):
    """A 1 UI pulse through a line with linear edges a UI long, plus an optional slow tail."""
    time = np.arange(0, 400 * UI, STEP)
    volts = np.clip(1 - np.abs(time / UI - 1), 0, None)
    volts += np.where(time > 2 * UI, tail * np.exp(-(time - 2 * UI) / tau), 0.0)
    return time, volts


def test_no_memory_full_park_is_settled():
    errors = clock_park.edge_errors(*triangle(), 1.0, 8, history_ui=100)
    assert np.max(np.abs(errors)) < 0.01e-12


def test_no_memory_half_park_moves_only_the_first_edge():
    # from +0.5 to -1 on straight edges the crossing sits a third of the way, not half
    errors = clock_park.edge_errors(*triangle(), 0.5, 8, history_ui=100)
    assert errors[0] == pytest.approx((1 / 3 - 1 / 2) * UI, abs=0.05e-12)
    assert np.max(np.abs(errors[1:])) < 0.01e-12


def test_slow_tail_makes_the_first_edge_late_after_a_full_park():
    errors = clock_park.edge_errors(*triangle(tail=0.02), 1.0, 8, history_ui=100)
    assert errors[0] > 0.3e-12
    assert abs(errors[0]) > abs(errors[-1])


def test_worst_keeps_the_sign_in_both_orders():
    assert clock_park.worst([1e-12, -3e-12]) == -3e-12
    assert clock_park.worst([-3e-12, 1e-12]) == -3e-12
    assert clock_park.worst([3e-12, -1e-12]) == 3e-12
    assert clock_park.worst([-1e-12, 3e-12]) == 3e-12


def test_garbled_pulses_fail():
    time, volts = triangle()
    with pytest.raises(ValueError):
        clock_park.edge_errors(time, np.where(time > UI, np.nan, volts), 1.0, 8, history_ui=100)
    with pytest.raises(ValueError):
        clock_park.edge_errors(time[:-1], volts, 1.0, 8, history_ui=100)
    with pytest.raises(ValueError):
        clock_park.edge_errors(time * 1.013, volts, 1.0, 8, history_ui=100)
    with pytest.raises(ValueError):
        clock_park.worst([])
