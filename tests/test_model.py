"""Known answers, bad inputs and the transistor agreement case of the bit-by-bit model."""

import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import eye, preamp, wake  # noqa: E402
from model.channel import pulse_error  # noqa: E402
from model.pulse import Pulse, extract  # noqa: E402

UI = 62.5e-12
STEP = 0.25e-12
CASES = {"short": ROOT / "tests" / "cases" / "agreement_short_tt.csv",
         "long": ROOT / "tests" / "cases" / "agreement_long_tt.csv"}


def ideal_pulse(cursors, peak=100e-12, width=10e-12):
    """Narrow triangles one UI apart: cursors[0] at the peak time, then the post-cursors (pre-cursors as negative keys)."""
    time = np.arange(0.0, 1.2e-9, STEP)
    volts = np.zeros_like(time)
    for offset, value in cursors.items():
        volts += value * np.clip(1 - np.abs(time - peak - offset * UI) / width, 0, None)
    return Pulse(time, volts, UI)


# Superposition and worst-case eye

def test_main_and_post_cursor_give_eye_by_hand():
    # A lone one lifts the cursor by A over the zeros, and the next bit by B. After a zero the
    # ones sit at A and after a one the zeros sit at B, so the eye is A - B. Both signs of B.
    for post in (0.2, -0.2):
        pulse = ideal_pulse({0: 0.5, 1: post})
        assert eye.worst_case_eye(pulse, [], 100e-12) == pytest.approx(0.5 - 0.2, abs=1e-9)
        bits = measure.prbs7(127)
        samples = eye.superpose(pulse, bits, np.arange(1, 127), 100e-12)
        assert eye.eye_height(samples, bits[1:]) == pytest.approx(0.3, abs=1e-9)


def test_superposition_places_pre_and_post_cursors():
    pulse = ideal_pulse({-1: 0.05, 0: 0.4, 1: 0.1})
    bits = np.array([0, 0, 1, 0, 0, 1, 1, 0, 0])
    samples = eye.superpose(pulse, bits, np.arange(len(bits)), 100e-12)
    expected = [0, 0.05, 0.4, 0.1, 0.05, 0.45, 0.5, 0.1, 0]
    assert samples == pytest.approx(expected, abs=1e-9)


def test_neighbour_cursors_close_the_eye():
    victim = ideal_pulse({0: 0.5, 1: 0.1})
    neighbour = ideal_pulse({0: 0.01, 1: -0.02})
    assert eye.worst_case_eye(victim, [neighbour], 100e-12) == pytest.approx(0.5 - 0.1 - 0.03, abs=1e-9)


def test_best_cursor_is_the_peak():
    pulse = ideal_pulse({0: 0.5, 1: 0.1}, peak=140e-12)
    assert eye.best_cursor(pulse) == pytest.approx(140e-12, abs=STEP)


# Statistical eye

def test_statistical_eye_without_noise_is_the_worst_case():
    pulse = ideal_pulse({-1: 0.03, 0: 0.5, 1: 0.12, 2: -0.04, 3: 0.02}, width=40e-12)
    neighbour = ideal_pulse({0: 0.004, 1: -0.006}, width=40e-12)
    result = eye.statistical_eye(pulse, [neighbour], noise=0.0, jitter=0.0)
    worst = eye.worst_case_eye(pulse, [neighbour], result.phase)
    assert result.height == pytest.approx(worst, abs=4 * eye.BIN)
    assert result.height == pytest.approx(0.5 - 0.21 - 0.01, abs=4 * eye.BIN)


def test_noise_closes_the_eye_by_its_gaussian_tail():
    pulse = ideal_pulse({0: 0.4}, width=40e-12)
    q = norm.isf(eye.BER)
    heights = {}
    for noise in (1.5e-3, 3e-3):
        heights[noise] = eye.statistical_eye(pulse, noise=noise, jitter=0.0).height
        assert heights[noise] == pytest.approx(0.4 - 2 * q * noise, abs=3 * eye.BIN)
    # doubling the noise takes another 2 Q sigma, about 21 mV at 1.5 mV
    assert heights[1.5e-3] - heights[3e-3] == pytest.approx(2 * q * 1.5e-3, abs=3 * eye.BIN)


def test_jitter_costs_the_slope_times_its_tail():
    # A 40 ps triangle of 0.4 V falls 10 mV a ps either side of its peak, and jitter of either
    # sign lowers it, so the ones edge at 1e-12 sits isf(0.5e-12) = 7.13 ps off the peak.
    pulse = ideal_pulse({0: 0.4}, width=40e-12)
    result = eye.statistical_eye(pulse, noise=0.0, jitter=1e-12)
    q = norm.isf(eye.BER / 2)
    assert result.height == pytest.approx(0.4 - 0.01 * q, abs=0.003)
    assert result.height < eye.statistical_eye(pulse, noise=0.0, jitter=0.0).height


def test_statistical_eye_refuses_bad_assumptions():
    pulse = ideal_pulse({0: 0.4})
    for keywords in ({"noise": -1e-3}, {"jitter": float("nan")}, {"ber": 0.0}, {"ber": 0.7}, {"noise": None}):
        with pytest.raises(ValueError):
            eye.statistical_eye(pulse, **keywords)
    with pytest.raises(ValueError):
        eye.statistical_eye("pulse")


def test_statistical_eye_passes_the_preamp_curve():
    # Classes at -0.1 and +0.1 V at the pads; a tanh of 0.3 V amplitude and 0.1 V knee puts them
    # at +-0.3 tanh(1), and the noise then takes 2 Q sigma at the output.
    pulse = Pulse(ideal_pulse({0: 0.2}, width=40e-12).time, ideal_pulse({0: 0.2}, width=40e-12).volts, UI, baseline=-0.1)
    curve = preamp.Preamp(0.3, 0.1, 0.0, 0.0, 1e-15)
    result = eye.statistical_eye(pulse, noise=1.5e-3, jitter=0.0, preamp=curve)
    expected = 2 * 0.3 * np.tanh(1.0) - 2 * norm.isf(eye.BER) * 1.5e-3
    assert result.height == pytest.approx(expected, abs=4 * eye.BIN)
    assert eye.worst_case_eye(pulse, [], result.phase, curve) == pytest.approx(2 * 0.3 * np.tanh(1.0), abs=1e-6)


def synthetic_eye(phases, opening, best):
    return eye.StatisticalEye(float(np.max(opening)), best, 0.0, 0.0, eye.BER, phases, opening / 2, -opening / 2)


def test_open_width_between_the_closing_phases():
    phases = np.arange(-30, 30.5, 0.5) * 1e-12
    # opens 10 mV a ps either side of +3 ps and closes 12 ps left and 8 ps right of it
    left, right = 12e-12, 8e-12
    opening = np.where(phases < 3e-12, 0.12 - 0.01e12 * (3e-12 - phases), 0.08 - 0.01e12 * (phases - 3e-12))
    assert eye.open_width(synthetic_eye(phases, opening, 3e-12)) == pytest.approx(left + right, abs=1e-14)
    assert eye.open_width(synthetic_eye(phases, opening[::-1], -3e-12)) == pytest.approx(left + right, abs=1e-14)
    assert eye.open_width(synthetic_eye(phases, -np.abs(opening), 3e-12)) == 0.0


def test_tallest_window_takes_the_nearer_closing_phase():
    phases = np.arange(-30, 30.5, 0.5) * 1e-12
    # tallest at +3 ps, closing 12 ps left and 8 ps right of it: the window is 8 ps either way
    opening = np.where(phases < 3e-12, 0.1 * (1 - (3e-12 - phases) / 12e-12), 0.1 * (1 - (phases - 3e-12) / 8e-12))
    phase, half = eye.tallest_window(synthetic_eye(phases, opening, 3e-12))
    assert phase == pytest.approx(3e-12) and half == pytest.approx(8e-12, abs=1e-14)
    # mirrored: tallest at -3 ps and the nearer closing phase now on the left
    phase, half = eye.tallest_window(synthetic_eye(phases, opening[::-1], -3e-12))
    assert phase == pytest.approx(-3e-12) and half == pytest.approx(8e-12, abs=1e-14)
    with pytest.raises(ValueError):
        eye.tallest_window(synthetic_eye(phases, -np.abs(opening), 3e-12))


def test_tallest_window_takes_a_flat_top_at_its_middle():
    phases = np.arange(-30, 30.5, 0.5) * 1e-12
    # flat from -10 to +4 ps, closing 10 ps beyond each end: tallest at -3 ps, 17 ps either way
    opening = 0.1 - 0.01e12 * np.clip(np.maximum(-10e-12 - phases, phases - 4e-12), 0, None)
    for given in (-10e-12, 4e-12):
        phase, half = eye.tallest_window(synthetic_eye(phases, opening, given))
        assert phase == pytest.approx(-3e-12, abs=1e-15) and half == pytest.approx(17e-12, abs=1e-14)


def test_open_width_rejects():
    phases = np.arange(-10, 10.5, 0.5) * 1e-12
    with pytest.raises(ValueError):
        eye.open_width(synthetic_eye(phases, np.full(phases.size, 0.1), 0.0))
    broken = 0.1 - 0.02e12 * np.abs(phases)
    broken[3] = np.nan
    with pytest.raises(ValueError):
        eye.open_width(synthetic_eye(phases, broken, 0.0))
    with pytest.raises(ValueError):
        eye.open_width(synthetic_eye(phases[:1], broken[:1], 0.0))


# Preamp

def test_preamp_fit_recovers_a_known_curve_and_pole():
    known = preamp.Preamp(0.36, 0.11, 0.002, 4e-12, 3e-12)
    time = np.arange(0.0, 2e-9, 0.25e-12)
    pads = -0.14 + 0.2 * np.clip(1 - np.abs(time - 0.6e-9) / 60e-12, 0, None) + 0.28 * np.clip((time - 1.2e-9) / 20e-12, 0, 1)
    fitted, rms = preamp.fit(time, pads, known.apply(pads, 0.25e-12), 0.0, 2e-9)
    # With 20 ps edges the pole and the delay trade against each other, so only their sum is held
    assert rms < 1e-3
    assert fitted.gain == pytest.approx(known.gain, rel=0.01)
    assert fitted.amplitude == pytest.approx(0.36, rel=0.01)
    assert fitted.offset == pytest.approx(0.002, abs=2e-4)
    assert fitted.tau + fitted.delay == pytest.approx(7e-12, abs=0.5e-12)


def test_preamp_fit_refuses_flat_or_garbled_waveforms():
    time = np.arange(0.0, 1e-9, 0.25e-12)
    moving = np.sin(time / 1e-10)
    for pads, out, start, stop in ((np.zeros_like(time), moving, 0.0, 1e-9), (moving, moving[:-1], 0.0, 1e-9),
                                   (moving, np.where(time > 5e-10, np.nan, moving), 0.0, 1e-9),
                                   (moving, moving, 0.0, 2e-9)):
        with pytest.raises(ValueError):
            preamp.fit(time, pads, out, start, stop)


# Pulse extraction

def test_extract_reads_a_lone_pulse_over_its_baseline():
    time = np.arange(0.0, 3e-9, 1e-12)
    wave = -0.3 + 0.45 * np.clip(1 - np.abs(time - 1.2e-9) / 30e-12, 0, None)
    pulse = extract(time, wave, 1.0e-9, 1.5e-9, UI)
    assert pulse.baseline == pytest.approx(-0.3, abs=1e-9)
    assert pulse.volts.max() == pytest.approx(0.45, abs=1e-3)
    assert pulse.peak_time() == pytest.approx(200e-12, abs=1e-12)


@pytest.mark.parametrize("case", ["nan", "short", "flat", "backwards", "shape"])
def test_extract_refuses_garbled_waveforms(case):
    time = np.arange(0.0, 3e-9, 1e-12)
    wave = -0.3 + 0.45 * np.clip(1 - np.abs(time - 1.2e-9) / 30e-12, 0, None)
    launch, span = 1.0e-9, 1.5e-9
    if case == "nan":
        wave[1500] = np.nan
    elif case == "short":
        span = 5e-9
    elif case == "flat":
        wave = np.full_like(time, -0.3)
    elif case == "backwards":
        time = time[::-1]
    elif case == "shape":
        wave = wave[:-3]
    with pytest.raises(ValueError):
        extract(time, wave, launch, span, UI)


def test_pulse_refuses_mismatched_arrays():
    with pytest.raises(ValueError):
        Pulse(np.arange(10.0), np.zeros(9), UI)
    with pytest.raises(ValueError):
        Pulse(np.arange(10.0), np.zeros(10), 0.0)


def test_pulse_error_is_a_share_of_the_peak():
    time = np.linspace(0, 1e-9, 1001)
    reference = np.exp(-((time - 3e-10) / 5e-11) ** 2)
    assert pulse_error(time, reference * 1.02, time, reference) == pytest.approx(0.02, rel=1e-6)
    with pytest.raises(ValueError):
        pulse_error(time, np.full_like(time, np.nan), time, reference)
    with pytest.raises(ValueError):
        pulse_error(time + 2e-9, reference, time, reference)


# Wake envelope

def wake_wave(step=-0.2, tau=300e-12, ui=UI):
    time = np.arange(0.0, 6e-9, 0.5e-12)
    wake_time, release = 1e-9, 1e-9 + 8 * ui
    after = np.clip(time - wake_time, 0, None)
    envelope = np.where(time >= wake_time, 1 - step * np.exp(-after / tau), 0.0)
    tail = 6e-3 * envelope
    run = np.floor((time - release) / (2 * ui)).astype(int)
    sign = np.where(time < release, -1.0, np.where(run % 2 == 0, 1.0, -1.0))
    diff = 0.15 * envelope * sign
    return time, diff, tail, np.full_like(time, 0.52), 0.7 - 0.01 * (time > wake_time), wake_time, release


def test_wake_fit_recovers_its_time_constant_and_step():
    time, diff, tail, cm, supply, wake_time, release = wake_wave()
    envelope = wake.fit(time, diff, tail, cm, supply, wake_time, release, UI, span=4.5e-9)
    assert envelope.tau == pytest.approx(300e-12, rel=0.05)
    assert envelope.step == pytest.approx(-0.2, rel=0.05)
    assert envelope.restore == 0.0
    assert envelope.swing_error < 0.01
    assert envelope.swing == pytest.approx(0.3, rel=0.01)
    assert envelope.tail_current == pytest.approx(6e-3, rel=0.01)
    assert envelope.droop == pytest.approx(0.01, abs=1e-4)
    assert envelope.scale(0.0) == pytest.approx(1 - envelope.step)
    assert envelope.scale(-1e-12) == 0.0


@pytest.mark.parametrize("case", ["no_tail", "no_swing", "nan", "late_release"])
def test_wake_fit_refuses_what_it_cannot_fit(case):
    time, diff, tail, cm, supply, wake_time, release = wake_wave()
    if case == "no_tail":
        tail = np.zeros_like(tail)
    elif case == "no_swing":
        diff = np.full_like(diff, 0.15)
    elif case == "nan":
        diff[4000] = np.nan
    elif case == "late_release":
        release = 9e-9
    with pytest.raises(ValueError):
        wake.fit(time, diff, tail, cm, supply, wake_time, release, UI, span=4.5e-9)


def test_first_good_bit_waits_for_the_envelope():
    # With half the main cursor at 20 mV and 2 mV of ISI, a bit clears the 10.5 mV noise margin
    # once the envelope passes 0.48 to 0.59 (ISI with or against it), 21 to 25 UI into a 2 ns
    # recovery that starts at 0.1.
    pulse = ideal_pulse({0: 0.04, 1: 0.004})
    settled = wake.Envelope(tau=100e-12, step=0.0, restore=0.0, swing_error=0.0, tail_current=6e-3, swing=0.3,
                            cm_error=0.0, droop=0.0)
    slow = wake.Envelope(tau=2e-9, step=0.9, restore=0.0, swing_error=0.0, tail_current=6e-3, swing=0.3,
                         cm_error=0.0, droop=0.0)
    early = wake.first_good_bit(settled, pulse, [], 100e-12, UI, 8 * UI)
    late = wake.first_good_bit(slow, pulse, [], 100e-12, UI, 8 * UI)
    assert early == pytest.approx(8 + 100e-12 / UI)
    assert 21 + 1.6 <= late <= 25 + 1.6


def test_first_launch_sums_release_latency_and_launch_delay():
    # 8 UI to the release, 530 ps through the serialiser, the bench source 12 ps ahead of the driver input
    assert wake.first_launch(8, UI, 530e-12, 12e-12) == pytest.approx(1018e-12)
    assert wake.first_launch(8, UI, 0.0, 0.0) == pytest.approx(500e-12)
    assert wake.first_launch(0, UI, 530e-12, 12e-12) == pytest.approx(518e-12)


@pytest.mark.parametrize("launch, aperture", [(1018e-12, -4.3e-12), (1018e-12, 3e-12), (500e-12, -6e-12)])
def test_first_good_bit_counts_to_the_slicer_instant(launch, aperture):
    pulse = ideal_pulse({0: 0.04, 1: 0.004})
    settled = wake.Envelope(tau=100e-12, step=0.0, restore=0.0, swing_error=0.0, tail_current=6e-3, swing=0.3,
                            cm_error=0.0, droop=0.0)
    first = wake.first_good_bit(settled, pulse, [], 100e-12, UI, launch, aperture)
    assert first == pytest.approx((launch + 100e-12 + aperture) / UI)


def test_first_good_bit_envelope_follows_the_launch():
    # the later the first bit leaves, the further the slow envelope has recovered, so fewer bits fail
    pulse = ideal_pulse({0: 0.04, 1: 0.004})
    slow = wake.Envelope(tau=2e-9, step=0.9, restore=0.0, swing_error=0.0, tail_current=6e-3, swing=0.3,
                         cm_error=0.0, droop=0.0)
    early = wake.first_good_bit(slow, pulse, [], 100e-12, UI, 8 * UI)
    later = wake.first_good_bit(slow, pulse, [], 100e-12, UI, 16 * UI)
    assert later == pytest.approx(early, abs=1.0)


@pytest.mark.parametrize("launch, aperture", [(-1e-12, 0.0), (np.nan, 0.0), (500e-12, None)])
def test_first_good_bit_rejects_bad_timing(launch, aperture):
    pulse = ideal_pulse({0: 0.04, 1: 0.004})
    settled = wake.Envelope(tau=100e-12, step=0.0, restore=0.0, swing_error=0.0, tail_current=6e-3, swing=0.3,
                            cm_error=0.0, droop=0.0)
    with pytest.raises(ValueError):
        wake.first_good_bit(settled, pulse, [], 100e-12, UI, launch, aperture)


# Agreement with the transistor run

def read_case(path):
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing, run: python model/agreement_case.py")
    values, rows = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            if "=" in line:
                key, value = line[1:].split("=")
                values[key.strip()] = float(value)
        elif line and not line.startswith("time"):
            rows.append([float(item) for item in line.split(",")])
    table = np.array(rows)
    if table.ndim != 2 or table.shape[1] != 3:
        raise ValueError(f"{path} must hold time, pad and slicer columns")
    return values, table[:, 0] * 1e-12, table[:, 1] * 1e-3, table[:, 2] * 1e-3


@lru_cache(maxsize=None)
def load_case(path):
    """Pulses, preamp fit, bits and the transistor eye's best phase of a stored case."""
    values, time, pads, slicer = read_case(path)
    ui = values["ui_ps"] * 1e-12
    lone = values["lone_one_ps"] * 1e-12
    start = values["prbs_start_ps"] * 1e-12
    count = int(values["prbs_bits"])
    pad_pulse = extract(time, pads, lone, start - lone - 0.05e-9, ui)
    slicer_pulse = extract(time, slicer, lone, start - lone - 0.05e-9, ui)
    curve, _ = preamp.fit(time, pads, slicer, lone - 0.2e-9, start - 0.1e-9)

    # bits from the lone one's slot, then the PRBS stretch
    offset = int(round((start - lone) / ui))
    prbs = measure.prbs7(count, int(values["prbs_seed"]))
    bits = np.concatenate([[1], np.zeros(offset - 1, dtype=np.int8), prbs])
    decided = offset + np.arange(8, count)

    # the transistor run sampled at its own best phase, as a trained deskew code would
    phases = np.arange(0.0, 0.6e-9, 0.5e-12)
    heights = [eye.eye_height(np.interp(lone + decided * ui + phase, time, slicer), bits[decided]) for phase in phases]
    best = phases[int(np.argmax(heights))]
    return time, slicer, lone, ui, pad_pulse, slicer_pulse, curve, bits, decided, best


def case_agreement(path, late=0.0, model_late=None):
    """Model eye error on a stored transistor case sampled at the transistor eye's best phase plus `late`.

    With model_late the model is read at the transistor's best phase plus model_late instead of at
    its own best phase.
    """
    time, slicer, lone, ui, pad_pulse, slicer_pulse, curve, bits, decided, best = load_case(path)
    phase = best + late
    samples = np.interp(lone + decided * ui + phase, time, slicer)
    phases = None if model_late is None else [best + model_late]
    return (eye.eye_error_pct(pad_pulse, bits, decided, samples, preamp=curve, phases=phases),
            eye.eye_error_pct(slicer_pulse, bits, decided, samples, phases=phases), phase)


@pytest.mark.parametrize("channel", sorted(CASES))
def test_model_agrees_with_the_transistor_run(channel):
    # both eyes at their own best phases
    result, _, phase = case_agreement(CASES[channel])
    assert result["transistor_eye_mv"] > 100
    assert result["model_phase_ps"] == pytest.approx(phase * 1e12, abs=3)
    assert result["eye_error_pct"] <= 2.0


@pytest.mark.parametrize("channel", sorted(CASES))
@pytest.mark.parametrize("late", [-10e-12, 10e-12])
def test_agreement_at_a_given_phase(channel, late):
    # read where a deskew code may leave the lane, both sides sampled 10 ps off the centre agree
    same, _, _ = case_agreement(CASES[channel], late, model_late=late)
    assert same["eye_error_pct"] <= 2.0


def test_late_transistor_samples_are_not_hidden():
    # the transistor sampled 10 ps late against the model at its own best phase must show
    late, _, _ = case_agreement(CASES["long"], 10e-12)
    assert late["eye_error_pct"] > 8.0


def test_preamp_curve_is_needed_on_the_long_channel():
    # Superposing the slicer-input pulse as it is ignores the preamp's compression. It passes on
    # the 2 dB channel at the eye centre, and misses by more than 5% on the 7 dB channel.
    assert case_agreement(CASES["short"])[1]["eye_error_pct"] <= 2.0
    assert case_agreement(CASES["long"])[1]["eye_error_pct"] > 5.0


def test_case_reader_refuses_a_missing_or_garbled_case(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_case(tmp_path / "missing.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# ui_ps = 62.5\ntime_ps,pad_mv,slicer_mv\n1.0,2.0\n")
    with pytest.raises(ValueError):
        read_case(garbled)


def scaled(pulse, factor):
    return Pulse(pulse.time, factor * pulse.volts, pulse.ui)


def best_samples(pulse, bits, decided):
    time, output = eye.waveform(pulse, bits)
    phase, _ = eye.best_phase_eye(time, output, bits, decided, pulse.ui, pulse.time[0], pulse.time[-1] - pulse.ui)
    return eye.superpose(pulse, bits, decided, phase), phase


@pytest.mark.parametrize("factor, error", [(0.8, 25.0), (1.25, 20.0)])
def test_eye_error_known_answer(factor, error):
    # transistor eye from the pulse scaled by `factor`, model from the pulse itself
    pulse = ideal_pulse({-1: 0.05, 0: 0.4, 1: 0.12}, width=40e-12)
    bits = measure.prbs7(120)
    decided = np.arange(10, 120)
    samples, _ = best_samples(scaled(pulse, factor), bits, decided)
    result = eye.eye_error_pct(pulse, bits, decided, samples)
    assert result["eye_error_pct"] == pytest.approx(error, abs=0.5)


@pytest.mark.parametrize("model_late", [10e-12, -10e-12])
def test_model_phase_off_gives_a_large_error(model_late):
    pulse = ideal_pulse({-1: 0.05, 0: 0.4, 1: 0.12}, width=40e-12)
    bits = measure.prbs7(120)
    decided = np.arange(10, 120)
    samples, phase = best_samples(pulse, bits, decided)
    assert eye.eye_error_pct(pulse, bits, decided, samples)["eye_error_pct"] == pytest.approx(0, abs=0.5)
    off = eye.eye_error_pct(pulse, bits, decided, samples, phases=[phase + model_late])
    assert off["eye_error_pct"] > 15


@pytest.mark.parametrize("odd_late", [8e-12, -8e-12])
def test_each_slicer_read_at_its_own_phase(odd_late):
    # even samples at 100 ps, odd ones 8 ps off: each slicer read at its own phase agrees exactly,
    # both read at the even phase do not
    pulse = ideal_pulse({-1: 0.05, 0: 0.4, 1: 0.12}, width=40e-12)
    bits = measure.prbs7(120)
    decided = np.arange(10, 120)
    slicers = decided % 2
    samples = np.where(slicers == 0, eye.superpose(pulse, bits, decided, 100e-12),
                       eye.superpose(pulse, bits, decided, 100e-12 + odd_late))
    each = eye.eye_error_pct(pulse, bits, decided, samples, slicers=slicers, phases=[100e-12, 100e-12 + odd_late])
    assert each["eye_error_pct"] == pytest.approx(0, abs=0.5)
    assert each["model_phase_odd_ps"] - each["model_phase_ps"] == pytest.approx(1e12 * odd_late, abs=1e-6)
    one = eye.eye_error_pct(pulse, bits, decided, samples, slicers=slicers, phases=[100e-12, 100e-12])
    assert one["eye_error_pct"] > 5
    with pytest.raises(ValueError):
        eye.eye_error_pct(pulse, bits, decided, samples, slicers=slicers[:-1])
    with pytest.raises(ValueError):
        eye.eye_error_pct(pulse, bits, decided, samples, slicers=slicers, phases=[100e-12])
    with pytest.raises(ValueError):
        eye.eye_error_pct(pulse, bits, decided, samples, slicers=slicers, phases=[100e-12, np.nan])


def test_eye_error_refuses_garbled_inputs():
    pulse = ideal_pulse({0: 0.4, 1: 0.05})
    bits = measure.prbs7(80)
    decided = np.arange(10, 80)
    samples = eye.superpose(pulse, bits, decided, 100e-12)
    assert eye.eye_error_pct(pulse, bits, decided, samples)["eye_error_pct"] == pytest.approx(0, abs=1e-3)
    bad = [
        (pulse, bits, decided, samples[:-1]),
        (pulse, bits, decided, np.where(decided == 20, np.nan, samples)),
        (pulse, bits, decided + 80, samples),
        (pulse, np.where(bits == 1, 2, 0), decided, samples),
        (pulse, bits, decided, None),
        (None, bits, decided, samples),
        (pulse, bits, decided, -samples),
    ]
    for arguments in bad:
        with pytest.raises(ValueError):
            eye.eye_error_pct(*arguments)
