"""Known-answer and bad-input tests of the lane bench's logic time line, replay and undecided bits."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import lane_logic  # noqa: E402
import measure  # noqa: E402
from logic import BenchError  # noqa: E402

UI = lane.UI
VDD = 0.7


# PRBS7 patterns

def test_prbs7_patterns_mark_the_prbs_and_only_it():
    bits = measure.prbs7(254)
    patterns = lane_logic.prbs7_patterns(bits)
    assert (patterns[:14] == -1).all()
    assert (patterns[14:] > 0).all()
    assert len(set(patterns[14:141].tolist())) == 127

    # an idle word in the middle leaves its bits and the seven after it outside the PRBS
    idle = np.array([1, 1, 1, 1, 0, 0, 0, 0] * 2, np.int8)
    mixed = np.concatenate([bits[:64], idle, bits[64:128]])
    marked = lane_logic.prbs7_patterns(mixed)
    assert (marked[64:64 + 16] == -1).all()
    assert (marked[30:64] > 0).all()

    # a wrong bit takes its own pattern and those of the bits that tap it
    flipped = bits.copy()
    flipped[100] ^= 1
    assert (lane_logic.prbs7_patterns(flipped)[100:108] == -1).all()


# time line files

def timeline_text(gate_open=(40, 60), end=200):
    """A small time line: ck2 every 500 ps, the gates open over two spans, the wake at 150 ns."""
    lines = ["settled 1000"]
    for time in range(2000, end * 1000, 500):
        gate = any(start * 1000 <= time < stop * 1000 for start, stop in (gate_open, (152, end)))
        lines.append(f"ck2 {time} {time // 500 % 256} {int(gate)}")
    for time in range(2000, end * 1000, 1000):
        tx = int(time < 61000 or time >= 150000)
        lines.append(f"core {time} {tx} {int(39000 <= time < 62000 or time >= 150000)} {tx} 0 5 0 0 0")
    lines += ["idle 62000", "wake_request 149000", f"end {end * 1000}"]
    return "\n".join(lines) + "\n"


def test_parse_places_zero_a_settle_before_the_first_opening():
    timeline = lane_logic.parse(timeline_text(), settle_s=20e-9)
    assert timeline.zero_ps == 40000 - 20000
    assert timeline.gate_spans()[0] == pytest.approx((20e-9, 40e-9))
    assert timeline.gate_spans()[1][1] is None
    assert timeline.slot(0) == timeline.ck2[timeline.ck2[:, 0] == 0][0, 1]
    with pytest.raises(ValueError):
        timeline.slot(10 ** 6)


def test_parse_refuses_garbled_and_short_files():
    text = timeline_text()
    with pytest.raises(BenchError):
        lane_logic.parse(text.replace("ck2 2000", "ck2 2000 9"), settle_s=20e-9)
    with pytest.raises(BenchError):
        lane_logic.parse(text.replace("wake_request", "wake"), settle_s=20e-9)
    with pytest.raises(BenchError):
        lane_logic.parse(text, settle_s=None)
    # a settle longer than the park in REFRESH
    with pytest.raises(BenchError):
        lane_logic.parse(text, settle_s=39.5e-9)


def test_word_file_refuses_disorder_and_wide_bytes(tmp_path):
    lane_logic.word_file(tmp_path / "words.txt", [1e-9, 1.5e-9], [3, 255])
    assert (tmp_path / "words.txt").read_text() == "1000 3\n1500 255\n"
    for times, values in (([1e-9, 1e-9], [1, 2]), ([1e-9, 2e-9], [1, 256]), ([], []), ([1e-9], [1, 2])):
        with pytest.raises(BenchError):
            lane_logic.word_file(tmp_path / "bad.txt", times, values)


def replay_text(sent, slip_lane, lag=3):
    """A replay where only slip_lane receives the sent words (lag words later); the others get noise."""
    rng = np.random.default_rng(5)
    lines = []
    for lane_index in range(16):
        for index in range(len(sent) - lag):
            word = sent[index] if lane_index == slip_lane else int(rng.integers(0, 1 << 16))
            lines.append(f"word {10000 + 1000 * (index + lag)} {lane_index} {word} 1")
        lines.append(f"errors {lane_index} {lane_index} 1")
        lines.append(f"locked_at_wake {lane_index} 1")
    return "\n".join(lines) + "\n"


def test_matching_slip_finds_the_lane_that_follows_the_sent_words():
    sent = [int(word) for word in np.random.default_rng(2).integers(0, 1 << 16, 40)]
    for slip in (2, 13):
        replay = lane_logic.parse_replay(replay_text(sent, slip), zero_ps=0)
        lane_index, share, _ = lane_logic.matching_slip(replay, sent, 0)
        assert lane_index == slip and share == 1.0
        assert replay.errors[slip] == slip


def test_replay_refuses_garbled_and_missing_lanes():
    sent = list(range(40))
    text = replay_text(sent, 4)
    with pytest.raises(BenchError):
        lane_logic.parse_replay(text.replace("errors 7 7 1", "errors 7 x 1"), 0)
    with pytest.raises(BenchError):
        lane_logic.parse_replay(text.replace("locked_at_wake 9 1\n", ""), 0)
    empty = lane_logic.parse_replay("".join(f"errors {n} 0 0\nlocked_at_wake {n} 0\n" for n in range(16)), 0)
    with pytest.raises(BenchError):
        lane_logic.matching_slip(empty, sent, 0)


# undecided bits

def steps(grid, changes, first):
    """Levels that step at each (time, level) change with 4 ps edges."""
    points, level = [(grid[0], first)], first
    for moment, new in changes:
        points += [(moment - 2e-12, level), (moment + 2e-12, new)]
        level = new
    points.append((grid[-1], level))
    times, values = zip(*points)
    return np.interp(grid, times, values)


def burst_wave(lag, count=120, release=1e-9, delay=150e-12):
    """Pads carrying count bits, one a forwarded clock edge, and slicer decisions that take the
    sent bit lag places later, the last lag decisions reading the parked line (zero)."""
    bits = measure.prbs7(count)
    grid = release - 200e-12 + np.arange(int((count * UI + 2e-9) / 1e-12)) * 1e-12
    edges = release + 30e-12 + np.arange(count) * UI
    clock = steps(grid, [(edge, 0.1 if index % 2 else -0.1) for index, edge in enumerate(edges)], 0.1)
    data = steps(grid, [(edge, 0.1 if bit else -0.1) for edge, bit in zip(edges, bits)], -0.1)
    decided = [bits[index + lag] if index + lag < count else 0 for index in range(count)]
    instants = edges + delay
    wave = {"time": grid, "v(ckpadp)": clock / 2, "v(ckpadn)": -clock / 2, "v(padp)": data / 2, "v(padn)": -data / 2}
    for slicer, (clock_name, out) in enumerate((("v(xrx.ck_e)", "v(xrx.ep)"), ("v(xrx.ck_o)", "v(xrx.op)"))):
        rises = instants[slicer::2]
        wave[clock_name] = steps(grid, [change for rise in rises for change in ((rise, VDD), (rise + UI, 0.0))], 0.0)
        wave[out] = steps(grid, [(rise + 20e-12, VDD * bit) for rise, bit in zip(rises, decided[slicer::2])], 0.0)
    return wave, release, edges[-1] - 0.3e-9


@pytest.mark.parametrize("lag", [2, 5])
def test_undecided_bits_is_the_lag_of_decisions_behind_the_pads(lag):
    wave, release, stop = burst_wave(lag)
    found, errors, decisions, sent = lane.undecided_bits(wave, VDD, release, stop)
    assert found == lag
    assert errors == 0
    assert decisions == sent == 120


def test_undecided_bits_refuses_a_burst_too_short():
    wave, release, stop = burst_wave(3, count=40)
    with pytest.raises(ValueError):
        lane.undecided_bits(wave, VDD, release, stop)
    with pytest.raises(KeyError):
        lane.undecided_bits({name: values for name, values in burst_wave(3)[0].items() if name != "v(ckpadp)"},
                            VDD, release, stop)



# the logic's checker on words made from the logic's own line

def line_words(plan, lag, held=6, latency=0.9e-9, flip=None):
    """Deserialiser words of an ideal receiver on the plan's line: decision g of a burst takes line
    bit g + lag of that burst (the tree's held bits first), the last lag decisions read the parked
    line as zeros, and a word clock edge follows every eighth decision. flip names one decision to
    make wrong."""
    gated, bursts = plan.timeline.gated()
    line = np.concatenate([np.zeros(held, int), ((gated[:, 1][:, None] >> np.arange(8)) & 1).ravel()])
    decisions, sent = [], 0
    for burst in bursts:
        count = 8 * len(burst)
        start = gated[burst[0], 0] * lane_logic.PS + latency
        decisions += [(start + k * UI, int(line[sent + k + lag]) if k + lag < count else 0) for k in range(count)]
        sent += count
    decisions = [decision for decision in decisions if decision[0] < plan.times["end"]]
    if flip is not None:
        decisions[flip] = (decisions[flip][0], 1 - decisions[flip][1])
    whole = len(decisions) // 8
    edges = [decisions[8 * word + 7][0] + 10e-12 for word in range(whole)]
    values = [sum(decisions[8 * word + bit][1] << bit for bit in range(8)) for word in range(whole)]
    return edges, values


def replay_flags(plan, folder, edges, values):
    words = folder / "words.txt"
    lane_logic.word_file(words, edges, values)
    text = lane_logic.simulate(plan.logic_image, folder, "replay",
                               [*plan.logic_arguments, f"+replay={words}", f"+zero_ps={plan.timeline.zero_ps}"])
    replay = lane_logic.parse_replay(text, plan.timeline.zero_ps)
    slip, share, _ = lane_logic.matching_slip(replay, plan.timeline.sent_words(), 0)
    assert replay.locked_at_wake[slip]
    return replay.errors[slip]


@pytest.fixture(scope="module")
def logic_plan(tmp_path_factory):
    import argparse
    args = argparse.Namespace(first_bits=lane.FIRST_BITS, idle=1e-6, refresh=0.0, refresh_hold=lane.REFRESH_HOLD,
                              bits=254, settle=200e-9, coarse=1e-9, channel="long")
    return lane.logic_run_plan(args, tmp_path_factory.mktemp("logic"))


@pytest.mark.parametrize("lag,held", [(0, 6), (3, 6), (6, 4), (8, 4)])
def test_no_flags_across_the_wake_for_an_ideal_receiver(logic_plan, tmp_path, lag, held):
    edges, values = line_words(logic_plan, lag, held)
    assert replay_flags(logic_plan, tmp_path, edges, values) == 0


def test_one_wrong_bit_after_the_wake_raises_three_flags(logic_plan, tmp_path):
    edges, values = line_words(logic_plan, 3)
    wake = logic_plan.times["release2"] + 2e-9
    flip = int(np.searchsorted(edges, wake)) * 8 + 40
    edges, values = line_words(logic_plan, 3, flip=flip)
    assert replay_flags(logic_plan, tmp_path, edges, values) == 3


# which line bits carry PRBS words

WORDS = [0x1234, 0xA5C3, 0x0F1E, 0x7B29, 0x4D86, 0xE0F7, 0x3C5A, 0x96B1, 0x28E4, 0xD17F, 0x5A0C, 0xBE93]
PRBS_WORDS = {3, 4, 5, 8}


def word_timeline(bursts, behind, garble=False):
    """Words loaded one a core cycle (1000 ps), the generator advancing in the cycle before each word of
    PRBS_WORDS, and each burst's words (first, last) out through open gates from two cycles after its
    first word was loaded, a byte each 500 ps, starting from the high byte of the word before when
    behind. garble inverts every byte sent."""
    core = np.zeros((len(WORDS), 9), np.int64)
    core[:, 0] = 1000 * np.arange(1, len(WORDS) + 1)
    core[:, 7] = WORDS
    for word in PRBS_WORDS:
        core[word - 1, 8] = 1
    rows = []
    for first, last in bursts:
        halves = [(word, half) for word in range(first, last + 1) for half in (0, 1)]
        if behind:
            halves = [(first - 1, 1)] + halves[:-1]
        for k, (word, half) in enumerate(halves):
            byte = (WORDS[word] >> (8 * half)) & 0xFF
            rows.append((core[first, 0] + 2000 + 500 * k, byte ^ (0xFF if garble else 0), 1))
    return lane_logic.Timeline(zero_ps=0, ck2=np.array(rows, np.int64), core=core)


def expected_mask(bursts, behind):
    mask = []
    for lo, hi in bursts:
        owners = [w for w in range(lo, hi + 1) for _ in range(16)]
        if behind:
            owners = [lo - 1] * 8 + owners[:-8]
        mask += [owner in PRBS_WORDS for owner in owners]
    return np.array(mask)


@pytest.mark.parametrize("behind", [False, True])
def test_data_mask_marks_the_bits_of_prbs_words(behind):
    bursts = [(2, 5), (8, 9)]
    timeline = word_timeline(bursts, behind)
    assert len(timeline.gated()[1]) == 2
    mask = timeline.data_mask()
    assert len(mask) == len(timeline.line()[0]) == 16 * 6
    assert np.array_equal(mask, expected_mask(bursts, behind))


def test_data_mask_refuses_bytes_the_logic_never_loaded():
    with pytest.raises(ValueError, match="not the words the logic loaded"):
        word_timeline([(2, 5), (8, 9)], False, garble=True).data_mask()
