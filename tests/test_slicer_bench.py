"""Known-answer and bad-input tests of the slicer bench's offset extraction, worst pick, trim words, trim tables and mismatch."""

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

def synthetic_wave(threshold, lag, zero=2.5 * MV, vdd=0.7, gain=1.5, side="even", other=None, shift=None):
    """Clock, source ramp, a lagging slicer input and a decision held for the cycle, sampled at 0.5 ps.

    The ramps are laid out for side's slicer, or with shift after ck_e. The other slicer's clock
    comes half a period away, and its decision flips at other, or stays zero when other is None.
    """
    shift = slicer.LAG[side] if shift is None else shift
    points, windows, stop = slicer.ramp_plan((-0.01, 0.01), (0.012, -0.008), shift)
    times = np.arange(0.0, stop + 1e-12, 0.5e-12)
    moments = np.array([moment for moment, _ in points])
    levels = np.array([level for _, level in points])
    source = np.interp(times, moments, levels)
    slicer_in = zero + gain * np.interp(times - lag, moments, levels)
    wave = {"time": times, "v(d)": source, "v(inp)": 0.45 + slicer_in / 2, "v(inn)": 0.45 - slicer_in / 2}
    for name in slicer.SIDES:
        first = slicer.FIRST_EDGE + slicer.LAG[name]
        phase = np.mod(times - first, slicer.T8)
        clock = np.where(phase < slicer.T8 / 2, vdd, 0.0)
        clock[times < first] = 0.0
        output = np.zeros_like(times)
        level = threshold if name == side else other
        if level is not None:
            for index in range(int((stop - slicer.FIRST_EDGE) / slicer.T8) + 1):
                moment = slicer.edge(index) + slicer.LAG[name]
                seen = np.interp(moment - 5e-12, times, slicer_in)
                output[times >= moment + 20e-12] = vdd if seen > level else 0.0
        wave[slicer.CLOCK[name]] = clock
        wave[slicer.OUTPUT[name]] = output
    return wave, windows


@pytest.mark.parametrize("side", slicer.SIDES)
def test_records_from_a_waveform_give_the_offset_from_zero(side):
    # The slicer flips at -1.6 mV, and its input sits at +2.5 mV with the source at zero
    wave, windows = synthetic_wave(threshold=-1.6 * MV, lag=15e-12, side=side)
    zero = slicer.read_edges(wave, windows["zero"], 1, 0.7, side)[0][0]
    up_slicer, _, up_decisions = slicer.read_edges(wave, windows["rising"], slicer.DECISIONS, 0.7, side)
    down_slicer, _, down_decisions = slicer.read_edges(wave, windows["falling"], slicer.DECISIONS, 0.7, side)
    assert zero == pytest.approx(2.5 * MV, abs=1e-6)
    offset, hysteresis = slicer.offset_from_ramps((up_slicer, up_decisions), (down_slicer, down_decisions), zero)
    step = np.max(np.abs(np.diff(up_slicer)))
    assert offset == pytest.approx(-4.1 * MV, abs=step / 2)

    # Both ramps read the input that each decision saw, so a noiseless slicer shows no hysteresis
    assert abs(hysteresis) < step / 2


def test_odd_records_read_the_odd_slicer():
    # The odd slicer's output is the one that flips, so the even records see no flip
    wave, windows = synthetic_wave(threshold=0.0, lag=0.0, side="odd")
    inputs, _, decisions = slicer.read_edges(wave, windows["rising"], slicer.DECISIONS, 0.7, "odd")
    assert decisions[0] == 0 and decisions[-1] == 1
    with pytest.raises(ValueError):
        slicer.flip_point(*slicer.read_edges(wave, windows["rising"], slicer.DECISIONS, 0.7, "even")[::2])


def test_both_slicers_read_from_one_deck():
    # ramps laid out for the even slicer; the even one flips at -1.6 mV and the odd one at +3.1 mV
    wave, windows = synthetic_wave(threshold=-1.6 * MV, lag=15e-12, other=3.1 * MV)
    even = slicer.judge(slicer.stage_records(wave, windows, 0.7, "even"), "even")[0]
    odd_windows = slicer.shared_windows(windows)
    odd = slicer.judge(slicer.stage_records(wave, odd_windows, 0.7, "odd", slicer.DECISIONS - 1), "odd")[0]
    assert even.level == pytest.approx(-4.1 * MV, abs=0.8 * MV)
    assert odd.level == pytest.approx(0.6 * MV, abs=0.8 * MV)
    assert even.gain == pytest.approx(1.5, rel=0.02) and odd.gain == pytest.approx(1.5, rel=0.02)

    # the odd slicer's zero is read before the input leaves zero, and no read edge sits on a turn
    assert slicer.stage_records(wave, odd_windows, 0.7, "odd", slicer.DECISIONS - 1)[0] == pytest.approx(2.5 * MV)
    with pytest.raises(ValueError):
        slicer.stage_records(wave, odd_windows, 0.7, "odd", slicer.DECISIONS)


def test_judge_gives_the_next_ramps_around_each_flip():
    wave, windows = synthetic_wave(threshold=-1.6 * MV, lag=0.0)
    found, rising, falling = slicer.judge(slicer.stage_records(wave, windows, 0.7, "even"), "even")
    step = 0.02 / slicer.DECISIONS
    flip = (-1.6 - 2.5) * MV / 1.5
    assert rising[0] < flip < rising[1] and rising[1] - rising[0] == pytest.approx(2 * step, rel=0.01)
    assert falling[0] < flip < falling[1]
    assert found.source == pytest.approx(flip, abs=step)


def test_a_stage_without_a_flip_is_told_apart():
    wave, windows = synthetic_wave(threshold=40 * MV, lag=0.0)
    with pytest.raises(slicer.NoFlip):
        slicer.judge(slicer.stage_records(wave, windows, 0.7, "even"), "even")


def test_odd_ramps_come_half_a_period_later():
    even = slicer.ramp_plan((-0.01, 0.01), (0.01, -0.01))
    odd = slicer.ramp_plan((-0.01, 0.01), (0.01, -0.01), slicer.LAG["odd"])
    assert slicer.LAG["odd"] == pytest.approx(62.5e-12)
    for (moment, level), (late, same) in zip(even[0][1:], odd[0][1:]):
        assert late - moment == pytest.approx(62.5e-12) and same == level
    for name in even[1]:
        assert np.allclose(np.subtract(odd[1][name], even[1][name]), 62.5e-12)


def test_gain_from_a_record():
    source = np.linspace(-0.01, 0.01, 21)
    assert slicer.source_gain(source, 2e-3 + 1.35 * source) == pytest.approx(1.35)
    with pytest.raises(ValueError):
        slicer.source_gain(source, 2e-3 - 1.35 * source)
    with pytest.raises(ValueError):
        slicer.source_gain(np.zeros(5), np.arange(5.0))
    with pytest.raises(ValueError):
        slicer.source_gain(source, np.full(21, np.nan))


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


def test_a_late_decision_is_read_before_the_next_edge():
    wave, windows = synthetic_wave(threshold=-1.6 * MV, lag=0.0)
    _, _, decisions = slicer.read_edges(wave, windows["rising"], slicer.DECISIONS, 0.7)
    times = wave["time"]
    late = slicer.edge(slicer.WARM_UP + 1 + 10)
    assert decisions[10] == 1
    wave["v(outp)"][(times > late + 20e-12) & (times < late + 110e-12)] = 0.33
    assert list(slicer.read_edges(wave, windows["rising"], slicer.DECISIONS, 0.7)[2]) == list(decisions)
    wave["v(outp)"][(times > late + 20e-12) & (times < late + 122e-12)] = 0.33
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


@pytest.mark.parametrize("levels, expected", [
    ({"s1": (-9.1, 5.0), "s2": (2.0, 3.0)}, ("s1 even", -9.1)),
    ({"s1": (5.0, -9.1), "s2": (2.0, 3.0)}, ("s1 odd", -9.1)),
    ({"s1": (2.0, 3.0), "s2": (7.5, -7.0)}, ("s2 even", 7.5)),
    ({"s1": (2.0, 3.0), "s2": (-7.0, 7.5)}, ("s2 odd", 7.5)),
    ({"s2": (-7.0, 7.5), "s1": (2.0, 3.0)}, ("s2 odd", 7.5)),
])
def test_worst_of_both_slicers(levels, expected):
    assert slicer.worst_of_sides(levels) == expected


@pytest.mark.parametrize("levels", [{}, {"s1": 4.0}, {"s1": (4.0,)}, {"s1": (4.0, float("nan"))},
                                    {"s1": (4.0, None)}, {"s1": (1.0, 2.0, 3.0)}])
def test_worst_of_bad_slicer_values_fails(levels):
    with pytest.raises(ValueError):
        slicer.worst_of_sides(levels)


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


# trim tables for the logic

WORDS = [0, 32, 64, 96, 127]


def table(even, odd=None):
    return {"trim_words": list(WORDS), "threshold_even_mv": list(even), "threshold_odd_mv": list(odd or even)}


# thresholds of a slice whose trim bends: 2.5 mV a word near the middle, less towards the ends
BENT = [-160.0, -90.0, -10.0, 62.0, 120.0]


def test_table_interpolates_between_measured_words():
    tables = [table(BENT, [value + 20.0 for value in BENT])] + [table([-100.0, -50.0, 1.0, 50.0, 100.0])] * 15
    lanes = plant.LanePlant.from_figures(plant_figures.slicer_plant("tt", 140.0, tables))

    # code +0 is word 64, +8 is word 72 (a quarter of the way to 96), -16 is word 47
    assert lanes.residual_mv(0, 0, 0) == pytest.approx((10.0, -10.0))
    assert lanes.residual_mv(0, 8, 8) == pytest.approx((-8.0, -28.0))
    assert lanes.residual_mv(0, 0x40 | 16, 0) == pytest.approx((10.0 + 80.0 * 17 / 32, -10.0))
    assert lanes.residual_mv(0, 63, 0x7F) == pytest.approx((-120.0, 140.0))

    # Each slicer decides one at zero input below its threshold's zero crossing, which lies at
    # word 68.4 for the even one and exactly at word 60 (code -3) for the odd one
    assert lanes.p_one(0, 2, 2)[0] > 0.99 and lanes.p_one(0, 7, 7)[0] < 0.01
    assert lanes.p_one(0, 0x43, 0x43)[1] == pytest.approx(0.5)
    assert lanes.p_one(0, 0x46, 0x46)[1] > 0.99 and lanes.p_one(0, 0x40, 0x40)[1] < 0.01

    # the plant's offset is the equal-step one with the table's threshold at word 64
    assert lanes.offset_even[0] == pytest.approx(0.5 * 140.0 / 63.5 + 10.0)
    assert lanes.offset_odd[0] == pytest.approx(0.5 * 140.0 / 63.5 - 10.0)


def test_plant_without_a_table_keeps_its_equal_steps():
    lanes = plant.LanePlant.from_figures(plant_figures.slicer_plant("tt", 127.0, [table(BENT)] * 16))
    given = plant_figures.slicer_plant("tt", 127.0, [table(BENT)] * 16)
    for lane in given["lanes"]:
        for key in plant.TABLE_KEYS:
            lane.pop(key)
    equal = plant.LanePlant.from_figures(given)
    assert equal.threshold_tables == [None] * 16
    assert equal.residual_mv(0, 20, 0x45) == pytest.approx((11.0 - 20.5 * 2.0, 11.0 + 5.5 * 2.0))
    assert lanes.residual_mv(0, 20, 0x45) != pytest.approx(equal.residual_mv(0, 20, 0x45))


@pytest.mark.parametrize("change", [
    lambda lane: lane.pop("threshold_odd_mv"),
    lambda lane: lane.update(trim_words=[0, 32, 64, 96, 126]),
    lambda lane: lane.update(trim_words=[1, 32, 64, 96, 127]),
    lambda lane: lane.update(trim_words=[0, 64, 32, 96, 127]),
    lambda lane: lane.update(trim_words=[0, 32, 64.0, 96, 127]),
    lambda lane: lane.update(trim_words=[0, 32, 64, 127]),
    lambda lane: lane.update(threshold_even_mv=[-160.0, -90.0, float("nan"), 62.0, 120.0]),
    lambda lane: lane.update(threshold_even_mv=[-160.0, -90.0, -95.0, 62.0, 120.0]),
    lambda lane: lane.update(threshold_odd_mv=[120.0, 62.0, -10.0, -90.0, -160.0]),
    lambda lane: lane.update(threshold_odd_mv="-160, -90, -10, 62, 120"),
])
def test_garbled_tables_fail(change):
    given = plant_figures.slicer_plant("tt", 140.0, [table(BENT)] * 16)
    change(given["lanes"][5])
    with pytest.raises(ValueError):
        plant.LanePlant.from_figures(given)


def test_plant_figures_need_every_lane_and_word_64():
    with pytest.raises(ValueError):
        plant_figures.slicer_plant("tt", 107.0, [table(BENT)] * 15)
    with pytest.raises(ValueError):
        plant_figures.slicer_plant("tt", 107.0, [dict(table(BENT), trim_words=[0, 32, 63, 96, 127])] * 16)


def test_table_source_places_the_residual_ramp():
    points = [slicer.Threshold(0.0, 0.0, source, 1.4) for source in (-0.1, -0.05, 0.002, 0.04, 0.09)]
    assert slicer.table_source(WORDS, points, 80) == pytest.approx(0.021)
    assert slicer.table_source(WORDS, points, 0) == pytest.approx(-0.1)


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
