"""Known-answer and bad-input tests of the slicer bench's offset extraction, worst pick, trim words, figures and mismatch."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import slicer  # noqa: E402
import plant_figures  # noqa: E402
import plant  # noqa: E402

MV = 1e-3


def ramp(start, stop, step, threshold):
    """A noiseless ramp record whose decision is one above the threshold."""
    count = int(round(abs(stop - start) / step)) + 1
    inputs = np.linspace(start, stop, count)
    return inputs, (inputs > threshold).astype(int)


# flip points and offset

def test_offset_is_the_mean_of_unequal_flips():
    # rising flips at +7.25 mV, falling at +3.2 mV, on grids of their own
    rising = ramp(-20 * MV, 20 * MV, 0.5 * MV, 7.25 * MV)
    falling = ramp(15 * MV, -25 * MV, 0.4 * MV, 3.2 * MV)
    offset, hysteresis = slicer.offset_from_ramps(rising, falling)
    assert offset == pytest.approx(5.225 * MV, abs=1e-9)
    assert hysteresis == pytest.approx(4.05 * MV, abs=1e-9)


def test_negative_offset_keeps_its_sign():
    rising = ramp(-60 * MV, 10 * MV, 1.0 * MV, -30.5 * MV)
    falling = ramp(10 * MV, -60 * MV, 0.25 * MV, -33.125 * MV)
    offset, hysteresis = slicer.offset_from_ramps(rising, falling)
    assert offset == pytest.approx(-31.8125 * MV, abs=1e-9)
    offset, _ = slicer.offset_from_ramps(rising, falling, zero=-40 * MV)
    assert offset == pytest.approx(8.1875 * MV, abs=1e-9)
    assert hysteresis == pytest.approx(2.625 * MV, abs=1e-9)


@pytest.mark.parametrize("kick", [0.3 * MV, 0.5 * MV])
def test_kickback_after_the_flip_is_ordered_by_the_source(kick):
    # the slicer input falls back by more than a step just after the flip
    source = np.arange(-10, 11) * 0.1 * MV
    inputs = 1.3 * source + 0.02 * MV
    decisions = (source > 0.25 * MV).astype(int)
    first = int(np.argmax(decisions))
    inputs[first] -= kick
    with pytest.raises(ValueError):
        slicer.flip_point(inputs, decisions)
    middle = 0.5 * (inputs[first - 1] + inputs[first])
    assert slicer.flip_point(inputs, decisions, source) == pytest.approx(middle)
    falling = (inputs[::-1], decisions[::-1], source[::-1])
    offset, _ = slicer.offset_from_ramps((inputs, decisions, source), falling)
    assert offset == pytest.approx(0.5 * (middle + slicer.flip_point(*falling)))


def test_source_that_is_not_monotone_fails():
    source = np.array([0.0, 1.0, 3.0, 2.0, 4.0, 5.0])
    with pytest.raises(ValueError):
        slicer.flip_point(source * 1.3, [0, 0, 0, 1, 1, 1], source)
    with pytest.raises(ValueError):
        slicer.flip_point(source * 1.3, [0, 0, 0, 1, 1, 1], source[:-1])


def test_chatter_takes_the_middle_of_the_changes():
    inputs = np.arange(8) * 1.0
    decisions = [0, 0, 1, 0, 1, 0, 1, 1]
    assert slicer.flip_point(inputs, decisions) == pytest.approx(3.5)


def test_records_passed_the_wrong_way_round_fail():
    rising = ramp(-20 * MV, 20 * MV, 0.5 * MV, 7.25 * MV)
    falling = ramp(15 * MV, -25 * MV, 0.4 * MV, 3.2 * MV)
    with pytest.raises(ValueError):
        slicer.offset_from_ramps(falling, rising)
    with pytest.raises(ValueError):
        slicer.offset_from_ramps(rising, falling, zero=float("nan"))


@pytest.mark.parametrize("inputs, decisions", [
    (np.arange(6.0), [0, 0, 0, 0, 0, 0]),              # no flip inside the ramp
    (np.arange(6.0), [1, 1, 1, 1, 1, 1]),
    (np.arange(6.0), [1, 1, 1, 0, 0, 0]),              # falling decisions on a rising ramp
    (np.arange(6.0)[::-1], [0, 0, 0, 1, 1, 1]),        # rising decisions on a falling ramp
    (np.arange(6.0), [0, 0, 1, 1, 1]),                 # one decision short
    (np.arange(6.0), [0, 0, 0.5, 1, 1, 1]),            # undecided level
    ([0, 1, 2, np.nan, 4, 5], [0, 0, 0, 1, 1, 1]),
    ([0, 1, 3, 2, 4, 5], [0, 0, 0, 1, 1, 1]),          # input not monotone
    ([0, 1, 1, 2, 4, 5], [0, 0, 0, 1, 1, 1]),
    ([0.0], [0]),
    (None, [0, 1]),
    (np.arange(3.0), None),
])
def test_bad_records_fail(inputs, decisions):
    with pytest.raises(ValueError):
        slicer.flip_point(inputs, decisions)


def test_only_a_missing_flip_is_told_apart():
    with pytest.raises(slicer.NoFlip):
        slicer.flip_point(np.arange(6.0), [0, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError) as caught:
        slicer.flip_point([0, 1, 3, 2, 4, 5], [0, 0, 0, 1, 1, 1])
    assert not isinstance(caught.value, slicer.NoFlip)


# waveform to records

def synthetic_wave(threshold, lag, zero=2.5 * MV, vdd=0.7, gain=1.5):
    """Clock, source ramp, a lagging slicer input and a decision held for the cycle, sampled at 0.5 ps."""
    points, windows, stop = slicer.ramp_plan((-0.01, 0.01), (0.012, -0.008))
    times = np.arange(0.0, stop + 1e-12, 0.5e-12)
    moments = np.array([moment for moment, _ in points])
    levels = np.array([level for _, level in points])
    source = np.interp(times, moments, levels)
    slicer_in = zero + gain * np.interp(times - lag, moments, levels)
    phase = np.mod(times - slicer.FIRST_EDGE, slicer.T8)
    clock = np.where(phase < slicer.T8 / 2, vdd, 0.0)
    clock[times < slicer.FIRST_EDGE] = 0.0
    outp = np.zeros_like(times)
    for index in range(int((stop - slicer.FIRST_EDGE) / slicer.T8) + 1):
        moment = slicer.edge(index)
        level = np.interp(moment - 5e-12, times, slicer_in)
        outp[times >= moment + 20e-12] = vdd if level > threshold else 0.0
    wave = {"time": times, "v(ck_e)": clock, "v(d)": source, "v(inp)": 0.45 + slicer_in / 2,
            "v(inn)": 0.45 - slicer_in / 2, "v(outp)": outp}
    return wave, windows


def test_records_from_a_waveform_give_the_offset_from_zero():
    # The slicer flips at -1.6 mV, and its input sits at +2.5 mV with the source at zero
    wave, windows = synthetic_wave(threshold=-1.6 * MV, lag=15e-12)
    zero = slicer.read_edges(wave, windows["zero"], 1, 0.7)[0][0]
    up_slicer, _, up_decisions = slicer.read_edges(wave, windows["rising"], slicer.DECISIONS, 0.7)
    down_slicer, _, down_decisions = slicer.read_edges(wave, windows["falling"], slicer.DECISIONS, 0.7)
    assert zero == pytest.approx(2.5 * MV, abs=1e-6)
    offset, hysteresis = slicer.offset_from_ramps((up_slicer, up_decisions), (down_slicer, down_decisions), zero)
    step = np.max(np.abs(np.diff(up_slicer)))
    assert offset == pytest.approx(-4.1 * MV, abs=step / 2)

    # Both ramps read the input that each decision saw, so a noiseless slicer shows no hysteresis
    assert abs(hysteresis) < step / 2


def test_records_with_a_stuck_decision_fail():
    wave, windows = synthetic_wave(threshold=0.0, lag=0.0)
    wave["v(outp)"][:] = 0.0
    inputs, _, decisions = slicer.read_edges(wave, windows["rising"], slicer.DECISIONS, 0.7)
    with pytest.raises(ValueError):
        slicer.flip_point(inputs, decisions)


def test_records_with_missing_edges_fail():
    wave, windows = synthetic_wave(threshold=0.0, lag=0.0)
    wave["v(ck_e)"][wave["time"] > windows["rising"][0] + 3 * slicer.T8] = 0.0
    with pytest.raises(ValueError):
        slicer.read_edges(wave, windows["rising"], slicer.DECISIONS, 0.7)


def test_records_with_undecided_outputs_fail():
    wave, windows = synthetic_wave(threshold=0.0, lag=0.0)
    wave["v(outp)"][:] = 0.35
    with pytest.raises(ValueError):
        slicer.read_edges(wave, windows["rising"], slicer.DECISIONS, 0.7)


# worst seed

@pytest.mark.parametrize("values, expected", [
    ({"s1": -9.1, "s2": 5.0}, ("s1", -9.1)),
    ({"s2": 5.0, "s1": -9.1}, ("s1", -9.1)),
    ({"s1": 9.1, "s2": -5.0}, ("s1", 9.1)),
    ({"s2": -5.0, "s1": 9.1}, ("s1", 9.1)),
    ({"s1": 2.0, "s2": -3.0, "s3": 1.0}, ("s2", -3.0)),
])
def test_worst_is_the_largest_magnitude(values, expected):
    assert slicer.worst(values) == expected


@pytest.mark.parametrize("values", [{}, None, {"s1": 1.0, "s2": float("nan")}, {"s1": None}])
def test_worst_of_bad_values_fails(values):
    with pytest.raises(ValueError):
        slicer.worst(values)


# trim words

@pytest.mark.parametrize("word, levels", [
    (64, [0, 0, 0, 0, 0, 0, 0]),
    (63, [0, 0, 0, 0, 0, 0, 1]),
    (127, [1, 1, 1, 1, 1, 1, 0]),
    (0, [1, 1, 1, 1, 1, 1, 1]),
    (69, [1, 0, 1, 0, 0, 0, 0]),
    (58, [1, 0, 1, 0, 0, 0, 1]),
])
def test_words_are_sign_and_magnitude(word, levels):
    assert slicer.code_levels(word) == levels


@pytest.mark.parametrize("word", [-1, 128])
def test_words_outside_the_dac_fail(word):
    with pytest.raises(ValueError):
        slicer.code_levels(word)


@pytest.mark.parametrize("code, word", [(0, 64), (5, 69), (63, 127), (0x40, 63), (0x45, 58), (0x7F, 0)])
def test_register_words_map_to_ladder_words(code, word):
    assert slicer.ladder_word(code) == word


def test_ladder_word_drives_the_register_bits():
    for code in range(128):
        assert slicer.code_levels(slicer.ladder_word(code)) == [(code >> bit) & 1 for bit in range(7)]


@pytest.mark.parametrize("code", [-1, 128, 5.0, None, True])
def test_register_words_outside_the_range_fail(code):
    with pytest.raises(ValueError):
        slicer.ladder_word(code)


# figures for the logic

STEP_MV = 107.0 / 63.5


def test_plant_decides_as_the_slicer_at_every_code():
    # The threshold rises one step a code from -30.2 mV at word 64, so the slicer decides one at zero
    # input up to the code whose threshold is still below zero
    thresholds = [-30.2, 12.0] + [0.3] * 14
    lanes = plant.LanePlant.from_figures(plant_figures.slicer_plant("tt", 107.0, thresholds))
    assert lanes.offset_even[0] == pytest.approx(0.5 * STEP_MV + 30.2)
    assert lanes.offset_odd[1] == pytest.approx(0.5 * STEP_MV - 12.0)
    for lane in (0, 1, 2):
        for code in range(128):
            threshold = thresholds[lane] + plant.trim_mv(code, 107.0) - plant.trim_mv(0, 107.0)
            if abs(threshold) < 0.2:
                continue
            assert (lanes.p_one(lane, code, code)[0] > 0.5) == (threshold < 0), (lane, code)


def test_secant_puts_the_plant_zero_on_the_slice_zero():
    # A slice whose threshold moves 0.8 of the plant's step a code, from -90 mV at word 64
    def threshold(code):
        return -90.0 + 0.8 * (plant.trim_mv(code, 142.5) - plant.trim_mv(0, 142.5))

    level = slicer.secant_threshold([(0, threshold(0)), (40, threshold(40))], 142.5)
    lanes = plant.LanePlant.from_figures(plant_figures.slicer_plant("tt", 142.5, [level] * 16))
    for code in range(128):
        if abs(threshold(code)) > 0.2:
            assert (lanes.p_one(0, code, code)[0] > 0.5) == (threshold(code) < 0), code

    # the later points count, in either order of codes
    assert slicer.secant_threshold([(0, 5.0), (0x45, threshold(0x45)), (40, threshold(40))], 142.5) == \
        pytest.approx(level)
    assert slicer.secant_threshold([(40, threshold(40)), (50, threshold(50))], 142.5) == pytest.approx(level)


@pytest.mark.parametrize("points", [[(0, -9.0), (40, -9.0)], [(0, -9.0), (40, -20.0)], [(3, -9.0), (3, -2.0)],
                                    [(0, -9.0), (40, float("nan"))]])
def test_secant_of_points_that_do_not_rise_is_none(points):
    assert slicer.secant_threshold(points, 142.5) is None


def test_plant_figures_need_every_lane():
    with pytest.raises(ValueError):
        plant_figures.slicer_plant("tt", 107.0, [0.0] * 15)


# mismatch

CELL = """* a test cell
.subckt pair a b vdd vss
Nin_p x a s vss nmos_lvt nfin=8 l=20n $ input
Nin_n y b s vss nmos_lvt nfin=96 l=20n
Nlong z a vdd vdd pmos_lvt nfin=2 l=40n
R1 x vdd {1k*rscale}
.ends pair
.subckt other a vss
Nx a a vss vss nmos_lvt nfin=1 l=20n
.ends other
"""


class SigmaOnly:
    """Stands in for a generator: every draw is its own sigma."""

    def normal(self, mean, sigma):
        return mean + sigma


def test_mismatch_sigma_follows_fins_and_length():
    text, draws = slicer.with_mismatch(CELL, "pair", "pair_x", SigmaOnly())
    assert draws["Nin_p"] == pytest.approx(30e-3 / np.sqrt(8), rel=1e-9)
    assert draws["Nin_n"] == pytest.approx(30e-3 / np.sqrt(96), rel=1e-9)
    assert draws["Nlong"] == pytest.approx(15e-3, rel=1e-9)
    assert ".subckt pair_x a b vdd vss" in text
    assert "Nx" not in text and "R1 x vdd {1k*rscale}" in text
    assert "nfin=8 l=20n delvtrand=1.060660e-02 $ input" in text


def test_nominal_copy_has_no_mismatch():
    text, draws = slicer.with_mismatch(CELL, "pair", "pair_x", None)
    assert draws == {}
    assert ".subckt pair_x a b vdd vss" in text and "delvtrand" not in text
    assert "Nin_n y b s vss nmos_lvt nfin=96 l=20n" in text
    with pytest.raises(ValueError):
        slicer.with_mismatch(".subckt empty a\nR1 a 0 1k\n.ends empty\n", "empty", "copy", None)


def test_mismatch_draws_repeat_with_the_seed():
    first = slicer.with_mismatch(CELL, "pair", "pair_x", np.random.default_rng(3))[1]
    again = slicer.with_mismatch(CELL, "pair", "pair_x", np.random.default_rng(3))[1]
    other = slicer.with_mismatch(CELL, "pair", "pair_x", np.random.default_rng(4))[1]
    assert first == again
    assert first != other


@pytest.mark.parametrize("text, name", [
    (CELL, "missing"),
    (CELL.replace("nfin=96 ", ""), "pair"),
    (CELL.replace("nfin=8 l=20n", "nfin=8 l=20n delvtrand=0.01"), "pair"),
    (".subckt empty a\nR1 a 0 1k\n.ends empty\n", "empty"),
    (CELL.replace("R1 x vdd {1k*rscale}", "X1 x vss other"), "pair"),
])
def test_bad_cells_fail(text, name):
    with pytest.raises(ValueError):
        slicer.with_mismatch(text, name, "copy", SigmaOnly())
