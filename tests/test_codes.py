"""Known-answer and bad-input tests of the plant from figures and of the codes report of benches/codes.py."""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
import codes  # noqa: E402
import plant  # noqa: E402
from logic import BenchError  # noqa: E402


def figures(**lane):
    """Sixteen equal lanes, with the first lane's entries replaced by lane."""
    base = {"offset_even_mv": 0.0, "offset_odd_mv": 0.0, "skew_codes": [0, 32, 63],
            "skew_ps": [-40.0, 0.0, 50.0], "spacing_ps": 62.5}
    lanes = [dict(base) for _ in range(16)]
    lanes[0].update(lane)
    return {"corner": "tt", "ui_ps": 62.5, "trim_range_mv": 107.0, "slicer_noise_mv": 1.5, "jitter_ps": 1.0,
            "eye_half_width_ps": 16.0, "dcc_step_ps": 2.3, "dcl_step_ps": 1.15, "lanes": lanes}


# plant from figures

def test_offset_against_trim():
    lanes = plant.LanePlant.from_figures(figures(offset_even_mv=10.0, offset_odd_mv=-10.0))
    above = plant.trim_code(20.0, 107.0)
    assert above == 11 and plant.trim_mv(above, 107.0) == pytest.approx(19.38, abs=0.01)
    even, odd = lanes.p_one(0, 0, 0)
    assert even > 0.5 and odd < 0.5
    even, _ = lanes.p_one(0, above, 0)
    assert even < 0.5

    # code 0x40 is -0.5 step, and an offset of -0.5 step sits on the threshold
    lanes = plant.LanePlant.from_figures(figures(offset_even_mv=-0.5 * 107.0 / 63.5))
    assert lanes.p_one(0, 0x40, 0)[0] == pytest.approx(0.5)
    assert lanes.p_one(0, 0, 0)[0] < 0.5


def test_skew_interpolates_and_wraps():
    lanes = plant.LanePlant.from_figures(figures())
    assert lanes.phase_errors(0, 32, 16, 8)[0] == pytest.approx(0.0, abs=1e-12)
    assert lanes.phase_errors(0, 0, 16, 8)[0] == pytest.approx(22.5)      # -40 wraps to +22.5
    assert lanes.phase_errors(0, 16, 16, 8)[0] == pytest.approx(-20.0)
    assert lanes.phase_errors(0, 63, 16, 8)[0] == pytest.approx(-12.5)    # 50 wraps to -12.5
    assert lanes.p_error(0, 32, 16, 8)[0] < 1e-12
    assert lanes.p_error(0, 16, 16, 8)[0] == pytest.approx(0.5)


def test_skew_beyond_a_ui_grows_with_code():
    lanes = plant.LanePlant.from_figures(figures(skew_ps=[10.0, 72.5, 135.0]))
    assert lanes.phase_errors(0, 32, 16, 8)[0] == pytest.approx(10.0)
    assert lanes.phase_errors(0, 63, 16, 8)[0] == pytest.approx(10.0)


def test_spacing_moves_the_odd_phase_with_dcc_and_dcl():
    lanes = plant.LanePlant.from_figures(figures(spacing_ps=65.0))
    assert lanes.phase_errors(0, 32, 16, 8) == pytest.approx((0.0, 2.5))
    assert lanes.phase_errors(0, 32, 16, 10)[1] == pytest.approx(2.5 + 2 * 2.3)
    assert lanes.phase_errors(0, 32, 13, 8)[1] == pytest.approx(2.5 - 3 * 1.15)
    assert lanes.phase_errors(0, 32, 18, 6)[1] == pytest.approx(2.5 - 2 * 2.3 + 2 * 1.15)
    assert lanes.phase_errors(0, 32, 16, 10)[0] == pytest.approx(0.0, abs=1e-12)
    assert lanes.phase_errors(1, 32, 16, 8) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_figures_plant_has_no_faults_and_default_park_figures():
    lanes = plant.LanePlant.from_figures(figures())
    assert list(lanes.lookahead) == [0] * 16 and list(lanes.held_bits) == [6] * 16
    assert list(lanes.byte_phase) == [0] * 16 and not lanes.park_loss.any()
    assert not lanes.random_decisions.any() and not lanes.no_eye.any()
    given = figures()
    given.update(lookahead=list(range(9)) + [8] * 7, held_bits=[4, 6] * 8, byte_phase=[0, 2, 4, 6] * 4,
                 park_loss=[True, False] * 8)
    lanes = plant.LanePlant.from_figures(given)
    assert list(lanes.lookahead) == list(range(9)) + [8] * 7 and list(lanes.held_bits) == [4, 6] * 8
    assert list(lanes.byte_phase) == [0, 2, 4, 6] * 4 and list(lanes.park_loss) == [True, False] * 8


def test_park_vectors_pack_each_lane():
    lanes = plant.LanePlant.from_figures(figures())
    lanes.set_park([8] + [0] * 15, [4] + [6] * 15, [0] * 15 + [6], [False] * 15 + [True])
    vectors = lanes.park_vectors()
    assert vectors["lookahead"] == 8
    assert vectors["held_bits"] == 4 | sum(6 << (4 * lane) for lane in range(1, 16))
    assert vectors["byte_phase"] == 6 << 45 and vectors["park_loss"] == 1 << 15


def test_seeded_plant_draws_park_figures_in_range():
    lanes = plant.LanePlant("tt", seed=101)
    assert all(0 <= m <= plant.LOOKAHEAD_MAX for m in lanes.lookahead)
    assert set(lanes.byte_phase) <= set(plant.BYTE_PHASES) and set(lanes.held_bits) == {6}


def test_seeded_plant_is_unchanged():
    lanes = plant.LanePlant("tt", seed=101)
    assert lanes.skew_tables is None
    step = lanes.p["skew_step_ps"]
    even, odd = lanes.phase_errors(2, 5, 16, 7)
    assert even == pytest.approx(plant.wrap(lanes.skew_ps[2] + 5 * step, 62.5))
    assert odd == pytest.approx(plant.wrap(lanes.skew_ps[2] + 5 * step + 62.5 + lanes.group_duty_ps
                                           - 0.5 * 2.3 + lanes.lane_duty_ps[2], 62.5))


# bits drawn for the harness

def test_drawn_bits_are_packed_sixteen_a_lane():
    p = np.zeros((16, 16))
    p[0, 0] = p[1, 15] = p[15, 3] = 1.0
    value = plant.draw_bits(np.random.default_rng(1), p, True)
    assert value == 1 | 1 << 31 | 1 << (16 * 15 + 3)
    assert plant.draw_bits(np.random.default_rng(1), np.ones((16, 16)), True) == (1 << 256) - 1


def test_drawn_bits_follow_their_probability():
    rng = np.random.default_rng(7)
    for p, expected in ((0.25, 0.25), (0.8, 0.8)):
        ones = sum(bin(plant.draw_bits(rng, np.full((16, 16), p), True)).count("1") for _ in range(200))
        assert ones / (200 * 256) == pytest.approx(expected, abs=0.01)


def test_no_bits_without_the_clock_receiver():
    rng = np.random.default_rng(3)
    assert plant.draw_bits(rng, np.full((16, 16), 0.5), False) is None
    assert plant.draw_bits(rng, np.full((16, 16), 0.5), True) == \
        plant.draw_bits(np.random.default_rng(3), np.full((16, 16), 0.5), True)


@pytest.mark.parametrize("p", [np.zeros((16, 8)), np.zeros((15, 16)), np.full((16, 16), 1.5),
                               np.full((16, 16), -0.1), np.full((16, 16), math.nan)])
def test_bad_probabilities_fail(p):
    with pytest.raises(ValueError):
        plant.draw_bits(np.random.default_rng(1), p, True)
    with pytest.raises(ValueError):
        plant.draw_bits(np.random.default_rng(1), p, False)


def broken(change):
    given = figures()
    change(given)
    return given


@pytest.mark.parametrize("given", [
    broken(lambda f: f.pop("dcc_step_ps")),
    broken(lambda f: f.pop("corner")),
    broken(lambda f: f["lanes"][3].pop("spacing_ps")),
    broken(lambda f: f["lanes"].pop()),
    broken(lambda f: f["lanes"].append(copy.deepcopy(f["lanes"][0]))),
    broken(lambda f: f.update(jitter_ps=math.nan)),
    broken(lambda f: f.update(ui_ps=math.inf)),
    broken(lambda f: f["lanes"][7].update(offset_odd_mv=math.nan)),
    broken(lambda f: f["lanes"][7].update(skew_ps=[-40.0, math.nan, 50.0])),
    broken(lambda f: f["lanes"][5].update(skew_ps=[-40.0, 0.0, -1.0])),
    broken(lambda f: f["lanes"][5].update(skew_codes=[0, 32, 60])),
    broken(lambda f: f["lanes"][5].update(skew_codes=[0, 63], skew_ps=[1.0, 2.0, 3.0])),
    broken(lambda f: f["lanes"][5].update(offset_even_mv="5")),
    broken(lambda f: f.update(lookahead=[0] * 15)),
    broken(lambda f: f.update(lookahead=[9] * 16)),
    broken(lambda f: f.update(held_bits=[5] * 16)),
    broken(lambda f: f.update(byte_phase=[1] * 16)),
    broken(lambda f: f.update(park_loss=[0] * 16)),
    broken(lambda f: f.update(lookahead=[True] * 16)),
    broken(lambda f: f.update(trim_range_mv=0.0)),
])
def test_bad_figures_fail(given):
    with pytest.raises(ValueError):
        plant.LanePlant.from_figures(given)


def test_bad_figures_fail_before_the_run(tmp_path):
    given = figures()
    given["lanes"].pop()
    with pytest.raises(BenchError):
        codes.logic_codes(given, tmp_path)
    assert not (tmp_path / "sim").exists()


# codes report

def report(**changes):
    lanes = [{"state": 3, "cause": 0, "te": 10 + lane, "to": 0x40 | lane, "sk": 20 + lane, "dcl": 16}
             for lane in range(16)]
    lanes[4] = {"state": 4, "cause": 1, "te": 0x7F, "to": 2, "sk": 32, "dcl": 16}
    text = {"case": "case_codes", "corner": "tt", "reached_idle": True, "mode": 4, "dcc": 7,
            "dcc_frozen": True, "lanes": lanes}
    text.update(changes)
    return text


def test_good_report():
    result = codes.parse_codes(json.dumps(report()))
    assert result["dcc"] == 7
    assert len(result["lanes"]) == 16
    assert result["lanes"][2] == {"state": 3, "cause": 0, "ready": True, "trim_even": 12, "trim_odd": 0x42,
                                  "skew": 22, "duty": 16}
    assert result["lanes"][4]["ready"] is False
    assert result["lanes"][4]["cause"] == 1 and result["lanes"][4]["trim_even"] == 127


def garbled(lane, name, value):
    given = report()
    if value is None:
        given["lanes"][lane].pop(name)
    else:
        given["lanes"][lane][name] = value
    return given


@pytest.mark.parametrize("given", [
    report(lanes=report()["lanes"][:15]),
    report(lanes=None),
    report(reached_idle=False),
    report(case="case_normal"),
    report(dcc=16),
    report(dcc="7"),
    garbled(0, "te", 128),
    garbled(3, "to", -1),
    garbled(9, "sk", 64),
    garbled(9, "dcl", 32),
    garbled(15, "state", 5),
    garbled(15, "cause", 2.0),
    garbled(11, "te", "12"),
    garbled(11, "sk", True),
    garbled(6, "dcl", None),
])
def test_bad_report_fails(given):
    with pytest.raises(BenchError):
        codes.parse_codes(json.dumps(given))


def test_report_that_is_not_json_fails():
    with pytest.raises(BenchError):
        codes.parse_codes("{\"case\": \"case_codes\", ")
    with pytest.raises(BenchError):
        codes.parse_codes("[]")


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(BenchError):
        codes.read_codes(tmp_path / "case_codes.json")
    (tmp_path / "case_codes.json").write_text(json.dumps(report()))
    assert codes.read_codes(tmp_path / "case_codes.json")["dcc"] == 7
