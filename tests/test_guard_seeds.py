"""Known-answer and bad-input tests of the guard seeds bench's wake error, mismatch placement and retiming."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import guard_seeds  # noqa: E402
import spice  # noqa: E402

NS = 1e-9
MV = 1e-3


def wake_record(held=0.414, late=0.4165, wake=20 * NS, stop=22 * NS, pulled=0.0):
    """Tail gate held until 3 ns, pulled down through idle, back at late from the wake on."""
    times = np.linspace(0, stop, 4401)
    tailg = np.where(times < 3 * NS, held, pulled)
    tailg = np.where(times >= wake + 50e-12, late, tailg)
    enable = np.where((times >= 3 * NS) & (times < wake), 0.0, 0.7)
    return times, tailg, enable


# error 1 ns after wake

def test_wake_error_of_a_known_step():
    times, tailg, enable = wake_record()
    error, wake = guard_seeds.wake_error(times, tailg, enable, 0.35, 2.9 * NS)
    assert error == pytest.approx(2.5 * MV, abs=1e-9)
    assert wake == pytest.approx(20 * NS, abs=10e-12)


def test_wake_error_keeps_its_sign():
    times, tailg, enable = wake_record(late=0.4095)
    error, _ = guard_seeds.wake_error(times, tailg, enable, 0.35, 2.9 * NS)
    assert error == pytest.approx(-4.5 * MV, abs=1e-9)


def test_wake_error_is_read_one_ns_after_the_wake():
    # the tail gate ramps 1 mV a ns after the wake, so a read at 2 ns would double the error
    times, tailg, enable = wake_record(late=0.414)
    tailg = tailg + np.where(times > 20 * NS, (times - 20 * NS) * 1e6, 0.0)
    error, _ = guard_seeds.wake_error(times, tailg, enable, 0.35, 2.9 * NS)
    assert error == pytest.approx(1.0 * MV, abs=0.01 * MV)


def test_wake_error_refuses_a_record_without_a_wake():
    times, tailg, enable = wake_record()
    with pytest.raises(ValueError):
        guard_seeds.wake_error(times, tailg, np.where(times < 3 * NS, 0.7, 0.0), 0.35, 2.9 * NS)


def test_wake_error_refuses_two_wakes():
    times, tailg, enable = wake_record()
    enable = np.where((times > 10 * NS) & (times < 12 * NS), 0.7, enable)
    with pytest.raises(ValueError):
        guard_seeds.wake_error(times, tailg, enable, 0.35, 2.9 * NS)


def test_wake_error_refuses_a_record_that_ends_too_soon():
    times, tailg, enable = wake_record(stop=20.8 * NS)
    with pytest.raises(ValueError):
        guard_seeds.wake_error(times, tailg, enable, 0.35, 2.9 * NS)


@pytest.mark.parametrize("damage", ["nan", "short", "none"])
def test_wake_error_refuses_garbled_records(damage):
    times, tailg, enable = wake_record()
    if damage == "nan":
        tailg[100] = np.nan
    elif damage == "short":
        tailg = tailg[:-5]
    else:
        tailg = None
    with pytest.raises(ValueError):
        guard_seeds.wake_error(times, tailg, enable, 0.35, 2.9 * NS)


# mismatch on the guard buffer only

def shifted_devices(text):
    return {line.split()[0] for line in text.splitlines() if "delvtrand" in line}


def test_seeded_loop_draws_on_the_guard_buffer_only():
    netlist = spice.cells([])
    loop, draws = guard_seeds.shifted_loop(netlist, "cm_loop_s1", seed=1)
    shifted = shifted_devices(loop)
    assert shifted and shifted == set(draws)
    assert all(guard_seeds.GUARD.match(device) for device in shifted)
    assert "Xbuf_p" in shifted and "Xin_p" not in shifted and "Xiso_hold" not in shifted
    assert re.search(r"(?im)^\.subckt\s+cm_loop_s1\s", loop)


def test_seeds_draw_the_same_shifts_each_time_and_differ_between_seeds():
    netlist = spice.cells([])
    first = guard_seeds.shifted_loop(netlist, "a", seed=3)[1]
    again = guard_seeds.shifted_loop(netlist, "b", seed=3)[1]
    other = guard_seeds.shifted_loop(netlist, "c", seed=4)[1]
    assert first == again and first != other


def test_a_given_shift_lands_on_its_device():
    loop, draws = guard_seeds.shifted_loop(spice.cells([]), "cm_loop_given", shifts={"Xbuf_p": 0.021})
    assert draws == {"Xbuf_p": 0.021}
    line = next(line for line in loop.splitlines() if line.startswith("Xbuf_p "))
    assert "delvtrand=2.100000e-02" in line
    with pytest.raises(ValueError):
        guard_seeds.shifted_loop(spice.cells([]), "cm_loop_given", shifts={"Xin_p": 0.021})


def test_a_loop_without_a_guard_buffer_fails():
    bare = ".subckt cm_loop a b\nXin_p a b c vss nlvt nfin=8 l=100n\n.ends cm_loop\n"
    with pytest.raises(ValueError):
        guard_seeds.shifted_loop(bare, "cm_loop_bare", seed=1)


# wake deck

def test_retiming_moves_the_wake_and_nothing_before_it():
    line = "Vsrc_en src_en 0 PWL(0 {vdd} 3n {vdd} 3.015n 0 103n 0 103.015n {vdd})"
    moved = guard_seeds.retimed(line, 1003e-9)
    assert moved == "Vsrc_en src_en 0 PWL(0 {vdd} 3n {vdd} 3.015n 0 1003n 0 1003.015n {vdd})"
    assert guard_seeds.retimed("Cw_en en 0 {wire*cscale}", 1003e-9) == "Cw_en en 0 {wire*cscale}"


def test_wake_deck_puts_the_loop_under_test_in_place():
    body = guard_seeds.wake_body("cm_loop_s2", "s2.raw", idle=1e-6)
    assert re.search(r"(?im)^xloop\b.*\bcm_loop_s2$", body)
    assert "1003.015n" in body and "103.015n" not in body


def test_default_hold_is_the_logics_reset_hold_limit():
    # HOLD_LIMIT resets to 1 000 000 cycles of the 1 GHz core clock
    assert guard_seeds.default_hold() == pytest.approx(1e-3)


def test_ff_hot_is_the_leakiest_end_of_the_range():
    case = guard_seeds.ALL_CASES["ff_hot"]
    assert (case["corner"], case["vdd"], case["temp"]) == ("ff", 0.735, 105)


def test_a_drift_beyond_the_limit_is_caught_either_way():
    drifts = {"nominal": 0.2e-3, "s4": 1.4e-3, "s6": -1.2e-3, "s7": 0.999e-3}
    assert guard_seeds.beyond_limit(drifts, guard_seeds.DRIFT_LIMIT_MV) == ["s4", "s6"]
    flipped = dict(reversed(list(drifts.items())))
    assert guard_seeds.beyond_limit(flipped, guard_seeds.DRIFT_LIMIT_MV) == ["s6", "s4"]
    # a drift of half the limit is held, twice the limit is not
    assert guard_seeds.beyond_limit({"s1": 0.5e-3}, 1.0) == []
    assert guard_seeds.beyond_limit({"s1": 2e-3}, 1.0) == ["s1"]


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_run_without_a_drift_figure_fails(value):
    with pytest.raises(ValueError):
        guard_seeds.beyond_limit({"nominal": 0.1e-3, "s2": value}, guard_seeds.DRIFT_LIMIT_MV)
