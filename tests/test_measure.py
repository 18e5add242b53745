"""Known-answer and bad-input tests of benches/measure.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

UI = 62.5e-12


def non_uniform_grid(start, stop, count=400, seed=1):
    inner = np.sort(np.random.default_rng(seed).uniform(start, stop, count))
    return np.concatenate(([start], inner, [stop]))


# prbs7

def test_prbs7_first_bits_and_period():
    bits = measure.prbs7(381)
    assert "".join(map(str, bits[:14])) == "11111110000001"
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:381])
    assert np.count_nonzero(bits[:127]) == 64


def test_prbs7_seed_sets_first_bits():
    assert list(measure.prbs7(8, seed=0x01)) == [0, 0, 0, 0, 0, 0, 1, 0]
    assert list(measure.prbs7(7, seed=0x40)) == [1, 0, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("count, seed", [(10, 0), (10, 0x80), (-1, 0x7F), (None, 0x7F), (2.5, 0x7F)])
def test_prbs7_rejects(count, seed):
    with pytest.raises(ValueError):
        measure.prbs7(count, seed)


# sample

def test_sample_interpolates_on_non_uniform_grid():
    times = non_uniform_grid(0, 1e-9)
    values = 0.2 + 3e8 * times
    at = np.array([0.0, 0.25e-9, 0.6e-9, 1e-9])
    assert measure.sample(times, values, at) == pytest.approx(0.2 + 3e8 * at, abs=1e-12)


@pytest.mark.parametrize("times, values, at", [
    ([0, 1, 2], [0, 1, 2], [2.5]),
    ([0, 1, 2], [0, 1, 2], [-0.1]),
    ([0, 1, 2], [0, 1, 2], [np.nan]),
    ([0, 1, 2], [0, 1, 2], []),
    ([0, 1, 2], [0, 1, 2], None),
    ([0, 2, 1], [0, 1, 2], [0.5]),
    ([0, 1, 2], [0, np.nan, 2], [0.5]),
    ([0, 1, 2], [0, 1], [0.5]),
    (None, [0, 1, 2], [0.5]),
    ([], [], [0.5]),
])
def test_sample_rejects(times, values, at):
    with pytest.raises(ValueError):
        measure.sample(times, values, at)


# words_to_bits

def test_words_to_bits_order():
    words = np.array([[1, 1, 0, 0, 0, 0, 0, 0],
                      [0, 0, 0, 0, 0, 0, 1, 0]])
    assert list(measure.words_to_bits(words)) == [1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0]
    assert list(measure.words_to_bits(words, order=range(7, -1, -1))) == \
        [0, 0, 0, 0, 0, 0, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("words, order", [
    ([[1, 0, 2, 0]], None),
    ([1, 0, 1, 0], None),
    ([[1, 0, 1, 0]], [0, 1, 2]),
    ([[1, 0, 1, 0]], [0, 1, 1, 3]),
    ([[1, 0, np.nan, 0]], None),
    (None, None),
])
def test_words_to_bits_rejects(words, order):
    with pytest.raises(ValueError):
        measure.words_to_bits(words, order)


# digitise

def test_digitise_thresholds():
    levels = [0.0, 0.2, 0.5, 0.7, 0.05]
    assert list(measure.digitise(levels, 0.7)) == [0, 0, 1, 1, 0]


@pytest.mark.parametrize("levels, vdd", [
    ([0.0, 0.35, 0.7], 0.7),
    ([0.0, 0.22], 0.7),
    ([0.48, 0.7], 0.7),
    ([0.0, 0.7], 0.0),
    ([0.0, np.nan], 0.7),
    ([], 0.7),
    (None, 0.7),
    ([0.0, 0.7], None),
])
def test_digitise_rejects(levels, vdd):
    with pytest.raises(ValueError):
        measure.digitise(levels, vdd)


# align

def received_bits(lag, count=254, errors=(), sent_count=400):
    sent = measure.prbs7(sent_count)
    received = sent[lag:lag + count].copy()
    received[list(errors)] ^= 1
    return received, sent


@pytest.mark.parametrize("lag", [0, 7, 20])
def test_align_known_lag_and_errors(lag):
    received, sent = received_bits(lag, errors=(3, 100, 250))
    assert measure.align(received, sent, 20) == (lag, 3)


def test_align_counts_every_received_bit():
    received, sent = received_bits(5, count=300, errors=(0, 299))
    assert measure.align(received, sent, 10) == (5, 2)


def test_align_rejects_tied_lags_in_either_order():
    # Lags 3 and 130 are a whole period apart, so they match equally well
    received, sent = received_bits(3)
    with pytest.raises(ValueError, match="not unique"):
        measure.align(received, sent, 130)
    received, sent = received_bits(130)
    with pytest.raises(ValueError, match="not unique"):
        measure.align(received, sent, 130)


def test_align_counts_errors_over_overlap_only():
    received = measure.prbs7(400)[5:259].copy()
    received[[10, 250]] ^= 1
    assert measure.align(received, measure.prbs7(250), 5) == (5, 1)


def test_align_rejects_short_overlap_at_last_lag():
    with pytest.raises(ValueError, match="shorter than the 127-bit minimum"):
        measure.align(measure.prbs7(254), measure.prbs7(200), 80)


@pytest.mark.parametrize("lag", [2, 31])
def test_align_short_run_with_lower_minimum(lag):
    received, sent = received_bits(lag, count=60, errors=(7,), sent_count=200)
    assert measure.align(received, sent, 40, min_overlap=40) == (lag, 1)
    with pytest.raises(ValueError, match="shorter than the 40-bit minimum"):
        measure.align(received[:30], sent, 40, min_overlap=40)


def test_align_rejects_garbled_streams():
    received, sent = received_bits(4)
    with pytest.raises(ValueError, match="not unique"):
        measure.align(1 - received, sent, 20)
    with pytest.raises(ValueError, match="not unique"):
        measure.align(np.zeros(254, dtype=int), sent, 20)
    noisy, sent = received_bits(4, errors=range(0, 254, 3))
    with pytest.raises(ValueError, match="not unique"):
        measure.align(noisy, sent, 20)


@pytest.mark.parametrize("received, sent, max_lag", [
    (measure.prbs7(126), measure.prbs7(300), 5),
    (measure.prbs7(254), measure.prbs7(300), -1),
    (None, measure.prbs7(300), 5),
    (np.where(measure.prbs7(254) == 1, 0.7, 0.0), measure.prbs7(300), 5),
    ([], measure.prbs7(300), 5),
])
def test_align_rejects(received, sent, max_lag):
    with pytest.raises(ValueError):
        measure.align(received, sent, max_lag)


# first_good_bit

def test_first_good_bit_known_position():
    enable = 1e-9
    bit_times = enable + (np.arange(100) + 0.5) * UI
    correct = np.ones(100, dtype=bool)
    correct[[2, 20, 3]] = False
    assert measure.first_good_bit(enable, bit_times, correct, UI) == pytest.approx(21.5)
    assert measure.first_good_bit(enable, bit_times, np.ones(100, dtype=bool), UI) == pytest.approx(0.5)


@pytest.mark.parametrize("bit_times, correct", [
    ([1e-9, 2e-9, 3e-9], [True, True, False]),
    ([1e-9, 2e-9, 3e-9], [True, True]),
    ([1e-9, 3e-9, 2e-9], [True, True, True]),
    ([1e-9, np.nan, 3e-9], [True, True, True]),
    ([], []),
    (None, [True]),
    ([0.1e-9, 2e-9, 3e-9], [True, True, True]),
])
def test_first_good_bit_rejects(bit_times, correct):
    with pytest.raises(ValueError):
        measure.first_good_bit(0.5e-9, bit_times, correct, UI)


# eye_height

@pytest.mark.parametrize("samples, bits, height", [
    ([0.10, 0.12, -0.08, -0.10], [1, 1, 0, 0], 0.18),
    ([0.12, 0.10, -0.10, -0.08], [1, 1, 0, 0], 0.18),
    ([-0.08, 0.12, -0.10, 0.10], [0, 1, 0, 1], 0.18),
    ([0.01, 0.05, 0.03, -0.02], [1, 1, 0, 0], -0.02),
    ([0.03, 0.05, -0.02, 0.01], [0, 1, 0, 1], -0.02),
])
def test_eye_height_known_levels(samples, bits, height):
    assert measure.eye_height(samples, bits) == pytest.approx(height)


@pytest.mark.parametrize("samples, bits", [
    ([0.1, 0.1], [1, 1]),
    ([-0.1, -0.1], [0, 0]),
    ([0.1, -0.1, 0.1], [1, 0]),
    ([0.1, np.nan], [1, 0]),
    ([0.1, -0.1], [1, 2]),
    (None, [1, 0]),
])
def test_eye_height_rejects(samples, bits):
    with pytest.raises(ValueError):
        measure.eye_height(samples, bits)


# eye_scan and best_phase

def triangle_eye(bits, amplitude=0.1):
    """Each bit peaks at its centre and falls to zero at its boundaries."""
    times = np.arange(2 * len(bits) + 1) * UI / 2
    values = np.zeros(len(times))
    values[1::2] = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    return times, values


def test_eye_scan_finds_centre():
    bits = measure.prbs7(64)
    times, diff = triangle_eye(bits)
    late = 10e-12
    bit_times = (np.arange(64) + 0.5) * UI - late
    offsets = np.arange(-20e-12, 21e-12, 1e-12)
    heights = measure.eye_scan(times, diff, bit_times, bits, offsets)
    expected = 0.2 * (1 - 2 * np.abs(offsets - late) / UI)
    assert heights == pytest.approx(expected, abs=1e-9)
    assert measure.best_phase(offsets, heights) == pytest.approx(late, abs=1e-15)


def test_eye_scan_reports_closed_eye_negative():
    bits = measure.prbs7(64)
    times, diff = triangle_eye(bits)
    diff[1] = -0.05
    diff[15] = 0.03
    assert (bits[0], bits[7]) == (1, 0)
    heights = measure.eye_scan(times, diff, (np.arange(64) + 0.5) * UI, bits, [0.0])
    assert heights == pytest.approx([-0.08])


def test_eye_scan_rejects_offsets_outside_waveform():
    bits = measure.prbs7(16)
    times, diff = triangle_eye(bits)
    with pytest.raises(ValueError):
        measure.eye_scan(times, diff, (np.arange(16) + 0.5) * UI, bits, [0.0, 40e-12])


@pytest.mark.parametrize("heights, centre", [
    ([0.1, 0.5, 1.0, 0.995, 1.0, 0.999, 0.5, 0.2, 0.1, 0.0, 0.0], 3.5),
    ([0.0, 0.2, 1.0, 0.3, 0.996, 0.995, 0.998, 0.3, 0.1, 0.0, 0.0], 5.0),
    ([0.0, 0.3, 0.996, 0.995, 0.998, 0.3, 0.1, 1.0, 0.2, 0.0, 0.0], 3.0),
    ([0.0, 0.3, 0.985, 0.985, 1.0, 0.995, 0.3, 0.0, 0.0, 0.0, 0.0], 4.5),
    ([-0.5, -0.3, -0.1, -0.1005, -0.2, -0.104, -0.5, -0.6, -0.7, -0.8, -0.9], 2.5),
])
def test_best_phase_widest_run(heights, centre):
    assert measure.best_phase(np.arange(11.0), heights) == pytest.approx(centre)


@pytest.mark.parametrize("offsets, heights", [
    ([0, 2, 1], [0.1, 0.2, 0.1]),
    ([0, 1, 2], [0.1, 0.2]),
    ([0, 1, 2], [0.1, np.nan, 0.1]),
])
def test_best_phase_rejects(offsets, heights):
    with pytest.raises(ValueError):
        measure.best_phase(offsets, heights)


# energy_per_bit and average

def test_energy_per_bit_constant_current():
    times = non_uniform_grid(0, 20e-9)
    current = np.where(times < 1e-9, 0.05, 0.01)
    energy = measure.energy_per_bit(times, current, 0.7, 2e-9, 12e-9, 16e9)
    assert energy * 1e12 == pytest.approx(0.4375, rel=1e-9)


def test_energy_per_bit_ramp_two_supplies():
    times = non_uniform_grid(0, 10e-9, count=37)
    ramp = 1e-3 + 1e-3 * times / 1e-9
    currents = np.vstack([ramp, np.full(len(times), 2e-3)])
    energy = measure.energy_per_bit(times, currents, [0.7, 0.45], 2e-9, 6e-9, 16e9)
    assert energy * 1e12 == pytest.approx((0.7 * 20 + 0.45 * 2 * 4) / 64, rel=1e-9)


def test_energy_per_bit_voltage_waveform():
    times = non_uniform_grid(0, 10e-9, count=50)
    volts = 0.7 - 0.01 * times / 10e-9
    energy = measure.energy_per_bit(times, np.full(len(times), 0.01), volts, 0.0, 10e-9, 16e9)
    assert energy * 1e12 == pytest.approx(0.695 * 0.01 * 10e3 / 160, rel=1e-9)


@pytest.mark.parametrize("start, stop, bit_rate, sign", [
    (2e-9, 12e-9, 16e9, -1),
    (-1e-9, 12e-9, 16e9, 1),
    (2e-9, 21e-9, 16e9, 1),
    (5e-9, 5e-9, 16e9, 1),
    (6e-9, 5e-9, 16e9, 1),
    (2e-9, 12e-9, 0.0, 1),
    (np.nan, 12e-9, 16e9, 1),
])
def test_energy_per_bit_rejects(start, stop, bit_rate, sign):
    times = non_uniform_grid(0, 20e-9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(times, sign * np.full(len(times), 0.01), 0.7, start, stop, bit_rate)


def test_energy_per_bit_rejects_mismatched_supplies():
    times = non_uniform_grid(0, 20e-9)
    current = np.full(len(times), 0.01)
    with pytest.raises(ValueError):
        measure.energy_per_bit(times, current[:-1], 0.7, 2e-9, 12e-9, 16e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(times, np.vstack([current, current]), [0.7, 0.7, 0.7], 2e-9, 12e-9, 16e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(times, current, None, 2e-9, 12e-9, 16e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(times, None, 0.7, 2e-9, 12e-9, 16e9)


def test_average_weights_by_time():
    times = np.concatenate((np.linspace(0, 1e-9, 11), [1.001e-9, 10e-9]))
    values = np.concatenate((np.ones(11), [0.0, 0.0]))
    assert measure.average(times, values, 0, 10e-9) == pytest.approx((1e-9 + 0.5e-12) / 10e-9)
    assert measure.average(times, values, 0.5e-9, 1e-9) == pytest.approx(1.0)


def test_average_ramp_on_non_uniform_grid():
    times = non_uniform_grid(0, 4e-9, count=23)
    assert measure.average(times, 0.1 * times / 1e-9, 1e-9, 3e-9) == pytest.approx(0.2)


@pytest.mark.parametrize("times, values, start, stop", [
    ([0, 1, 2], [1, 1, 1], 0.5, 2.5),
    ([0, 1, 2], [1, 1, 1], 1.0, 1.0),
    ([0, 1, 2], [1, np.nan, 1], 0.0, 2.0),
    ([0, 2, 1], [1, 1, 1], 0.0, 1.0),
    ([0, 1, 2], [1, 1], 0.0, 1.0),
    ([0, 1, 2], None, 0.0, 1.0),
])
def test_average_rejects(times, values, start, stop):
    with pytest.raises(ValueError):
        measure.average(times, values, start, stop)


# droop

def supply_with_dips(early, late):
    times = np.arange(0, 101) * 1e-9
    v = np.full(len(times), 0.7)
    v[5] = 0.6
    v[20] = early
    v[80] = late
    return times, v


@pytest.mark.parametrize("early, late", [(0.675, 0.68), (0.68, 0.675)])
def test_droop_finds_deepest_dip_in_window(early, late):
    times, v = supply_with_dips(early, late)
    assert measure.droop(times, v, 10e-9, 100e-9, 0.7) == pytest.approx(0.025)


def test_droop_interpolates_window_ends():
    times = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.7, 0.6, 0.7])
    assert measure.droop(times, v, 1.5e-9, 2e-9, 0.7) == pytest.approx(0.05)


@pytest.mark.parametrize("start, stop, reference", [
    (10e-9, 110e-9, 0.7),
    (50e-9, 40e-9, 0.7),
    (10e-9, 100e-9, None),
    (10e-9, 100e-9, np.nan),
])
def test_droop_rejects(start, stop, reference):
    times, v = supply_with_dips(0.68, 0.68)
    with pytest.raises(ValueError):
        measure.droop(times, v, start, stop, reference)


# idle_percent

def test_idle_percent():
    assert measure.idle_percent(0.1e-3, 10e-3) == pytest.approx(1.0)
    assert measure.idle_percent(0.3e-3, 10e-3) == pytest.approx(3.0)


@pytest.mark.parametrize("idle, active", [
    (0.1e-3, 0.0), (0.1e-3, -10e-3), (-0.1e-3, 10e-3), (None, 10e-3), (0.1e-3, np.nan), ("x", 1.0),
])
def test_idle_percent_rejects(idle, active):
    with pytest.raises(ValueError):
        measure.idle_percent(idle, active)


# count_edges and edge_times

def pulses(corners):
    """Piecewise-linear waveform through (time in ps, volts) corners."""
    times, values = zip(*corners)
    return np.array(times) * 1e-12, np.array(values, dtype=float)


# Low start, three rises and two falls, with a noisy rise and a runt that stays inside the band
TRAIN = pulses([
    (0, 0.0), (100, 0.0), (110, 0.5), (120, 0.7), (300, 0.7), (310, 0.2), (320, 0.0),
    (400, 0.0), (405, 0.34), (406, 0.36), (407, 0.345), (408, 0.36), (415, 0.7),
    (600, 0.7), (610, 0.0), (700, 0.0), (705, 0.36), (710, 0.0),
    (800, 0.0), (810, 0.7), (1000, 0.7),
])


def test_count_edges_separates_directions():
    times, v = TRAIN
    assert measure.count_edges(times, v, 0.35, 0, 1000e-12) == (3, 2)
    assert measure.count_edges(times, 0.7 - v, 0.35, 0, 1000e-12) == (2, 3)
    assert measure.count_edges(times, v, 0.35, 200e-12, 1000e-12) == (2, 2)


def test_count_edges_starting_inside_band():
    times, v = pulses([(0, 0.36), (10, 0.0), (20, 0.0), (30, 0.7)])
    assert measure.count_edges(times, v, 0.35, 0, 30e-12) == (1, 1)
    times, v = pulses([(0, 0.34), (10, 0.0), (20, 0.0), (30, 0.7)])
    assert measure.count_edges(times, v, 0.35, 0, 30e-12) == (1, 0)


def test_edge_times_interpolates():
    times, v = TRAIN
    rising = measure.edge_times(times, v, 0.35, "rising", 0, 1000e-12)
    falling = measure.edge_times(times, v, 0.35, "falling", 0, 1000e-12)
    assert rising * 1e12 == pytest.approx([107, 407 + 1 / 3, 805], abs=1e-6)
    assert falling * 1e12 == pytest.approx([307, 605], abs=1e-6)


@pytest.mark.parametrize("threshold, direction, start, stop", [
    (0.35, "up", 0, 1000e-12),
    (0.0, "rising", 0, 1000e-12),
    (0.35, "rising", 0, 1100e-12),
    (0.35, "rising", 500e-12, 500e-12),
    (None, "rising", 0, 1000e-12),
])
def test_edge_times_rejects(threshold, direction, start, stop):
    times, v = TRAIN
    with pytest.raises(ValueError):
        measure.edge_times(times, v, threshold, direction, start, stop)


@pytest.mark.parametrize("times, v", [
    ([0, 2e-12, 1e-12], [0, 0.7, 0]),
    ([0, 1e-12, 2e-12], [0, np.nan, 0]),
    ([0, 1e-12, 2e-12], [0, 0.7]),
    ([], []),
])
def test_count_edges_rejects(times, v):
    with pytest.raises(ValueError):
        measure.count_edges(times, v, 0.35, 0, 1e-12)


def _sampling_record(period, early_shifts, settled_count=16, odd_offset=0.4):
    """Even and odd instants on a clock of the given period, the first ones shifted as given."""
    instants, slicers, early = [], [], []
    for cycle, shift in enumerate(list(early_shifts) + [0.0] * settled_count):
        for slicer, offset in ((0, 0.0), (1, odd_offset)):
            instants.append((cycle + offset) * period + 3e-9 + (shift if slicer == 0 else 0.0))
            slicers.append(slicer)
            early.append(cycle < len(early_shifts))
    early = np.array(early)
    return np.array(instants), np.array(slicers), early, ~early


def test_sampling_shift_known_late_and_early():
    period = 125e-12
    instants, slicers, early, settled = _sampling_record(period, [6e-12, 2e-12, 1e-12])
    assert measure.sampling_shift(instants, slicers, period, early, settled) == pytest.approx(6e-12, abs=1e-15)
    instants, slicers, early, settled = _sampling_record(period, [-3e-12, -7e-12])
    assert measure.sampling_shift(instants, slicers, period, early, settled) == pytest.approx(-7e-12, abs=1e-15)


@pytest.mark.parametrize("shifts, answer", [([5e-12, -9e-12], -9e-12), ([-9e-12, 5e-12], -9e-12),
                                            ([9e-12, -5e-12], 9e-12), ([-5e-12, 9e-12], 9e-12)])
def test_sampling_shift_picks_largest_in_either_order(shifts, answer):
    period = 125e-12
    instants, slicers, early, settled = _sampling_record(period, shifts)
    assert measure.sampling_shift(instants, slicers, period, early, settled) == pytest.approx(answer, abs=1e-15)


def test_sampling_shift_ignores_even_to_odd_spacing_and_wraps():
    # odd slicer at 0.45 of the period and the even phase near the period's end, so it wraps
    period = 125e-12
    instants, slicers, early, settled = _sampling_record(period, [4e-12], odd_offset=0.45)
    instants = instants + 0.97 * period
    assert measure.sampling_shift(instants, slicers, period, early, settled) == pytest.approx(4e-12, abs=1e-15)


@pytest.mark.parametrize("change", ["no_early", "few_settled", "overlap", "mask_type", "length", "period", "nan"])
def test_sampling_shift_rejects(change):
    period = 125e-12
    instants, slicers, early, settled = _sampling_record(period, [2e-12])
    if change == "no_early":
        early = np.zeros_like(early)
    elif change == "few_settled":
        settled = settled & (np.arange(len(settled)) < len(settled) - 28)
    elif change == "overlap":
        settled = np.ones_like(settled)
    elif change == "mask_type":
        early = early.astype(int)
    elif change == "length":
        instants = instants[:-1]
    elif change == "period":
        period = 0.0
    else:
        instants[0] = np.nan
    with pytest.raises(ValueError):
        measure.sampling_shift(instants, slicers, period, early, settled)


# edge_delays and delay_shift

PERIOD = 125e-12


def paired(count=40, delay=210e-12, first=1e-9):
    edges = first + np.arange(count + 6) * PERIOD
    instants = edges[:count] + delay
    return instants, edges


@pytest.mark.parametrize("nominal", [150e-12, 210e-12, 260e-12])
def test_edge_delays_known_answer(nominal):
    instants, edges = paired()
    delays, taken = measure.edge_delays(instants, edges, nominal, PERIOD)
    assert delays == pytest.approx(np.full(40, 210e-12), abs=1e-16)
    assert taken == pytest.approx(edges[:40])


def test_edge_delays_follow_each_edge():
    # an early edge that came 6 ps late and an instant 4 ps early each show in their own pair
    instants, edges = paired()
    edges[3] += 6e-12
    instants[5] -= 4e-12
    delays, _ = measure.edge_delays(instants, edges, 250e-12, PERIOD)
    assert delays[3] == pytest.approx(204e-12) and delays[5] == pytest.approx(206e-12)
    assert np.delete(delays, [3, 5]) == pytest.approx(np.full(38, 210e-12))


@pytest.mark.parametrize("change", ["missing_edge", "extra_edge", "missing_instant_gap_ok", "nan", "far", "empty"])
def test_edge_delays_rejects(change):
    instants, edges = paired()
    if change == "missing_edge":
        edges = np.delete(edges, 10)
    elif change == "extra_edge":
        edges = np.sort(np.append(edges, edges[10] + PERIOD / 2))
    elif change == "missing_instant_gap_ok":
        # a gap in the instants takes a gap in the edges, so this one pairs
        delays, _ = measure.edge_delays(np.delete(instants, 10), edges, 250e-12, PERIOD)
        assert delays == pytest.approx(np.full(39, 210e-12))
        return
    elif change == "nan":
        instants[4] = np.nan
    elif change == "far":
        edges = edges[:2]
    elif change == "empty":
        instants = []
    with pytest.raises(ValueError):
        measure.edge_delays(instants, edges, 250e-12, PERIOD)


@pytest.mark.parametrize("early_values, expected", [((3e-12, -5e-12), -5e-12), ((-5e-12, 3e-12), -5e-12),
                                                     ((5e-12, -3e-12), 5e-12), ((-3e-12, 5e-12), 5e-12)])
def test_delay_shift_picks_the_largest_signed(early_values, expected):
    delays = np.full(20, 200e-12)
    delays[:2] += early_values
    delays[10:] += np.linspace(-1e-13, 1e-13, 10)
    early = np.arange(20) < 2
    settled = np.arange(20) >= 10
    assert measure.delay_shift(delays, early, settled) == pytest.approx(expected, abs=1e-16)


@pytest.mark.parametrize("case", ["overlap", "no_early", "few_settled", "not_bool", "length"])
def test_delay_shift_rejects(case):
    delays = np.full(20, 200e-12)
    early = np.arange(20) < 2
    settled = np.arange(20) >= 10
    if case == "overlap":
        early = np.arange(20) < 12
    elif case == "no_early":
        early = np.zeros(20, dtype=bool)
    elif case == "few_settled":
        settled = np.arange(20) >= 17
    elif case == "not_bool":
        early = early.astype(int)
    elif case == "length":
        settled = settled[:-1]
    with pytest.raises(ValueError):
        measure.delay_shift(delays, early, settled)


def test_regular_train_drops_a_lone_crossing():
    edges = np.concatenate([[0.2e-9], 1e-9 + np.arange(10) * PERIOD])
    assert measure.regular_train(edges, PERIOD) == pytest.approx(edges[1:])
    assert measure.regular_train(edges[1:], PERIOD) == pytest.approx(edges[1:])


@pytest.mark.parametrize("edges", [np.arange(4) * 125e-12, np.arange(10) * 250e-12, [np.nan] * 8, []])
def test_regular_train_rejects(edges):
    with pytest.raises(ValueError):
        measure.regular_train(edges, PERIOD)


# clock_lags

def _lag_record(rise_lag, fall_lag, ui=62.5e-12, data_skew=2e-12, step=0.25e-12):
    """PRBS7 data crossing on a grid at 10 ps, its rising edges data_skew late and falling ones as
    early, and a half-rate clock whose rising and falling crossings come the given lags late."""
    bits = measure.prbs7(254, 0x7F)
    times = np.arange(0, 254 * ui, step)
    edges = np.arange(254) * ui + 10e-12
    data = np.full(times.size, 0.2 if bits[0] else -0.2)
    for index in range(1, 254):
        if bits[index] != bits[index - 1]:
            at = edges[index] + (data_skew if bits[index] else -data_skew)
            data = np.where(times >= at, 0.2 if bits[index] else -0.2, data)
    data = data + 0.002 * np.sin(times * 1e11)  # smooth ramps are not needed, but keep it non-flat
    clock = np.full(times.size, -0.1)
    for index in range(0, 254, 2):
        clock = np.where(times >= edges[index] + rise_lag, 0.1, clock)
        clock = np.where(times >= edges[index + 1] + fall_lag, -0.1, clock)
    return times, data, clock


@pytest.mark.parametrize("rise_lag, fall_lag", [(6.9e-12, 0.9e-12), (0.9e-12, 6.9e-12), (-4e-12, 3e-12)])
def test_clock_lags_of_known_edges(rise_lag, fall_lag):
    times, data, clock = _lag_record(rise_lag, fall_lag)
    rising, falling = measure.clock_lags(times, data, clock, 62.5e-12, 1e-9, times[-1] - 1e-9)
    # the data's rising and falling skews cancel in the data grid; step 0.25 ps
    assert rising == pytest.approx(rise_lag, abs=0.3e-12)
    assert falling == pytest.approx(fall_lag, abs=0.3e-12)


def test_clock_lags_fold_into_half_a_ui():
    times, data, clock = _lag_record(40e-12, 40e-12)
    rising, falling = measure.clock_lags(times, data, clock, 62.5e-12, 1e-9, times[-1] - 1e-9)
    assert rising == pytest.approx(40e-12 - 62.5e-12, abs=0.3e-12)
    assert falling == pytest.approx(40e-12 - 62.5e-12, abs=0.3e-12)


def test_clock_lags_refuse_a_silent_clock_and_garbled_input():
    times, data, clock = _lag_record(1e-12, 1e-12)
    with pytest.raises(ValueError):
        measure.clock_lags(times, data, np.full(times.size, 0.1), 62.5e-12, 1e-9, times[-1] - 1e-9)
    with pytest.raises(ValueError):
        measure.clock_lags(times, data[:-5], clock, 62.5e-12, 1e-9, times[-1] - 1e-9)
    with pytest.raises(ValueError):
        measure.clock_lags(times, data, clock, None, 1e-9, times[-1] - 1e-9)
    noisy = np.random.default_rng(1).uniform(0, 254 * 62.5e-12, 300)
    with pytest.raises(ValueError):
        measure.grid_phase(noisy, 62.5e-12)


# aperture

T8 = 2 * UI
VDD = 0.7


def sampler_run(leads, step=0.5e-12, cycles=40, start=90e-12, amplitude=0.2, duty=0.4):
    """Clocks at 8 GHz (ck_o half a period after ck_e, both with the given duty), an input whose
    zero crossings walk `step` a cycle across the edges, and each slicer's latch output, taking
    the input's sign `lead` ahead of its rising edge."""
    times = np.arange(0.0, (cycles + 2) * T8, 0.1e-12)
    signal = amplitude * np.sin(2 * np.pi * (times - start) / (T8 + step))
    clocks, outputs = [], []
    for delay, lead in zip((100e-12, 100e-12 + T8 / 2), leads):
        phase = np.mod(times - delay + 3e-12, T8)
        clocks.append(VDD * np.clip(np.minimum(phase, duty * T8 - phase) / 6e-12, 0, 1))
        edges = delay + np.arange(cycles + 2) * T8
        decisions = np.interp(edges - lead, times, signal) > 0
        held = np.searchsorted(edges + 30e-12, times) - 1
        outputs.append(np.where(held >= 0, VDD * decisions[np.clip(held, 0, None)], 0.0))
    return times, signal, clocks, outputs


@pytest.mark.parametrize("lead", [3e-12, 6e-12, -4.5e-12])
def test_aperture_known_lead(lead):
    times, signal, clocks, outputs = sampler_run([lead, lead])
    mean, each = measure.aperture(times, signal, clocks, outputs, VDD, T8, 150e-12, times[-1])
    assert mean == pytest.approx(lead, abs=0.3e-12)
    assert each == pytest.approx([lead, lead], abs=0.3e-12)


@pytest.mark.parametrize("leads", [(-5e-12, -2e-12), (-2e-12, -5e-12)])
def test_aperture_each_slicer_its_own(leads):
    times, signal, clocks, outputs = sampler_run(leads)
    mean, each = measure.aperture(times, signal, clocks, outputs, VDD, T8, 150e-12, times[-1])
    assert each == pytest.approx(list(leads), abs=0.3e-12)
    assert mean == pytest.approx(-3.5e-12, abs=0.3e-12)


def test_aperture_takes_the_rising_clock_edge():
    # with the clocks inverted, their rising edges come 0.4 of a period later, where the
    # input's crossings lie far from the flip
    times, signal, clocks, outputs = sampler_run([3e-12, 3e-12])
    inverted = [VDD - clock for clock in clocks]
    with pytest.raises(ValueError):
        measure.aperture(times, signal, inverted, outputs, VDD, T8, 150e-12, times[-1])


def test_aperture_input_sign():
    times, signal, clocks, outputs = sampler_run([3e-12, 3e-12])
    with pytest.raises(ValueError):
        measure.aperture(times, -signal, clocks, outputs, VDD, T8, 150e-12, times[-1])


def test_aperture_sweep_that_misses_the_instant():
    times, signal, clocks, outputs = sampler_run([25e-12, 25e-12])
    with pytest.raises(ValueError, match="do not flip"):
        measure.aperture(times, signal, clocks, outputs, VDD, T8, 150e-12, times[-1])


def test_aperture_decisions_that_flip_twice():
    times, signal, clocks, outputs = sampler_run([3e-12, 3e-12])
    garbled = outputs[0].copy()
    late = (times > 30 * T8) & (times < 31 * T8)
    garbled[late] = VDD - garbled[late]
    with pytest.raises(ValueError):
        measure.aperture(times, signal, [clocks[0]], [garbled], VDD, T8, 150e-12, times[-1])


@pytest.mark.parametrize("change", ["nan", "missing output", "no outputs", "short clock", "flat input"])
def test_aperture_rejects(change):
    times, signal, clocks, outputs = sampler_run([3e-12, 3e-12])
    if change == "nan":
        signal = signal.copy()
        signal[100] = np.nan
    elif change == "missing output":
        outputs = outputs[:1]
    elif change == "no outputs":
        clocks, outputs = [], []
    elif change == "short clock":
        clocks = [clocks[0][:-5], clocks[1]]
    else:
        signal = np.full_like(signal, 0.2)
    with pytest.raises(ValueError):
        measure.aperture(times, signal, clocks, outputs, VDD, T8, 150e-12, times[-1])


# release_latency

def serialiser_run(latency, held=6, word=(1, 0, 0, 1), first=150e-12, release=350e-12, skew=1e-12):
    """A clock replica that toggles each UI from `first` after the release, and data that sends held
    bits of ones and then the word from `latency` after the release, both differential."""
    times = np.arange(0.0, release + first + (held + len(word) + 2) * UI, 0.1e-12)
    ticks = release + first + np.arange(held + len(word) + 2) * UI
    clock = np.where(np.mod(np.searchsorted(ticks, times), 2) == 1, -0.6, 0.6)
    clock = np.where(times < ticks[0], 0.6, clock)
    bits = np.concatenate([np.ones(held), word, [0, 0]])
    slot = np.floor((times - release - latency) / UI).astype(int) + held
    data = np.where((slot >= 0) & (slot < len(bits)), 1.2 * bits[np.clip(slot, 0, len(bits) - 1)] - 0.6, 0.6)
    return times, data, clock


@pytest.mark.parametrize("latency", [150e-12 + 6 * UI, 150e-12 + 6 * UI + 2e-12])
def test_release_latency_known_answer(latency):
    times, data, clock = serialiser_run(latency)
    assert measure.release_latency(times, data, clock, 350e-12, [1, 0, 0, 1], 6, UI) == pytest.approx(latency, abs=0.2e-12)


def test_release_latency_word_a_slot_off():
    times, data, clock = serialiser_run(150e-12 + 5 * UI)
    with pytest.raises(ValueError):
        measure.release_latency(times, data, clock, 350e-12, [1, 0, 0, 1], 6, UI)


def test_release_latency_inverted_data():
    times, data, clock = serialiser_run(150e-12 + 6 * UI)
    with pytest.raises(ValueError):
        measure.release_latency(times, -data, clock, 350e-12, [1, 0, 0, 1], 6, UI)


@pytest.mark.parametrize("word, held, cut", [([1, 1, 0], 6, 0), ([1, 0, 0, 1], -1, 0), ([1, 0, 2], 6, 0),
                                             ([1, 0, 0, 1], 6, 800), (None, 6, 0)])
def test_release_latency_rejects(word, held, cut):
    times, data, clock = serialiser_run(150e-12 + 6 * UI)
    if cut:
        times, data, clock = times[:-cut * 10], data[:-cut * 10], clock[:-cut * 10]
    with pytest.raises(ValueError):
        measure.release_latency(times, data, clock, 350e-12, word, held, UI)
