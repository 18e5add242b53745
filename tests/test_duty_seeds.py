"""Known-answer and bad-input tests of the duty seeds bench's edge measurements, sigma, worst pick and trim search."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty_seeds  # noqa: E402
import measure  # noqa: E402

PS = 1e-12
PERIOD = 125 * PS


def clock(high, count=8, start=40 * PS, period=PERIOD):
    """Rising and falling edge times of a clock with the given high time."""
    rising = start + period * np.arange(count)
    return rising, rising + high


# duty from edges

def test_duty_error_of_a_known_clock():
    rising, falling = clock(70 * PS)
    assert duty_seeds.duty_error(rising, falling) == pytest.approx(7.5 * PS, abs=1e-15)
    high, period = duty_seeds.high_time(rising, falling)
    assert high == pytest.approx(70 * PS, abs=1e-15)
    assert period == pytest.approx(PERIOD, abs=1e-15)


def test_swapped_edges_give_the_opposite_error():
    rising, falling = clock(70 * PS)
    assert duty_seeds.duty_error(falling, rising) == pytest.approx(-7.5 * PS, abs=1e-15)


def test_duty_error_at_twice_the_period_is_not_halved():
    rising, falling = clock(140 * PS, period=2 * PERIOD)
    assert duty_seeds.duty_error(rising, falling) == pytest.approx(15 * PS, abs=1e-15)


def test_duty_from_a_sampled_clock():
    # 8 GHz clock high for 66 ps, sampled every 0.5 ps with 10 ps edges
    times = np.arange(0, 1.2e-9, 0.5 * PS)
    phase = np.mod(times - 30 * PS, PERIOD)
    level = np.clip(np.minimum(phase, 66 * PS - phase + 10 * PS) / (10 * PS), 0, 1) * 0.7
    rising = measure.edge_times(times, level, 0.35, "rising", 0, times[-1])
    falling = measure.edge_times(times, level, 0.35, "falling", 0, times[-1])
    assert duty_seeds.duty_error(rising, falling) == pytest.approx(3.5 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("rising, falling", [
    (None, [1.0, 2.0]),
    ([], [1.0, 2.0]),
    ([0.0, 1.0, np.nan, 3.0], [0.5, 1.5, 2.5]),
    ([0.0, 2.0, 1.0, 3.0], [0.5, 1.5, 2.5]),
    ([0.0, 1.0], [0.5]),
])
def test_duty_refuses_garbled_edges(rising, falling):
    with pytest.raises(ValueError):
        duty_seeds.duty_error(rising, falling)


def test_duty_refuses_a_lost_falling_edge():
    rising, falling = clock(60 * PS)
    with pytest.raises(ValueError):
        duty_seeds.duty_error(rising, np.delete(falling, 3))


# spacing

def test_spacing_of_known_edges():
    even = 40 * PS + PERIOD * np.arange(8)
    assert duty_seeds.spacing(even, even + 58 * PS) == pytest.approx(58 * PS, abs=1e-15)


def test_swapped_clocks_give_the_other_half_period():
    even = 40 * PS + PERIOD * np.arange(8)
    odd = even + 58 * PS
    assert duty_seeds.spacing(odd, even) == pytest.approx(67 * PS, abs=1e-15)


def test_spacing_refuses_a_lost_or_extra_edge():
    even = 40 * PS + PERIOD * np.arange(8)
    odd = even + 58 * PS
    with pytest.raises(ValueError):
        duty_seeds.spacing(even, np.delete(odd, 3))
    with pytest.raises(ValueError):
        duty_seeds.spacing(np.delete(even, 3), odd)
    with pytest.raises(ValueError):
        duty_seeds.spacing(even, np.sort(np.append(odd, odd[2] + 20 * PS)))


@pytest.mark.parametrize("odd", [None, [], [np.nan, 1e-9], [2e-10, 1e-10]])
def test_spacing_refuses_garbled_edges(odd):
    with pytest.raises(ValueError):
        duty_seeds.spacing(40 * PS + PERIOD * np.arange(8), odd)


# equivalent offset

def test_offset_of_a_known_duty_error():
    # a quarter of a period high too long on a 100 mV sinusoid is 100 mV * sin(pi / 8)
    assert duty_seeds.equivalent_offset(PERIOD / 8, 0.1) == pytest.approx(0.1 * np.sin(np.pi / 8))
    assert duty_seeds.equivalent_offset(-PERIOD / 8, 0.1) == pytest.approx(-0.1 * np.sin(np.pi / 8))


@pytest.mark.parametrize("error, amplitude", [(None, 0.1), (np.nan, 0.1), (PERIOD, 0.1), (PS, 0.0), (PS, np.nan)])
def test_offset_refuses_bad_input(error, amplitude):
    with pytest.raises(ValueError):
        duty_seeds.equivalent_offset(error, amplitude)


# trim search

@pytest.mark.parametrize("slope", [1.37, -1.37])
def test_trim_search_finds_the_nearest_code(slope):
    calls = []

    def value(code):
        calls.append(code)
        return slope * (code - 16) - 8.2

    code, found, in_range = duty_seeds.trim_search(value, 0.0, 5, 16)
    expected = int(round(16 + 8.2 / slope))
    assert (code, in_range) == (expected, True)
    assert found == pytest.approx(slope * (expected - 16) - 8.2)
    assert len(calls) <= 6 and len(set(calls)) == len(calls)


def test_trim_search_reports_a_target_beyond_either_end():
    assert duty_seeds.trim_search(lambda code: 5.0 + code, 0.0, 4, 8) == (0, 5.0, False)
    assert duty_seeds.trim_search(lambda code: -50.0 + code, 0.0, 4, 8) == (15, -35.0, False)


def test_trim_search_crosses_flat_steps():
    steps = [0, 0, 0, 0, 1, 1, 1, 1, 2, 2, 3, 3, 3, 3, 4, 4]
    code, found, in_range = duty_seeds.trim_search(lambda code: steps[code] - 3.4, 0.0, 4, 8)
    assert (steps[code], in_range) == (3, True)
    assert found == pytest.approx(-0.4)


def test_trim_search_refuses_a_non_monotone_trim_or_a_bad_value():
    bumpy = [0, 1, 2, 3, 4, 5, 6, 7, 8, 2, 10, 11, 12, 13, 14, 15]
    with pytest.raises(ValueError):
        duty_seeds.trim_search(lambda code: bumpy[code] - 9.5, 0.0, 4, 8)
    with pytest.raises(ValueError):
        duty_seeds.trim_search(lambda code: np.nan if code == 4 else code, 0.0, 4, 8)
    with pytest.raises(ValueError):
        duty_seeds.trim_search(lambda code: 1.0, 0.0, 4, 8)
    with pytest.raises(ValueError):
        duty_seeds.trim_search(lambda code: code, 0.0, 4, 16)


# decks

def test_code_ties_refuse_a_code_out_of_range():
    assert "rdcc3 dcc3 vdd" in duty_seeds.code_ties(13, 8, 16)
    for codes in [(64, 8, 16), (13, 16, 16), (13, 8, 32), (13, -1, 16), (13, 8, True)]:
        with pytest.raises(ValueError):
            duty_seeds.code_ties(*codes)
