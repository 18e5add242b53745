"""Known-answer and bad-input tests of the lane bench's figures on synthetic waveforms."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import measure  # noqa: E402
import plant_figures  # noqa: E402
import slice_offsets  # noqa: E402
import spice  # noqa: E402
from model import preamp as preamp_model  # noqa: E402
from model.pulse import Pulse  # noqa: E402

UI = lane.UI
VDD = 0.7


def without(wave, key):
    return {name: values for name, values in wave.items() if name != key}


def nan_after(wave, key, moment):
    return dict(wave, **{key: np.where(wave["time"] > moment, np.nan, wave[key])})


def check_rejects(measurement, cases):
    for error, arguments in cases:
        with pytest.raises(error):
            measurement(*arguments)


def grid_between(start, stop, step=1e-12):
    return start + np.arange(int(round((stop - start) / step)) + 1) * step


def wave_from(grid, first, changes, edge=10e-12):
    """Levels that step at each (time, level) change, every edge linear and centred on its time."""
    points, level = [(grid[0], first)], first
    for moment, new in changes:
        points += [(moment - edge / 2, level), (moment + edge / 2, new)]
        level = new
    points.append((grid[-1], level))
    times, values = zip(*points)
    return np.interp(grid, times, values)


def clock(grid, rises, high):
    return wave_from(grid, 0.0, [change for rise in rises for change in ((rise, VDD), (rise + high, 0.0))])


def latch(grid, rises, bits, stale, settle=30e-12):
    """A decision that the latch holds from just after its evaluation until the next one."""
    return wave_from(grid, stale * VDD, [(rise + settle, bit * VDD) for rise, bit in zip(rises, bits)])


# slicer_bits

def slicer_wave():
    start = 1e-9
    base = start + 40e-12
    even_rises = base + np.arange(-2, 8) * lane.T8
    odd_rises = even_rises + UI
    even = [1, 1, 1, 0, 0, 1, 1, 0, 1, 0]
    odd = [0, 1, 0, 0, 1, 1, 0, 1, 0, 0]
    grid = grid_between(0.0, base + 8 * lane.T8 + 200e-12)
    wave = {"time": grid,
            "v(xrx.ck_e)": clock(grid, even_rises, lane.T8 / 2), "v(xrx.ck_o)": clock(grid, odd_rises, lane.T8 / 2),
            "v(xrx.ep)": latch(grid, even_rises, even, 0), "v(xrx.op)": latch(grid, odd_rises, odd, 1)}
    stop = base + 5 * lane.T8 + UI + 30e-12
    return wave, start, stop, even_rises[2:8], odd_rises[2:8], even[2:8], odd[2:8]


def test_slicer_bits_rising_edges_and_latched_values():
    wave, start, stop, even_rises, odd_rises, even, odd = slicer_wave()
    instants, values, slicers = lane.slicer_bits(wave, VDD, start, stop)
    assert instants == pytest.approx(np.ravel(np.column_stack([even_rises, odd_rises])), abs=1e-15)
    assert list(values) == [bit for pair in zip(even, odd) for bit in pair]
    assert list(slicers) == [0, 1] * 6

    # bad inputs
    undecided = dict(wave, **{"v(xrx.ep)": np.full(len(wave["time"]), VDD / 2)})
    check_rejects(lane.slicer_bits, [(ValueError, (wave, VDD, start, start)),
                                     (KeyError, (without(wave, "v(xrx.op)"), VDD, start, stop)),
                                     (ValueError, (nan_after(wave, "v(xrx.ep)", 1.5e-9), VDD, start, stop)),
                                     (ValueError, (undecided, VDD, start, stop))])


# word_bits

def word_wave(words, rises, grid):
    """ck_word rising at each of rises, and q0..q7 changing to the next word 40 ps later."""
    wave = {"time": grid, "v(ck_word)": clock(grid, rises, lane.T2 / 2)}
    for bit in range(8):
        wave[f"v(q{bit})"] = latch(grid, rises, [word[bit] for word in words], 0, settle=40e-12)
    return wave


def test_word_bits_after_rising_edges_q0_first():
    rises = 2e-9 + np.arange(-1, 4) * lane.T2
    words = [[1, 1, 1, 1, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1, 1],
             [1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 1, 0, 1, 0, 0, 1]]
    wave = word_wave(words, rises, grid_between(0.0, rises[-1] + 600e-12))

    # the window opens while ck_word is high, so a falling-edge read would pick up an extra word
    bits = lane.word_bits(wave, VDD, rises[0] + 100e-12, rises[-1] + 50e-12)
    assert list(bits) == [bit for word in words[1:] for bit in word]

    # bad inputs
    check_rejects(lane.word_bits, [(KeyError, (without(wave, "v(q5)"), VDD, 1e-9, 4e-9)),
                                   (ValueError, (nan_after(wave, "v(q0)", 0.0), VDD, 1e-9, 4e-9)),
                                   (ValueError, (wave, VDD, 3e-9, 2e-9))])


# burst_figures

ENABLE = 10e-9
OFFSET = 10e-12
LAG = 20
WORD_LAG = -5
DECISIONS = 144
WORDS = 17
SLICER_WRONG = (3, 17)
WORD_WRONG = (10, 31, 32, 50, 100)
PEAK_SHIFT = 12.5e-12
PATH_DELAY = 250e-12


def burst(late_wrong=False, early_shift=0.0, moved=0.0, pad_moved=0.0, odd_late=0.0):
    """A wake burst whose decision j is sampled at enable + 10 ps + j UI and should be stream bit 124 + j.

    The words carry the wrong slicer decisions and five more wrong bits, three of them judged.
    """
    stream = lane.Stream(0x7F, 600, shift=7)
    release = ENABLE + 8 * UI
    first_slot_bit = int(round(release / UI)) - 64
    sent = stream.bits[first_slot_bit + LAG:first_slot_bit + LAG + DECISIONS]
    decisions = sent.copy()
    decisions[list(SLICER_WRONG) + ([80] if late_wrong else [])] ^= 1
    instants = ENABLE + OFFSET + np.arange(DECISIONS) * UI
    # the odd slicer's third decision comes early_shift late, inside the first 32 UI, and the
    # first 40 decisions and the pad clock edges that launch them come moved and pad_moved late
    instants[5] += early_shift
    instants[:40] += moved
    pad_rises = ENABLE + OFFSET - PATH_DELAY + np.arange(0, DECISIONS // 2 + 4) * lane.T8
    pad_rises[pad_rises < ENABLE + OFFSET + 40 * UI - PATH_DELAY] += pad_moved
    # a half-picosecond grid holds every triangle peak exactly
    grid = grid_between(ENABLE - 0.5e-9, ENABLE + (DECISIONS + 8) * UI, 0.5e-12)
    wave = {"time": grid}

    # forwarded clock at the receive pads, with a lone pulse ahead of it as the driver turns on
    wave["v(rxcp)"] = clock(grid, [ENABLE - 400e-12, *pad_rises], UI)
    wave["v(rxcn)"] = VDD - wave["v(rxcp)"]

    # slicer clocks and latches, the odd clock odd_late behind the data
    clocked = instants.copy()
    clocked[1::2] += odd_late
    for name, parity in (("e", 0), ("o", 1)):
        wave[f"v(xrx.ck_{name})"] = clock(grid, clocked[parity::2], UI)
        wave[f"v(xrx.{name}p)"] = latch(grid, instants[parity::2], decisions[parity::2], 1 - decisions[parity])

    # slicer input, a triangle peaking 12.5 ps after each instant: 60 mV ones and -40 mV zeros,
    # with one weak one and one weak zero in the settled bits and a weaker one before them
    peaks = np.where(sent == 1, 0.060, -0.040)
    weak_one = 70 + int(np.argmax(sent[70:] == 1))
    weak_zero = 90 + int(np.argmax(sent[90:] == 0))
    unsettled = 40 + int(np.argmax(sent[40:] == 1))
    peaks[[weak_one, weak_zero, unsettled]] = 0.045, -0.025, 0.005
    times = np.ravel(np.column_stack([instants + PEAK_SHIFT - UI / 2, instants + PEAK_SHIFT]))
    diff = np.interp(grid, times, np.ravel(np.column_stack([np.zeros(DECISIONS), peaks])), right=0.0)
    wave["v(xrx.dp)"], wave["v(xrx.dn)"] = 0.45 + diff / 2, 0.45 - diff / 2

    # deserialiser words
    received = np.zeros(8 * WORDS, dtype=np.int8)
    index = np.arange(8 * WORDS) + WORD_LAG
    valid = (index >= 0) & (index < DECISIONS)
    received[valid] = decisions[index[valid]]
    received[[wrong - WORD_LAG for wrong in WORD_WRONG]] ^= 1
    rises = ENABLE + (8 * np.arange(WORDS) + 4) * UI + 20e-12
    wave.update(word_wave(received.reshape(WORDS, 8), rises, grid))
    return wave, stream, release, ENABLE + DECISIONS * UI


@pytest.mark.parametrize("late_wrong, first_good, errors", [(False, 18, 3), (True, 81, 4)])
def test_burst_figures_errors_bits_and_patterns(late_wrong, first_good, errors):
    wave, stream, release, stop = burst(late_wrong)
    figures, seen = lane.burst_figures(wave, stream, VDD, release, ENABLE, stop)
    assert figures["slicer_lag"] == 124
    assert figures["first_bit_ui"] == pytest.approx(first_good + OFFSET / UI)
    assert figures["errors"] == errors
    assert figures["bits"] == 99
    assert figures["word_phase"] == (124 + WORD_LAG) % 8
    assert figures["sampling_shift_ui"] == pytest.approx(0.0, abs=1e-3)


    # patterns of each slicer
    judged = range(lane.JUDGE_FROM, 8 * WORDS + WORD_LAG)
    assert seen[0] == {(124 + 7 + bit) % 127 for bit in judged if bit % 2 == 0}
    assert seen[1] == {(124 + 7 + bit) % 127 for bit in judged if bit % 2 == 1}


def test_burst_figures_narrow_word_span():
    # the words lie 5 bits from the decisions, inside a span of 16 either side as of 32
    wave, stream, release, stop = burst()
    wide, _ = lane.burst_figures(wave, stream, VDD, release, ENABLE, stop)
    narrow, _ = lane.burst_figures(wave, stream, VDD, release, ENABLE, stop, word_span=lane.FIRST_WORD_SPAN)
    assert (narrow["errors"], narrow["bits"], narrow["word_phase"]) == (wide["errors"], wide["bits"], wide["word_phase"])
    with pytest.raises(ValueError):
        lane.burst_figures(wave, stream, VDD, release, ENABLE, stop, word_span=4)


@pytest.mark.parametrize("shift", [5e-12, -5e-12])
def test_burst_figures_sampling_shift(shift):
    wave, stream, release, stop = burst(early_shift=shift)
    figures, _ = lane.burst_figures(wave, stream, VDD, release, ENABLE, stop)
    assert figures["sampling_shift_ui"] == pytest.approx(shift / UI, abs=2e-3)
    assert figures["sampling_shift_grid_ui"] == pytest.approx(shift / UI, abs=2e-3)


@pytest.mark.parametrize("moved, pad_moved, shift", [(6e-12, 6e-12, 0.0), (0.0, 6e-12, -6e-12), (6e-12, 0.0, 6e-12),
                                                     (-4e-12, 3e-12, -7e-12)])
def test_burst_figures_sampling_shift_against_pad_clock(moved, pad_moved, shift):
    # the shift is taken against the pad clock edge one clock path delay before each instant
    wave, stream, release, stop = burst(moved=moved, pad_moved=pad_moved)
    figures, _ = lane.burst_figures(wave, stream, VDD, release, ENABLE, stop)
    assert figures["sampling_shift_ui"] == pytest.approx(shift / UI, abs=2e-3)
    assert figures["sampling_shift_grid_ui"] == pytest.approx(moved / UI, abs=2e-3)
    assert figures["pad_clock_shift_ui"] == pytest.approx(pad_moved / UI, abs=2e-3)
    for name in ("even", "odd"):
        assert figures[f"clock_path_delay_{name}_ps"] == pytest.approx(1e12 * PATH_DELAY, abs=0.1)


def test_burst_figures_reject_a_missing_pad_edge():
    wave, stream, release, stop = burst()
    pad_rises = ENABLE + OFFSET - PATH_DELAY + np.arange(0, DECISIONS // 2 + 4) * lane.T8
    wave["v(rxcp)"] = clock(wave["time"], np.delete(pad_rises, 30), UI)
    wave["v(rxcn)"] = VDD - wave["v(rxcp)"]
    with pytest.raises(ValueError):
        lane.burst_figures(wave, stream, VDD, release, ENABLE, stop)


def test_pad_clock_rejects_a_silent_clock():
    wave, stream, release, stop = burst()
    wave["v(rxcp)"] = np.full_like(wave["time"], VDD / 2)
    wave["v(rxcn)"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(ValueError):
        lane.burst_figures(wave, stream, VDD, release, ENABLE, stop)


@pytest.mark.parametrize("late_wrong", [False, True])
def test_burst_figures_eye_and_best_phase(late_wrong):
    # the eye sorts the samples by the sent bits, whatever the slicer decided
    wave, stream, release, stop = burst(late_wrong)
    figures, _ = lane.burst_figures(wave, stream, VDD, release, ENABLE, stop)
    opening = 1e3 * (0.045 + 0.025)
    assert figures["eye_mv"] == pytest.approx(opening * (1 - PEAK_SHIFT / (UI / 2)))
    assert figures["best_phase_ps"] == pytest.approx(1e12 * PEAK_SHIFT)
    assert figures["best_phase_even_ps"] == figures["best_phase_odd_ps"] == pytest.approx(1e12 * PEAK_SHIFT)
    assert figures["best_eye_mv"] == pytest.approx(opening)


@pytest.mark.parametrize("odd_late, aperture", [(3.125e-12, -4.3e-12), (-3.125e-12, -4.3e-12), (3.125e-12, 5e-12)])
def test_burst_figures_best_phase_of_each_slicer(odd_late, aperture):
    wave, stream, release, stop = burst(odd_late=odd_late)
    figures, _ = lane.burst_figures(wave, stream, VDD, release, ENABLE, stop, aperture=aperture)
    assert figures["best_phase_even_ps"] == pytest.approx(1e12 * PEAK_SHIFT)
    assert figures["best_phase_odd_ps"] == pytest.approx(1e12 * (PEAK_SHIFT - odd_late))
    assert figures["best_phase_worst_ps"] == pytest.approx(1e12 * max(PEAK_SHIFT, PEAK_SHIFT - odd_late))
    errors = [1e12 * (phase + aperture) for phase in (PEAK_SHIFT, PEAK_SHIFT - odd_late)]
    assert figures["sampling_phase_error_ps"] == pytest.approx(max(errors, key=abs))


def test_burst_figures_sampling_phase_needs_the_aperture():
    wave, stream, release, stop = burst()
    figures, _ = lane.burst_figures(wave, stream, VDD, release, ENABLE, stop)
    assert "sampling_phase_error_ps" not in figures
    for aperture in (np.nan, 40e-12):
        with pytest.raises(ValueError):
            lane.burst_figures(wave, stream, VDD, release, ENABLE, stop, aperture=aperture)


def test_burst_figures_rejects():
    wave, stream, release, stop = burst()
    silent = dict(wave, **{f"v(q{bit})": np.zeros(len(wave["time"])) for bit in range(8)})
    garbled = nan_after(wave, "v(xrx.dn)", stop - 1e-9)
    check_rejects(lane.burst_figures, [(KeyError, (without(wave, "v(q3)"), stream, VDD, release, ENABLE, stop)),
                                       (ValueError, (garbled, stream, VDD, release, ENABLE, stop)),
                                       (ValueError, (wave, stream, VDD, release, ENABLE, ENABLE)),
                                       (ValueError, (silent, stream, VDD, release, ENABLE, stop))])


# driver_figures

def driver_wave():
    """Pads off outside 9.5-20.5 ns, and inside it 520 mV common mode with +250 and -150 mV data."""
    grid = grid_between(0.0, 25e-9, 2e-12)
    running = wave_from(grid, 0.0, [(9.5e-9, 1.0), (20.5e-9, 0.0)])
    bits = lane.Stream(0x7F, 390).bits
    data = wave_from(grid, 0.0, [((index + 1) * UI, 0.25 if bit else -0.15) for index, bit in enumerate(bits)])
    diff = running * data + (1 - running) * 0.7
    common = running * 0.52 + (1 - running) * 0.35
    return {"time": grid, "v(padp)": common + diff / 2, "v(padn)": common - diff / 2,
            lane.HEADER_NODE: 0.70 - 0.04 * running, "v(vdd_txd)": np.full(len(grid), 0.70),
            "v(xtx.tailg)": 0.30 * running + 0.1 * (1 - running)}


@pytest.mark.parametrize("rscale", [1.0, 1.15])
def test_driver_figures_known_pads(rscale):
    figures = lane.driver_figures(driver_wave(), (10e-9, 20e-9), rscale)

    # each 50 ohm load carries header minus pad
    assert figures["tail_ma"] == pytest.approx((2 * 0.66 - 1.04) / (50 * rscale) * 1e3)
    assert figures["header_drop_mv"] == pytest.approx(40.0)
    assert figures["pad_cm_mv"] == pytest.approx(520.0)
    assert figures["swing_mv"] == pytest.approx(400.0)
    assert figures["tailg_mv"] == pytest.approx(300.0)


def test_driver_figures_swing_ignores_overshoot():
    # 60 mV spikes for 6 ps after every edge take 5% of the samples but leave the levels
    wave = driver_wave()
    diff = wave["v(padp)"] - wave["v(padn)"]
    common = (wave["v(padp)"] + wave["v(padn)"]) / 2
    edges = np.flatnonzero(np.diff(np.sign(diff)) != 0)
    spiked = diff.copy()
    for edge in edges:
        spiked[edge + 1:edge + 4] += 0.06 * np.sign(diff[edge + 1])
    wave["v(padp)"], wave["v(padn)"] = common + spiked / 2, common - spiked / 2
    assert lane.driver_figures(wave, (10e-9, 20e-9), 1.0)["swing_mv"] == pytest.approx(400.0)


def test_driver_figures_rejects():
    wave = driver_wave()
    check_rejects(lane.driver_figures, [(KeyError, (without(wave, lane.HEADER_NODE), (10e-9, 20e-9), 1.0)),
                                        (ValueError, (nan_after(wave, "v(padn)", 15e-9), (10e-9, 20e-9), 1.0)),
                                        (ValueError, (wave, (15e-9, 15e-9), 1.0))])


# supply_figures

ACTIVE_MA = {"i(vs_txd)": 4.0, "i(vs_txc)": 1.0, "i(vs_rxd)": 2.0, "i(vs_rxk)": 0.5, "i(vs_rxc)": 1.5}


def supply_plan(bits=48):
    # the parked-idle window opens 100 ns after park, so the idle must be longer than that
    return lane.Plan(180e-12, settle=20e-9, idle=120e-9, bits=bits)


def supply_wave(plan, running_ua, parked_ua, tx_dip, rx_dip):
    """Active currents before park and after the wake surge, with idle currents shared by the two data supplies."""
    t = plan.times
    grid = np.unique(np.concatenate((grid_between(0.0, t["wake"] - 1e-9, 0.1e-9),
                                     grid_between(t["wake"] - 1e-9, t["end"] + 0.5e-9))))
    wave = {"time": grid}
    for name, active in ACTIVE_MA.items():
        share = 0.5 if name in ("i(vs_txd)", "i(vs_rxd)") else 0.0
        wave[name] = 1e-3 * wave_from(grid, active, [
            (t["park"] + 1e-9, share * parked_ua * 1e-3), (t["unpark"] - 0.25e-9, share * running_ua * 1e-3),
            (t["wake"] + 0.3e-9, 5.0), (t["wake"] + 1.5e-9, active)])
    wake = t["wake"]
    for die, idle, active, dip in (("v(die_tx)", 0.698, 0.69, tx_dip), ("v(die_rx)", 0.695, 0.68, rx_dip)):
        wave[die] = np.interp(grid, [0.0, wake + 0.5e-9, wake + 1e-9, wake + 2e-9, grid[-1]],
                              [idle, idle, idle - dip, active, active])
    return wave


@pytest.mark.parametrize("running_ua, parked_ua, tx_dip, rx_dip", [(60.0, 40.0, 0.03, 0.02), (40.0, 60.0, 0.02, 0.03)])
def test_supply_figures_worst_of_each_pair(running_ua, parked_ua, tx_dip, rx_dip):
    plan = supply_plan()
    figures = lane.supply_figures(supply_wave(plan, running_ua, parked_ua, tx_dip, rx_dip), plan, VDD, duty=0.002)
    assert figures["droop_tx_mv"] == pytest.approx(1e3 * tx_dip)
    assert figures["droop_rx_mv"] == pytest.approx(1e3 * rx_dip)
    assert figures["droop_mv"] == pytest.approx(30.0)
    watts = 1e-3 * (0.69 * (4.0 + 1.0) + 0.68 * (2.0 + 0.5 + 1.5))
    assert figures["energy_pj"] == pytest.approx(1e12 * watts / lane.RATE)
    assert figures["active_ma"] == pytest.approx(9.0)
    assert figures["idle_ua"] == pytest.approx(running_ua)
    assert figures["idle_parked_ua"] == pytest.approx(parked_ua)
    # refresh: the transmit supplies' 5 mA at the settle's end for 0.2% of the time
    assert figures["refresh_ma"] == pytest.approx(5.0)
    assert figures["idle_refresh_ua"] == pytest.approx(10.0)
    assert figures["idle_pct"] == pytest.approx(100 * 70e-6 / 9.0e-3)


def test_register_defaults_and_refresh_duty(tmp_path):
    rtl = tmp_path / "group.sv"
    rtl.write_text("      hold_limit     <= 20'd1_000_000;  // note\n      refresh_limit  <= 20'd2000;\n"
                   "          8'h07: hold_limit    <= reg_write_data[19:0];\n")
    defaults = lane.register_defaults(rtl)
    assert defaults == {"hold_limit": 1000000, "refresh_limit": 2000}
    assert lane.refresh_duty(defaults) == pytest.approx(2000 / 1002000)
    assert lane.refresh_duty({"hold_limit": 2000, "refresh_limit": 1000000}) == pytest.approx(1000000 / 1002000)
    rtl.write_text("      refresh_limit  <= 20'd2000;\n")
    with pytest.raises(ValueError):
        lane.register_defaults(rtl)
    rtl.write_text("hold_limit <= 20'd5;\nhold_limit <= 20'd6;\nrefresh_limit <= 20'd2;\n")
    with pytest.raises(ValueError):
        lane.register_defaults(rtl)
    with pytest.raises(FileNotFoundError):
        lane.register_defaults(tmp_path / "missing.sv")
    with pytest.raises(ValueError):
        lane.refresh_duty({"hold_limit": 0, "refresh_limit": 2000})
    # the logic's own defaults parse
    assert set(lane.register_defaults()) == {"hold_limit", "refresh_limit"}


def test_supply_figures_rejects():
    plan = supply_plan()
    wave = supply_wave(plan, 60.0, 40.0, 0.03, 0.02)

    # with 16 bits the active window, which opens 64 UI after the release, is empty
    short = supply_plan(bits=16)
    garbled = nan_after(wave, "v(die_rx)", plan.times["wake"] + 1e-9)
    check_rejects(lane.supply_figures, [(KeyError, (without(wave, "i(vs_rxc)"), plan, VDD)),
                                        (KeyError, (without(wave, "i(vs_rxk)"), plan, VDD)),
                                        (ValueError, (garbled, plan, VDD)),
                                        (ValueError, (supply_wave(short, 60.0, 40.0, 0.03, 0.02), short, VDD))])


# combine

RUN_A = {"errors": 1, "bits": 60, "first_bit_ui": 18.2, "idle_pct": 0.7, "droop_mv": 30.0, "droop_tx_mv": 30.0,
         "droop_rx_mv": 12.0, "energy_pj": 0.36, "eye_mv": 42.0, "sampling_shift_ui": -0.06,
         "pad_clock_shift_ui": 0.02, "sampling_phase_error_ps": -2.5}
RUN_B = {"errors": 2, "bits": 64, "first_bit_ui": 21.5, "idle_pct": 0.5, "droop_mv": 25.0, "droop_tx_mv": 10.0,
         "droop_rx_mv": 25.0, "energy_pj": 0.41, "eye_mv": 38.0, "sampling_shift_ui": 0.04,
         "pad_clock_shift_ui": -0.03, "sampling_phase_error_ps": 1.5}
SEEN_A = {0: {1, 2, 3}, 1: {10, 11}}
SEEN_B = {0: {3, 4}, 1: {12}}


@pytest.mark.parametrize("first, second", [((RUN_A, SEEN_A), (RUN_B, SEEN_B)), ((RUN_B, SEEN_B), (RUN_A, SEEN_A))])
@pytest.mark.parametrize("reverse", [False, True])
def test_combine_sums_and_worst(first, second, reverse):
    results = [(0, first[0], first[1]), (1, second[0], second[1])]
    figures, runs = lane.combine(results[::-1] if reverse else results)
    assert runs == [first[0], second[0]]
    assert figures == {"errors": 3, "bits": 124, "first_bit_ui": 21.5, "idle_pct": 0.7, "droop_mv": 30.0,
                       "droop_tx_mv": 30.0, "droop_rx_mv": 25.0, "energy_pj": 0.41, "eye_mv": 38.0,
                       "sampling_shift_ui": -0.06, "pad_clock_shift_ui": -0.03, "sampling_phase_error_ps": -2.5,
                       "patterns_even": 4, "patterns_odd": 3}


def test_combine_rejects():
    check_rejects(lane.combine, [(ValueError, ([],)),
                                 (KeyError, ([(0, RUN_A, SEEN_A), (1, without(RUN_B, "eye_mv"), SEEN_B)],))])


@pytest.mark.parametrize("order", [1, -1])
def test_combine_rejects_nan_figure(order):
    runs = [dict(RUN_A, droop_mv=np.nan), RUN_B][::order]
    with pytest.raises(ValueError):
        lane.combine([(index, run, SEEN_A) for index, run in enumerate(runs)])


# folded_delay and timing_figures

CROSSINGS = np.arange(8, 20) * lane.T8


def test_folded_delay_from_latest_crossing():
    edges = np.concatenate(([CROSSINGS[0] - 20e-12], CROSSINGS[:5] + 80e-12, [CROSSINGS[5] + 140e-12]))
    assert plant_figures.folded_delay(CROSSINGS, edges) == pytest.approx(80e-12 - UI)

    # drifting input period, one late edge
    drifting = CROSSINGS + np.arange(len(CROSSINGS)) * 2e-12
    edges = np.concatenate((drifting[1:6] + 20e-12, [drifting[6] + 50e-12]))
    assert plant_figures.folded_delay(drifting, edges) == pytest.approx(20e-12)

    # no edge after a crossing
    check_rejects(plant_figures.folded_delay, [(ValueError, (CROSSINGS, CROSSINGS[:3] - 1e-9)),
                                      (ValueError, (CROSSINGS, np.array([])))])


def clock_path(start, slope, spacing=63e-12, dcc_step=2.3e-12, dcl_step=-1.1e-12):
    """ck_e edges trailing the crossings by start + slope * code, ck_o edges a spacing later, seen from 1.5 ns."""
    def run(code, dcc, duty):
        even = CROSSINGS + start + slope * code
        odd = even + spacing + (dcc - plant_figures.DCC_MIDDLE) * dcc_step + (duty - plant_figures.DCL_MIDDLE) * dcl_step
        inside = (even >= 1.5e-9) & (even <= 2.4e-9)
        return CROSSINGS, even[inside], odd[(odd >= 1.5e-9) & (odd <= 2.4e-9)]
    keys = [(code, plant_figures.DCC_MIDDLE, plant_figures.DCL_MIDDLE) for code in plant_figures.SKEW_CODES]
    keys += [(0, plant_figures.DCC_TRIAL, plant_figures.DCL_MIDDLE), (0, plant_figures.DCC_MIDDLE, plant_figures.DCL_TRIAL)]
    return {key: run(*key) for key in keys}


@pytest.mark.parametrize("start, slope, centre, aperture", [(31e-12, 2.5e-12, UI / 2, -4.3e-12),
                                                             (150e-12, 1.9e-12, 27e-12, -5.7e-12),
                                                             (150e-12, 1.9e-12, 36e-12, 5e-12)])
def test_timing_figures_known_line(start, slope, centre, aperture):
    figures = plant_figures.timing_figures(clock_path(start, slope), centre, aperture)
    # the instant lies an aperture ahead of the edge, so a slicer that samples late needs an earlier edge
    first = 1e12 * (np.mod(start, UI) - centre - aperture)
    wanted = [first + 1e12 * slope * code for code in plant_figures.SKEW_CODES]
    assert figures["skew_codes"] == list(plant_figures.SKEW_CODES)
    assert figures["skew_ps"] == pytest.approx(wanted, abs=1e-6)
    assert figures["spacing_ps"] == pytest.approx(63.0, abs=1e-6)
    assert figures["dcc_step_ps"] == pytest.approx(2.3, abs=1e-6)
    assert figures["dcl_step_ps"] == pytest.approx(-1.1, abs=1e-6)


@pytest.mark.parametrize("slope", [0.0, -0.8e-12, 4.5e-12])
def test_timing_figures_reject_flat_falling_or_too_steep(slope):
    with pytest.raises(ValueError):
        plant_figures.timing_figures(clock_path(40e-12, slope), UI / 2, -4.3e-12)


def test_timing_figures_reject_missing_run():
    runs = clock_path(40e-12, 2e-12)
    del runs[(0, plant_figures.DCC_MIDDLE, plant_figures.DCL_TRIAL)]
    with pytest.raises(ValueError):
        plant_figures.timing_figures(runs, UI / 2, -4.3e-12)


@pytest.mark.parametrize("aperture", [None, np.nan, 40e-12])
def test_timing_figures_reject_a_bad_aperture(aperture):
    with pytest.raises(ValueError):
        plant_figures.timing_figures(clock_path(40e-12, 2e-12), UI / 2, aperture)


def test_spacing_to_the_next_odd_edge():
    even = np.array([0.0, 125e-12, 250e-12])
    assert plant_figures.spacing(even, even + 70e-12) == pytest.approx(70e-12)
    assert plant_figures.spacing(even, even - 70e-12) == pytest.approx(55e-12)
    with pytest.raises(ValueError):
        plant_figures.spacing(even, np.array([-1e-12]))


# the logic's plant and codes

def timing_example():
    return {"skew_codes": [0, 16, 32, 48, 63], "skew_ps": [-20.0, 10.0, 40.0, 70.0, 98.0], "spacing_ps": 62.0,
            "dcc_step_ps": 2.3, "dcl_step_ps": 1.1}


def test_plant_slicer_offset_against_threshold():
    # 127 mV of range, so code +0 trims 1 mV; a threshold 4 mV below zero decides one at zero input
    figures = slice_offsets.plant_slicer(-120.0, 134.0, -4.0)
    assert figures["trim_range_mv"] == pytest.approx(127.0)
    assert figures["offset_mv"] == pytest.approx(5.0)
    assert slice_offsets.plant_slicer(-120.0, 134.0, 4.0)["offset_mv"] == pytest.approx(-3.0)
    for bad in ((134.0, -120.0, 0.0), (-120.0, 134.0, float("nan"))):
        with pytest.raises(ValueError):
            slice_offsets.plant_slicer(*bad)


def test_lane_plant_sixteen_lanes_alike():
    plant = plant_figures.lane_plant("ss", {"offset_mv": -3.5, "trim_range_mv": 118.0, "threshold_mv": 4.4}, timing_example(), 15.5)
    assert plant["corner"] == "ss" and len(plant["lanes"]) == 16
    assert plant["trim_range_mv"] == 118.0 and plant["eye_half_width_ps"] == 15.5
    assert plant["slicer_noise_mv"] == pytest.approx(1.5) and plant["jitter_ps"] == pytest.approx(1.0)
    assert all(entry["offset_even_mv"] == -3.5 and entry["offset_odd_mv"] == -3.5 for entry in plant["lanes"])
    assert plant["lanes"][7]["skew_ps"] == [-20.0, 10.0, 40.0, 70.0, 98.0]
    assert plant["lanes"][0] is not plant["lanes"][1]


def logic_result(**changes):
    lanes = [{"state": 3, "cause": 0, "ready": True, "trim_even": 65, "trim_odd": 2, "skew": 21, "duty": 15}
             for _ in range(16)]
    for lane_index, values in changes.items():
        lanes[int(lane_index[1:])].update(values)
    return {"dcc": 9, "lanes": lanes}


def test_lane_codes_from_the_logic():
    codes, spread = plant_figures.lane_codes(logic_result())
    assert codes == {"trim_even": 65, "trim_odd": 2, "dcc": 9, "skew": 21, "duty": 15}
    assert spread == {"trim_even": 0, "trim_odd": 0, "skew": 0, "duty": 0}

    # -0 and +0 are one step apart, and lanes differ by their noise draws alone
    codes, spread = plant_figures.lane_codes(logic_result(l3={"trim_even": 64, "skew": 19}, l9={"trim_odd": 66, "duty": 17}))
    assert codes["skew"] == 21
    assert spread == {"trim_even": 1, "trim_odd": 5, "skew": 2, "duty": 2}

    with pytest.raises(ValueError):
        plant_figures.lane_codes(logic_result(l5={"state": 4, "ready": False}))
    with pytest.raises(ValueError):
        plant_figures.lane_codes({"dcc": 9, "lanes": []})


def test_trim_steps_of_sign_and_magnitude_words():
    assert [plant_figures.trim_steps(word) for word in (0, 1, 63, 64, 65, 127)] == [0, 1, 63, -1, -2, -64]


def test_given_codes():
    assert lane.given_codes("65,2,9,21,15") == {"trim_even": 65, "trim_odd": 2, "dcc": 9, "skew": 21, "duty": 15}
    with pytest.raises(ValueError):
        lane.given_codes("65,2,9,21")
    with pytest.raises(ValueError):
        lane.given_codes("65,2,x,21,15")


# clamp_step

WINDOWS = [(1e-9, 2e-9), (5e-9, 6e-9)]


@pytest.mark.parametrize("now, proposed, step", [
    (1.5e-9, 1e-10, 2e-12), (1.5e-9, 1e-12, 1e-12), (1e-9, 1e-9, 2e-12), (5.9e-9, 1e-9, 2e-12),
    (0.0, 5e-10, 5e-10), (3e-9, 1e-10, 1e-10), (2e-9, 1e-10, 1e-10), (7e-9, 5e-9, 5e-9),
    (0.5e-9, 1e-9, 0.5e-9), (3e-9, 3e-9, 2e-9), (2e-9, 10e-9, 3e-9),
])
def test_clamp_step(now, proposed, step):
    assert spice.clamp_step(now, proposed, WINDOWS, 2e-12) == pytest.approx(step, rel=1e-9)


# device_count

DECK = """* count
.subckt inv a y vdd vss
nn y a vss vss nmos_lvt nfin=2 l=20n $ pull-down
np y a vdd vdd pmos_lvt nfin=2 l=20n $ pull-up
.ends inv
.SUBCKT buf a y vdd vss w=1
xfirst a m vdd vss inv $ first stage
xsecond m y vdd vss
+ inv
cw m vss 1f
.ends buf
.subckt cell a b y vdd vss
xbuf a m vdd vss buf w=2
* nx m b y vss nmos_lvt nfin=1 l=20n
ntap m b y vss nmos_lvt nfin=1
+ l=20n $ tap
.ends cell
xone in1 in2 out vdd 0 cell
XTWO in1 in2 out2 vdd 0 CELL
nkeep out 0 0 0 nmos_lvt nfin=1 l=20n
vdd vdd 0 0.7
.end
"""


def test_device_count_flattens_nested_subcircuits():
    assert spice.device_count(DECK) == 11


# run_plans

def test_plan_grid_check():
    # 200 * T2 differs from 100e-9 in the last bit, and such a settle must still pass
    assert lane.Plan(180e-12, settle=100e-9).times["release1"] == pytest.approx(100e-9)
    with pytest.raises(ValueError):
        lane.Plan(180e-12, settle=20.1e-9)
    with pytest.raises(ValueError):
        lane.Plan(180e-12, settle=20e-9, first_bits=44)


@pytest.mark.parametrize("count, bits, idle", [(4, 256, 1e-6), (3, 200, 1.03e-6)])
def test_run_plans_continue_the_prbs(count, bits, idle):
    plans = lane.run_plans(count, 180e-12, bits, idle, 2e-6)
    share = int(np.ceil(bits / count))
    assert [plan.first_bits for plan in plans] == [lane.FIRST_BITS] + [0] * (count - 1)
    assert [len(plan.windows) for plan in plans] == [2] + [1] * (count - 1)
    shares = [plan.bits for plan in plans]
    assert sum(shares) >= bits and shares[0] == lane.MIN_FIRST_SHARE < share
    assert all(later == shares[1] for later in shares[1:])
    starts = np.cumsum([0] + shares[:-1])
    for index, plan in enumerate(plans):
        first_judged = int(round(plan.times["wake"] / UI)) + lane.JUDGE_FROM - lane.LATENCY_UI
        pattern = lane.Stream(0x7F, first_judged + 1, plan.shift).pattern[first_judged]
        distance = (pattern - starts[index]) % 127
        assert min(distance, 127 - distance) <= 2

        # control changes on the 2 GHz grid
        for name in ("release1", "gate", "off", "park", "wake", "release2"):
            cycles = plan.times[name] / lane.T2
            assert cycles == pytest.approx(round(cycles), abs=1e-6), name


def test_run_plans_balance_two_runs():
    # the first burst and its park are half shared, so both runs simulate about as many UI
    first, second = lane.run_plans(2, 180e-12, 256, 1e-6, 2e-6, first_bits=96)
    assert (first.bits, second.bits) == (68, 188)
    running = [sum(stop - start for start, stop in plan.windows) / UI for plan in (first, second)]
    assert running[0] == pytest.approx(running[1], abs=2)


def test_run_plans_balance_a_short_first_burst():
    plans = lane.run_plans(3, 180e-12, 300, 1e-6, 2e-6, first_bits=16)
    running = [sum(stop - start for start, stop in plan.windows) / UI for plan in plans]
    assert [plan.bits for plan in plans] == [74, 113, 113]
    assert max(running) - min(running) <= 2


def test_run_plans_single_run_judges_every_bit():
    (plan,) = lane.run_plans(1, 180e-12, 256, 1e-6, 2e-6)
    assert plan.bits == 256 and plan.first_bits == lane.FIRST_BITS


def test_run_plans_single_run_without_first_burst():
    (plan,) = lane.run_plans(1, 50e-12, 254, 1e-6, 200e-9, first_bits=0)
    assert plan.bits == 254 and plan.first_bits == 0 and len(plan.windows) == 1
    running = sum(stop - start for start, stop in plan.windows) / UI
    assert running == pytest.approx(lane.Plan.lead / UI + lane.JUDGE_FROM + 254 + lane.TAIL)
    assert "first_burst" not in plan.segments()


def test_run_plans_coarse_step_reaches_every_run():
    plans = lane.run_plans(2, 180e-12, 254, 1e-6, 200e-9, coarse=4e-9)
    assert [plan.coarse for plan in plans] == [4e-9, 4e-9]


# driver_match

@pytest.mark.parametrize("lane_figures, answer", [({"tail_ma": 6.3, "swing_mv": 297.0}, 5.0),
                                                  ({"tail_ma": 5.7, "swing_mv": 321.0}, 7.0),
                                                  ({"tail_ma": 6.0, "swing_mv": 300.0}, 0.0)])
def test_driver_match_signed_worst(lane_figures, answer):
    assert lane.driver_match(lane_figures, {"tail_ma": 6.0, "swing_mv": 300.0}) == pytest.approx(answer, abs=1e-9)


def test_driver_match_either_key_worst():
    reference = {"tail_ma": 6.0, "swing_mv": 300.0}
    assert lane.driver_match({"tail_ma": 6.6, "swing_mv": 306.0}, reference) == pytest.approx(10.0)
    assert lane.driver_match({"tail_ma": 6.12, "swing_mv": 270.0}, reference) == pytest.approx(-10.0)


def test_driver_match_rejects():
    check_rejects(lane.driver_match, [(KeyError, ({"tail_ma": 6.0}, {"tail_ma": 6.0, "swing_mv": 300.0})),
                                      (ValueError, ({"tail_ma": 6.0, "swing_mv": 300.0}, {"tail_ma": 0.0, "swing_mv": 300.0})),
                                      (ValueError, ({"tail_ma": 6.0, "swing_mv": 300.0}, {"tail_ma": 6.0, "swing_mv": np.nan}))])


def test_burst_figures_record_for_the_model():
    # the record names each settled decision's bit in the stream and its slicer-input sample
    wave, stream, release, stop = burst()
    record = {}
    lane.burst_figures(wave, stream, VDD, release, ENABLE, stop, record=record)
    first_slot_bit = int(round(release / UI)) - 64
    settled = np.arange(DECISIONS)[ENABLE + OFFSET + np.arange(DECISIONS) * UI >= ENABLE + 64 * UI]
    assert list(record["decided"]) == list(first_slot_bit + LAG + settled)
    sent = stream.bits[record["decided"]]
    # sampled 12.5 ps before each triangle's peak, so at 0.6 of it
    typical = (np.abs(record["samples"] - 0.036) < 1e-6) | (np.abs(record["samples"] + 0.024) < 1e-6)
    assert np.all(np.where(sent == 1, record["samples"] > 0, record["samples"] < 0))
    assert np.count_nonzero(~typical) == 2
    # decision j falls to the even slicer when j is even
    assert list(record["slicers"]) == list(settled % 2)


# forwarded_clock

def square_pulse(delay, width=UI, rise=20e-12, span=40 * UI, step=0.25e-12):
    """A one bit's pulse through a line of the given delay: a trapezoid of 200 mV."""
    time = np.arange(0, span, step)
    volts = 0.2 * np.clip(np.minimum((time - delay) / rise, (delay + width + rise - time) / rise), 0, 1)
    return Pulse(time, volts, UI)


@pytest.mark.parametrize("delay, scale", [(180e-12, 1.0), (50e-12, 1.0), (120e-12, 0.5)])
def test_forwarded_clock_of_a_clean_line(delay, scale):
    # a symmetric pulse centres the eye half a UI after the clock's crossing, whatever the delay
    pulse = square_pulse(delay).scaled(scale)
    amplitude, centre = plant_figures.forwarded_clock({"victim": pulse, "preamp": preamp_model.linear()})
    assert amplitude == pytest.approx(0.1 * scale, rel=1e-3)
    assert centre == pytest.approx(UI / 2, abs=0.3e-12)


def test_forwarded_clock_rejects_a_silent_line():
    silent = Pulse(np.arange(0, 40 * UI, 0.25e-12), np.zeros(int(round(40 * UI / 0.25e-12))), UI)
    with pytest.raises(ValueError):
        plant_figures.forwarded_clock({"victim": silent, "preamp": preamp_model.linear()})


@pytest.mark.parametrize("odd_late", [3.125e-12, -3.125e-12])
def test_burst_record_holds_each_slicers_tallest_eye(odd_late):
    # the model agreement takes each slicer at the top of its own eye, the codes figure at the instants
    wave, stream, release, stop = burst(odd_late=odd_late)
    record = {"bits": stream.bits}
    figures, _ = lane.burst_figures(wave, stream, VDD, release, ENABLE, stop, record=record)
    bits = stream.bits[record["decided"]]
    opening = 1e3 * (0.045 + 0.025)
    assert 1e3 * measure.eye_height(record["best_samples"], bits) == pytest.approx(opening, rel=0.02)
    assert 1e3 * measure.eye_height(record["samples"], bits) < opening - 5
    assert record["samples"].shape == record["best_samples"].shape == record["slicers"].shape


@pytest.mark.parametrize("skew_code, even_ps, odd_ps", [(32, 10.0, 10.0), (16, -10.0, -5.0)])
def test_codes_phases_are_the_model_centre_plus_the_plants_error(skew_code, even_ps, odd_ps):
    # skew table -30, 10, 40 ps at codes 0, 32, 63 and a 62.5 ps spacing. At code 16 the dcc of 10
    # moves the odd slicer 5 ps later, to 57.5 ps, which lies 5 ps ahead of the next bit's centre
    times = np.arange(0.0, 1.2e-9, 0.5e-12)
    volts = 0.4 * np.clip(1 - np.abs(times - 100e-12) / 40e-12, 0, None)
    pulses = {"victim": Pulse(times, volts, UI), "preamp": None}
    lanes = [{"offset_even_mv": 0.0, "offset_odd_mv": 0.0, "skew_codes": [0, 32, 63],
              "skew_ps": [-30.0, 10.0, 40.0], "spacing_ps": 62.5} for _ in range(16)]
    plant = {"corner": "tt", "ui_ps": 62.5, "trim_range_mv": 107.0, "slicer_noise_mv": 1.5, "jitter_ps": 1.0,
             "eye_half_width_ps": 16.0, "dcc_step_ps": 2.5, "dcl_step_ps": 1.0, "lanes": lanes}
    dcc = 8 if skew_code == 32 else 10
    codes = {"skew": skew_code, "duty": 16, "dcc": dcc}
    centre = lane.eye.statistical_eye(pulses["victim"], [], preamp=None, span=UI).phase
    even, odd = lane.codes_phases(pulses, plant, codes)
    assert 1e12 * (even - centre) == pytest.approx(even_ps, abs=1e-6)
    assert 1e12 * (odd - centre) == pytest.approx(odd_ps, abs=1e-6)


def test_refresh_plan():
    plan = lane.Plan(180e-12, settle=100e-9, idle=3e-6, refresh=2e-6)
    t = plan.times
    assert t["wake"] - t["refresh_off"] == pytest.approx(lane.REFRESH_HOLD)
    assert t["refresh_off"] - t["refresh_on"] == pytest.approx(2e-6)
    enables = lane.controls(plan)
    assert enables["tx_en"] == [(0.0, 1), (t["off"], 0), (t["refresh_on"], 1), (t["refresh_off"], 0), (t["wake"], 1)]
    assert not any(name.endswith("_b") for name in enables)
    assert list(plan.segments()) == ["settle", "parked_idle", "refresh", "hold", "running_idle", "wake"]
    # no refresh: no refresh segment, one enable
    plain = lane.Plan(180e-12, settle=100e-9, idle=3e-6)
    assert "refresh_on" not in plain.times and len(lane.controls(plain)["tx_en"]) == 3


def test_clock_enables_are_sources_of_their_own():
    plan = lane.Plan(180e-12, settle=100e-9, idle=3e-6, refresh=2e-6)
    enables = lane.controls(plan)
    for clock, data in (("clock_tx_en", "tx_en"), ("clock_rx_en", "rx_en")):
        assert enables[clock] == enables[data] and enables[clock] is not enables[data]
    short = supply_plan()
    stream = lane.Stream(0x7F, int(short.times["end"] / UI) + 64)
    deck = lane.lane_deck(short, "long", lane.code_levels(64, 64, 7, 13, 16), VDD, stream, lane.SAVED)
    for name in ("clock_tx_en", "clock_rx_en"):
        assert re.search(rf"(?m)^v{name}_s {name}_s 0 pwl", deck) and re.search(rf"(?m)^r{name} {name}_s {name} ", deck)
    # the data lane's enables never reach the clock levels
    clock_tx = re.search(r"(?m)^xclock_tx (.*) clock_tx$", deck).group(1).split()
    clock_rx = re.search(r"(?m)^xclock_rx (.*) clock_rx$", deck).group(1).split()
    assert {"tx_en", "rx_en"}.isdisjoint(clock_tx + clock_rx)
    assert "clock_tx_en" in clock_tx and "clock_rx_en" in clock_rx
    with pytest.raises(ValueError):
        lane.Plan(180e-12, settle=100e-9, idle=2.5e-6, refresh=2e-6)


# operating point guess

GUESS_DECK = """* lane
.options method=trap rshunt=1e9 pivtol=1e-20
.control
save v(a)
tran 1p 2n 0 1n
write lane.raw
.endc
.end
"""


def test_guess_deck_runs_the_operating_point_at_the_larger_shunt():
    text = lane.guess_deck(GUESS_DECK)
    assert "rshunt=1e8" in text and "rshunt=1e9" not in text
    assert ".control\nop\nwrite guess.raw all\n.endc" in text
    assert "tran" not in text and text.endswith(".end\n")


def test_guess_deck_solves_with_sparse_where_the_run_takes_klu():
    deck = GUESS_DECK.replace("method=trap rshunt", "method=trap klu rshunt")
    text = lane.guess_deck(deck)
    assert ".options method=trap sparse rshunt=1e8 pivtol=1e-20" in text and "klu" not in text
    assert "sparse" not in lane.guess_deck(GUESS_DECK)


def test_the_bench_runs_klu_and_its_reference_sparse():
    assert lane.STEP.options().endswith(" klu")
    assert lane.REFERENCE_STEP.options().endswith(" sparse")


def test_guess_deck_at_the_low_shunt_writes_its_own_file():
    text = lane.guess_deck(GUESS_DECK, lane.LOW_SHUNT, "guess_low.raw")
    assert "rshunt=1e7" in text and "rshunt=1e9" not in text and "rshunt=1e8" not in text
    assert ".control\nop\nwrite guess_low.raw all\n.endc" in text


def test_with_nodesets_goes_before_the_control_block():
    text = lane.with_nodesets(GUESS_DECK, [".nodeset v(a)=0.1"])
    assert text.index(".nodeset v(a)=0.1") < text.index(".control")
    with pytest.raises(ValueError):
        lane.with_nodesets(GUESS_DECK.replace(".control", "*"), [".nodeset v(a)=0.1"])


@pytest.mark.parametrize("deck", [GUESS_DECK.replace("rshunt=1e9", "rshunt=1e8"),
                                  GUESS_DECK.replace(".control", "*"), GUESS_DECK + GUESS_DECK])
def test_guess_deck_rejects_a_deck_it_cannot_place(deck):
    with pytest.raises(ValueError):
        lane.guess_deck(deck)


def test_nodesets_keep_circuit_nodes_only():
    solution = {"time": np.array([0.0]), "xrx.s1": np.array([0.7]), "v(die_rx)": np.array([0.6995]),
                "n.xrx.xg1.nd#t": np.array([0.0]), "vs_rxd#branch": np.array([1e-3]), "i(vs_txd)": np.array([2e-3]),
                "tailg": np.array([0.41364])}
    lines = lane.nodesets(solution, per_line=2)
    assert lines == [".nodeset v(xrx.s1)=0.7 v(die_rx)=0.6995", ".nodeset v(tailg)=0.41364"]


@pytest.mark.parametrize("solution", [{"time": np.array([0.0])}, {"a": np.array([np.nan])}, {"vs#branch": np.array([1.0])}])
def test_nodesets_fail_without_a_usable_node(solution):
    with pytest.raises(ValueError):
        lane.nodesets(solution)


# the first PRBS data bit after enable, framing and flush bits aside

def with_data(stream, first_decision):
    """The burst's stream with only the bits from decision first_decision on marked as PRBS data."""
    stream.data = np.zeros(len(stream.bits), bool)
    stream.data[124 + first_decision:] = True
    return stream


@pytest.mark.parametrize("first_decision, expected", [(30, 30), (10, 18), (18, 18)])
def test_burst_figures_first_data_bit(first_decision, expected):
    # data from decision 30 comes after the first good bit (decision 18), data from decision 10
    # before it, and the later of the two is the figure
    wave, stream, release, stop = burst()
    figures, _ = lane.burst_figures(wave, with_data(stream, first_decision), VDD, release, ENABLE, stop)
    assert figures["first_bit_ui"] == pytest.approx(18 + OFFSET / UI)
    assert figures["first_data_bit_ui"] == pytest.approx(expected + OFFSET / UI)


def test_burst_figures_without_data_bits_fails():
    wave, stream, release, stop = burst()
    stream.data = np.zeros(len(stream.bits), bool)
    with pytest.raises(ValueError, match="no data bit"):
        lane.burst_figures(wave, stream, VDD, release, ENABLE, stop)


def test_burst_figures_of_a_plain_stream_give_no_data_bit():
    wave, stream, release, stop = burst()
    figures, _ = lane.burst_figures(wave, stream, VDD, release, ENABLE, stop)
    assert "first_data_bit_ui" not in figures
