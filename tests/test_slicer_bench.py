"""Known-answer and bad-input tests of the slicer thresholds, paired ramps, worst pick, trim words and trim tables."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import plant  # noqa: E402
import slice_offsets as offsets  # noqa: E402
import slicer  # noqa: E402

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
    offset, hysteresis = offsets.offset_from_ramps(rising, falling)
    assert offset == pytest.approx(5.225 * MV, abs=1e-9)
    assert hysteresis == pytest.approx(4.05 * MV, abs=1e-9)


def test_negative_offset_keeps_its_sign():
    rising = ramp(-60 * MV, 10 * MV, 1.0 * MV, -30.5 * MV)
    falling = ramp(10 * MV, -60 * MV, 0.25 * MV, -33.125 * MV)
    offset, hysteresis = offsets.offset_from_ramps(rising, falling)
    assert offset == pytest.approx(-31.8125 * MV, abs=1e-9)
    offset, _ = offsets.offset_from_ramps(rising, falling, zero=-40 * MV)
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
        offsets.flip_point(inputs, decisions)
    middle = 0.5 * (inputs[first - 1] + inputs[first])
    assert offsets.flip_point(inputs, decisions, source) == pytest.approx(middle)
    falling = (inputs[::-1], decisions[::-1], source[::-1])
    offset, _ = offsets.offset_from_ramps((inputs, decisions, source), falling)
    assert offset == pytest.approx(0.5 * (middle + offsets.flip_point(*falling)))


def test_source_that_is_not_monotone_fails():
    source = np.array([0.0, 1.0, 3.0, 2.0, 4.0, 5.0])
    with pytest.raises(ValueError):
        offsets.flip_point(source * 1.3, [0, 0, 0, 1, 1, 1], source)
    with pytest.raises(ValueError):
        offsets.flip_point(source * 1.3, [0, 0, 0, 1, 1, 1], source[:-1])


def test_chatter_takes_the_middle_of_the_changes():
    inputs = np.arange(8) * 1.0
    decisions = [0, 0, 1, 0, 1, 0, 1, 1]
    assert offsets.flip_point(inputs, decisions) == pytest.approx(3.5)


def test_records_passed_the_wrong_way_round_fail():
    rising = ramp(-20 * MV, 20 * MV, 0.5 * MV, 7.25 * MV)
    falling = ramp(15 * MV, -25 * MV, 0.4 * MV, 3.2 * MV)
    with pytest.raises(ValueError):
        offsets.offset_from_ramps(falling, rising)
    with pytest.raises(ValueError):
        offsets.offset_from_ramps(rising, falling, zero=float("nan"))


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
        offsets.flip_point(inputs, decisions)


def test_only_a_missing_flip_is_told_apart():
    with pytest.raises(offsets.NoFlip):
        offsets.flip_point(np.arange(6.0), [0, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError) as caught:
        offsets.flip_point([0, 1, 3, 2, 4, 5], [0, 0, 0, 1, 1, 1])
    assert not isinstance(caught.value, offsets.NoFlip)


# waveform to records

def wave_from_points(points, stop, thresholds, lag=0.0, zero=2.5 * MV, gain=1.5, vdd=0.7):
    """Clocks, the source, a lagging slicer input and each slicer's decision held for the cycle,
    sampled at 0.5 ps; a slicer flips at its threshold in thresholds, or stays zero at None."""
    times = np.arange(0.0, stop + 1e-12, 0.5e-12)
    moments = np.array([moment for moment, _ in points])
    levels = np.array([level for _, level in points])
    source = np.interp(times, moments, levels)
    slicer_in = zero + gain * np.interp(times - lag, moments, levels)
    wave = {"time": times, "v(d)": source, "v(inp)": 0.45 + slicer_in / 2, "v(inn)": 0.45 - slicer_in / 2}
    for name in offsets.SIDES:
        first = offsets.FIRST_EDGE + offsets.LAG[name]
        phase = np.mod(times - first, offsets.T8)
        clock = np.where(phase < offsets.T8 / 2, vdd, 0.0)
        clock[times < first] = 0.0
        output = np.zeros_like(times)
        level = thresholds.get(name)
        if level is not None:
            for index in range(int((stop - offsets.FIRST_EDGE) / offsets.T8) + 1):
                moment = offsets.edge(index) + offsets.LAG[name]
                seen = np.interp(moment - 5e-12, times, slicer_in)
                output[times >= moment + 20e-12] = vdd if seen > level else 0.0
        wave[offsets.CLOCK[name]] = clock
        wave[offsets.OUTPUT[name]] = output
    return wave


def synthetic_wave(threshold, lag, zero=2.5 * MV, vdd=0.7, gain=1.5, side="even", other=None, shift=None):
    """Single ramps laid out for side's slicer, or with shift after ck_e, which flips at threshold.
    The other slicer's clock comes half a period away, and its decision flips at other, or stays
    zero when other is None."""
    shift = offsets.LAG[side] if shift is None else shift
    points, windows, stop = offsets.ramp_plan((-0.01, 0.01), (0.012, -0.008), shift)
    other_side = offsets.SIDES[1 - offsets.SIDES.index(side)]
    return wave_from_points(points, stop, {side: threshold, other_side: other}, lag, zero, gain, vdd), windows


@pytest.mark.parametrize("side", offsets.SIDES)
def test_records_from_a_waveform_give_the_offset_from_zero(side):
    # The slicer flips at -1.6 mV, and its input sits at +2.5 mV with the source at zero
    wave, windows = synthetic_wave(threshold=-1.6 * MV, lag=15e-12, side=side)
    zero = offsets.read_edges(wave, windows["zero"], 1, 0.7, side)[0][0]
    up_slicer, _, up_decisions = offsets.read_edges(wave, windows["rising"], offsets.DECISIONS, 0.7, side)
    down_slicer, _, down_decisions = offsets.read_edges(wave, windows["falling"], offsets.DECISIONS, 0.7, side)
    assert zero == pytest.approx(2.5 * MV, abs=1e-6)
    offset, hysteresis = offsets.offset_from_ramps((up_slicer, up_decisions), (down_slicer, down_decisions), zero)
    step = np.max(np.abs(np.diff(up_slicer)))
    assert offset == pytest.approx(-4.1 * MV, abs=step / 2)

    # Both ramps read the input that each decision saw, so a noiseless slicer shows no hysteresis
    assert abs(hysteresis) < step / 2


def test_odd_records_read_the_odd_slicer():
    # The odd slicer's output is the one that flips, so the even records see no flip
    wave, windows = synthetic_wave(threshold=0.0, lag=0.0, side="odd")
    inputs, _, decisions = offsets.read_edges(wave, windows["rising"], offsets.DECISIONS, 0.7, "odd")
    assert decisions[0] == 0 and decisions[-1] == 1
    with pytest.raises(ValueError):
        offsets.flip_point(*offsets.read_edges(wave, windows["rising"], offsets.DECISIONS, 0.7, "even")[::2])


def test_judge_gives_the_next_ramps_around_each_flip():
    wave, windows = synthetic_wave(threshold=-1.6 * MV, lag=0.0)
    found, rising, falling = offsets.judge(offsets.stage_records(wave, windows, 0.7, "even"), "even")
    step = 0.02 / offsets.DECISIONS
    flip = (-1.6 - 2.5) * MV / 1.5
    assert rising[0] < flip < rising[1] and rising[1] - rising[0] == pytest.approx(2 * step, rel=0.01)
    assert falling[0] < flip < falling[1]
    assert found.source == pytest.approx(flip, abs=step)


def test_a_stage_without_a_flip_is_told_apart():
    wave, windows = synthetic_wave(threshold=40 * MV, lag=0.0)
    with pytest.raises(offsets.NoFlip):
        offsets.judge(offsets.stage_records(wave, windows, 0.7, "even"), "even")


def test_odd_ramps_come_half_a_period_later():
    even = offsets.ramp_plan((-0.01, 0.01), (0.01, -0.01))
    odd = offsets.ramp_plan((-0.01, 0.01), (0.01, -0.01), offsets.LAG["odd"])
    assert offsets.LAG["odd"] == pytest.approx(62.5e-12)
    for (moment, level), (late, same) in zip(even[0][1:], odd[0][1:]):
        assert late - moment == pytest.approx(62.5e-12) and same == level
    for name in even[1]:
        assert np.allclose(np.subtract(odd[1][name], even[1][name]), 62.5e-12)


# paired ramps

def test_paired_levels_interleave_by_half_a_step():
    rising, falling = offsets.paired_levels(-0.01, 0.01, 4)
    assert rising == pytest.approx([-8.75 * MV, -3.75 * MV, 1.25 * MV, 6.25 * MV])
    assert falling == pytest.approx([8.75 * MV, 3.75 * MV, -1.25 * MV, -6.25 * MV])


@pytest.mark.parametrize("low, high, count", [(0.01, -0.01, 10), (0.01, 0.01, 10), (np.nan, 0.01, 10),
                                              (-0.01, np.inf, 10), (-0.01, 0.01, 1)])
def test_paired_levels_of_a_bad_window_fail(low, high, count):
    with pytest.raises(ValueError):
        offsets.paired_levels(low, high, count)


def ramps_of(even, odd, count=offsets.PAIR_DECISIONS):
    return {"even": offsets.paired_levels(*even, count), "odd": offsets.paired_levels(*odd, count)}


@pytest.mark.parametrize("even, odd", [((-0.02, 0.0), (0.03, 0.05)), ((0.03, 0.05), (-0.02, 0.0))])
def test_each_slicer_sees_its_own_levels_at_its_edges(even, odd):
    ramps = ramps_of(even, odd)
    points, reads, stop = offsets.pair_plan(ramps)
    moments = [moment for moment, _ in points]
    assert all(later > earlier for earlier, later in zip(moments, moments[1:]))
    count = offsets.PAIR_DECISIONS
    for side in offsets.SIDES:
        rising, falling = ramps[side]
        first = offsets.PAIR_WARM_UP + 1
        edges = offsets.edge(np.arange(first + 2 * count)) + offsets.LAG[side]
        seen = np.interp(edges - 5e-12, moments, [level for _, level in points])
        assert seen[:offsets.PAIR_WARM_UP] == pytest.approx(0.0)
        assert seen[first:first + count] == pytest.approx(rising)
        assert seen[first + count:] == pytest.approx(falling)
        for name, span in reads[side].items():
            inside = edges[(edges > span[0]) & (edges < span[1])]
            assert len(inside) == (1 if name == "zero" else count)
        assert stop > edges[-1] + 0.95 * offsets.T8 + 5e-12


@pytest.mark.parametrize("change", [
    lambda ramps: ramps.update(odd=(ramps["odd"][0][:-1], ramps["odd"][1][:-1])),
    lambda ramps: ramps.update(even=(ramps["even"][0], ramps["even"][1][:-1])),
    lambda ramps: ramps["odd"][0].__setitem__(3, np.nan),
])
def test_paired_ramps_that_do_not_match_fail(change):
    ramps = ramps_of((-0.02, 0.0), (0.03, 0.05))
    change(ramps)
    with pytest.raises(ValueError):
        offsets.pair_plan(ramps)


@pytest.mark.parametrize("even, odd", [(-1.6 * MV, 40.3 * MV), (40.3 * MV, -1.6 * MV)])
def test_paired_records_give_each_slicer_its_offset(even, odd):
    # the input sits at +2.5 mV at zero source and moves 1.5 times the source, 15 ps late
    sources = {side: (level - 2.5 * MV) / 1.5 for side, level in (("even", even), ("odd", odd))}
    ramps = {side: offsets.paired_levels(source - 0.006, source + 0.004) for side, source in sources.items()}
    points, reads, stop = offsets.pair_plan(ramps)
    wave = wave_from_points(points, stop, {"even": even, "odd": odd}, lag=15e-12)
    step = 1.5 * 0.001
    for side, level in (("even", even), ("odd", odd)):
        records = offsets.stage_records(wave, reads[side], 0.7, side, offsets.PAIR_DECISIONS)
        found, _, _ = offsets.judge(records, side)
        assert records[0] == pytest.approx(2.5 * MV, abs=1e-6)
        assert found.level == pytest.approx(level - 2.5 * MV, abs=step / 2)
        assert found.gain == pytest.approx(1.5, rel=0.02)
        assert abs(found.hysteresis) <= step


class FakeSlice(offsets.Slice):
    """A slice whose decks are drawn by wave_from_points: each threshold moves 2 mV a word from its
    value at word 64, with the input at +2.5 mV at zero source and 1.5 times the source."""

    def __init__(self, middle, step=2 * MV):
        self.name, self.vdd, self.retries, self.decks = "fake", 0.7, [], []
        self.middle, self.step = middle, step

    def threshold(self, side, word):
        return self.middle[side] + self.step * (word - offsets.MID_WORD)

    def simulate(self, words, source_points, stop, label):
        self.decks.append(label)
        levels = {side: self.threshold(side, word) for side, word in zip(offsets.SIDES, words)}
        return wave_from_points(source_points, stop, levels)


@pytest.mark.parametrize("middle", [{"even": -30.0 * MV, "odd": 52.0 * MV}, {"even": 52.0 * MV, "odd": -30.0 * MV}])
def test_pair_zooms_in_on_both_thresholds(middle):
    part = FakeSlice(middle)
    full = {side: (-offsets.FULL_RANGE, offsets.FULL_RANGE) for side in offsets.SIDES}
    found = part.placed((64, 64), full, "untrimmed", 3, gain=True)
    assert part.decks == ["pair_untrimmed0", "pair_untrimmed1", "pair_untrimmed2"] and part.retries == []
    for side in offsets.SIDES:
        # three stages of 10 decisions leave a step of about 0.6 mV at the source
        assert found[side].level == pytest.approx(middle[side] - 2.5 * MV, abs=0.6 * MV)
        assert found[side].gain == pytest.approx(1.5, rel=0.02)


def test_a_slicer_outside_its_window_is_found_again_wider():
    part = FakeSlice({"even": 10.0 * MV, "odd": -20.0 * MV})
    even = (10.0 - 2.5) * MV / 1.5
    windows = {"even": (even - 0.005, even + 0.005), "odd": (-0.005, 0.005)}
    found = part.placed((64, 64), windows, "word64_")
    assert part.retries == ["odd word64_"]
    assert part.decks == ["pair_word64_0", "pair_word64_retry0", "pair_word64_retry1"]
    assert found["even"].level == pytest.approx(7.5 * MV, abs=0.75 * MV)
    assert found["odd"].level == pytest.approx(-22.5 * MV, abs=1.5 * MV)


def test_a_threshold_beyond_every_window_fails():
    part = FakeSlice({"even": 0.9, "odd": 0.0})
    with pytest.raises(offsets.NoFlip):
        part.placed((64, 64), {side: (-0.01, 0.01) for side in offsets.SIDES}, "far")


def test_trim_table_follows_the_thresholds_at_each_word():
    # the nominal step places words 32 and 96 within a few mV of a 2 mV a word trim
    part = FakeSlice({"even": -12.0 * MV, "odd": 33.0 * MV})
    table = slicer.transfer(part, 2.1)
    assert part.retries == []
    for side in offsets.SIDES:
        for word, found in zip(slicer.TABLE_WORDS, table[side]):
            assert found.level == pytest.approx(part.threshold(side, word) - 2.5 * MV, abs=1.5 * MV)


def test_gain_from_a_record():
    source = np.linspace(-0.01, 0.01, 21)
    assert offsets.source_gain(source, 2e-3 + 1.35 * source) == pytest.approx(1.35)
    with pytest.raises(ValueError):
        offsets.source_gain(source, 2e-3 - 1.35 * source)
    with pytest.raises(ValueError):
        offsets.source_gain(np.zeros(5), np.arange(5.0))
    with pytest.raises(ValueError):
        offsets.source_gain(source, np.full(21, np.nan))


def test_records_with_a_stuck_decision_fail():
    wave, windows = synthetic_wave(threshold=0.0, lag=0.0)
    wave["v(outp)"][:] = 0.0
    inputs, _, decisions = offsets.read_edges(wave, windows["rising"], offsets.DECISIONS, 0.7)
    with pytest.raises(ValueError):
        offsets.flip_point(inputs, decisions)


def test_records_with_missing_edges_fail():
    wave, windows = synthetic_wave(threshold=0.0, lag=0.0)
    wave["v(ck_e)"][wave["time"] > windows["rising"][0] + 3 * offsets.T8] = 0.0
    with pytest.raises(ValueError):
        offsets.read_edges(wave, windows["rising"], offsets.DECISIONS, 0.7)


def test_a_late_decision_is_read_before_the_next_edge():
    wave, windows = synthetic_wave(threshold=-1.6 * MV, lag=0.0)
    _, _, decisions = offsets.read_edges(wave, windows["rising"], offsets.DECISIONS, 0.7)
    times = wave["time"]
    late = offsets.edge(offsets.WARM_UP + 1 + 10)
    assert decisions[10] == 1
    wave["v(outp)"][(times > late + 20e-12) & (times < late + 110e-12)] = 0.33
    assert list(offsets.read_edges(wave, windows["rising"], offsets.DECISIONS, 0.7)[2]) == list(decisions)
    wave["v(outp)"][(times > late + 20e-12) & (times < late + 122e-12)] = 0.33
    with pytest.raises(ValueError):
        offsets.read_edges(wave, windows["rising"], offsets.DECISIONS, 0.7)


def test_records_with_undecided_outputs_fail():
    wave, windows = synthetic_wave(threshold=0.0, lag=0.0)
    wave["v(outp)"][:] = 0.35
    with pytest.raises(ValueError):
        offsets.read_edges(wave, windows["rising"], offsets.DECISIONS, 0.7)


# worst slicer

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
    assert offsets.code_levels(word) == levels


@pytest.mark.parametrize("word", [-1, 128])
def test_words_outside_the_dac_fail(word):
    with pytest.raises(ValueError):
        offsets.code_levels(word)


@pytest.mark.parametrize("code, word", [(0, 64), (5, 69), (63, 127), (0x40, 63), (0x45, 58), (0x7F, 0)])
def test_register_words_map_to_ladder_words(code, word):
    assert plant.ladder_word(code) == word


def test_ladder_word_drives_the_register_bits():
    for code in range(128):
        assert offsets.code_levels(plant.ladder_word(code)) == [(code >> bit) & 1 for bit in range(7)]


@pytest.mark.parametrize("code", [-1, 128, 5.0, None, True])
def test_register_words_outside_the_range_fail(code):
    with pytest.raises(ValueError):
        plant.ladder_word(code)


# trim tables for the logic

WORDS = [0, 32, 64, 96, 127]


def table(even, odd=None):
    return {"trim_words": list(WORDS), "threshold_even_mv": list(even), "threshold_odd_mv": list(odd or even)}


# thresholds of a slice whose trim bends: 2.5 mV a word near the middle, less towards the ends
BENT = [-160.0, -90.0, -10.0, 62.0, 120.0]


def test_table_interpolates_between_measured_words():
    tables = [table(BENT, [value + 20.0 for value in BENT])] + [table([-100.0, -50.0, 1.0, 50.0, 100.0])] * 15
    lanes = plant.LanePlant.from_figures(offsets.slicer_plant("tt", 140.0, tables))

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
    lanes = plant.LanePlant.from_figures(offsets.slicer_plant("tt", 127.0, [table(BENT)] * 16))
    given = offsets.slicer_plant("tt", 127.0, [table(BENT)] * 16)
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
    given = offsets.slicer_plant("tt", 140.0, [table(BENT)] * 16)
    change(given["lanes"][5])
    with pytest.raises(ValueError):
        plant.LanePlant.from_figures(given)


def test_plant_figures_need_every_lane_and_word_64():
    with pytest.raises(ValueError):
        offsets.slicer_plant("tt", 107.0, [table(BENT)] * 15)
    with pytest.raises(ValueError):
        offsets.slicer_plant("tt", 107.0, [dict(table(BENT), trim_words=[0, 32, 63, 96, 127])] * 16)


def test_table_source_places_the_residual_ramp():
    points = [offsets.Threshold(0.0, 0.0, source, 1.4) for source in (-0.1, -0.05, 0.002, 0.04, 0.09)]
    assert slicer.table_source(WORDS, points, 80) == pytest.approx(0.021)
    assert slicer.table_source(WORDS, points, 0) == pytest.approx(-0.1)
