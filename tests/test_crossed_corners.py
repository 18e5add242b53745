"""Parsing and judging of benches/crossed_corners.py, without simulation."""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import crossed_corners as crossed  # noqa: E402

CASE = ROOT / "tests" / "cases" / "crossed_cml2cmos_ss_cold.txt"


def figure(deck, row_start):
    return next(item for item in crossed.FIGURES[deck] if item.row.startswith(row_start))


# cases and decks

def test_cases_are_the_specified_crossings():
    expected = {
        "ss_cold": ("ss", 0.665, 0, 1.15),
        "ff_hot_low": ("ff", 0.665, 105, 0.85),
        "ss_rc_low": ("ss", 0.665, 105, 0.85),
        "ff_rc_high": ("ff", 0.735, 0, 1.15),
    }
    for name, (corner, vdd, temp, scale) in expected.items():
        case = crossed.CASES[name]
        assert (case["corner"], case["vdd"], case["temp"], case["rscale"], case["cscale"]) == \
            (corner, vdd, temp, scale, scale)


def test_every_measure_is_printed_by_its_deck():
    # names built inside a deck's loop are found in the deck's recorded output
    for deck, figures in crossed.FIGURES.items():
        text = (ROOT / "benches" / "blocks" / f"{deck}.sp").read_text().lower()
        text += "".join(path.read_text() for path in (ROOT / "tests" / "cases").glob(f"crossed_{deck}_*.txt"))
        for item in figures:
            for name in item.names:
                assert name in text, f"{name} not in {deck}.sp"


def test_every_deck_is_run_or_listed():
    run = {deck for _, deck in crossed.DECKS}
    listed = {deck for deck, _ in crossed.NOT_RUN}
    on_disk = {path.stem for path in (ROOT / "benches" / "blocks").glob("*.sp")}
    assert on_disk == run | listed
    assert crossed.DECKS[-1][1] == "cm_loop_hold"


# known answer from a recorded cml2cmos run at ss_cold

def test_recorded_run_parses_and_judges():
    values = crossed.parse(CASE.read_text())
    park, verdict, _ = crossed.judge(figure("cml2cmos", "Park"), values, "ss")
    assert park == pytest.approx(376.473, abs=1e-3)
    assert verdict == "pass"
    delay, verdict, _ = crossed.judge(figure("cml2cmos", "Delay"), values, "ss")
    assert delay == pytest.approx(36.225, abs=1e-3)
    assert verdict == "reported"
    covered, verdict, _ = crossed.judge(figure("cml2cmos", "Input offset"), values, "ss")
    assert covered == pytest.approx(59.3971)
    assert verdict == "pass"
    edges, verdict, _ = crossed.judge(figure("cml2cmos", "Edges"), values, "ss")
    assert (edges, verdict) == (0, "pass")


def test_park_twice_as_long_misses():
    park = figure("cml2cmos", "Park")
    assert crossed.judge(park, {"park_interval": 4.9e-10}, "ff")[1] == "pass"
    assert crossed.judge(park, {"park_interval": 2 * 3.76473e-10}, "ff")[1] == "miss"


def test_park_end_keeps_both_margins():
    before_edge = figure("cml2cmos", "Park end before")
    after_level = figure("cml2cmos", "Park end after")
    assert crossed.judge(before_edge, {"park_margin_to_first_edge": 1.016e-10}, "ss")[:2] == \
        (pytest.approx(101.6), "pass")
    assert crossed.judge(before_edge, {"park_margin_to_first_edge": 0.508e-10}, "ss")[1] == "pass"
    assert crossed.judge(before_edge, {"park_margin_to_first_edge": 0.254e-10}, "ss")[1] == "miss"
    assert crossed.judge(after_level, {"park_end_after_parked_level": 6.9e-11}, "ff")[1] == "pass"
    assert crossed.judge(after_level, {"park_end_after_parked_level": -6.9e-11}, "ff")[1] == "miss"


def test_one_code_losing_the_clock_misses():
    lost = figure("cml2cmos", "Duty trim codes losing")
    assert crossed.judge(lost, {"codes_losing_clock_146mv": 0.0}, "ss")[:2] == (0.0, "pass")
    assert crossed.judge(lost, {"codes_losing_clock_146mv": 1.0}, "ss")[:2] == (1.0, "miss")
    assert crossed.judge(lost, {}, "ss")[1] == "failed"


def test_trim_range_sign_matters():
    low_end = figure("trim_dac", "Trim range at the slicer input, code -63")
    high_end = figure("trim_dac", "Trim range at the slicer input, code +63")
    assert crossed.judge(low_end, {"offset_code_m63": -0.122}, "ss")[:2] == (pytest.approx(-122), "pass")
    assert crossed.judge(low_end, {"offset_code_m63": 0.122}, "ss")[1] == "miss"
    assert crossed.judge(high_end, {"offset_code_p63": 0.122}, "ss")[1] == "pass"
    assert crossed.judge(high_end, {"offset_code_p63": -0.122}, "ss")[1] == "miss"
    assert crossed.judge(high_end, {"offset_code_p63": 0.052}, "ss")[1] == "miss"


def test_tail_gate_error_is_held_on_both_sides():
    error = figure("cm_loop_hold", "Tail gate error")
    assert crossed.judge(error, {"wake4_tailg_error_1n": -1.22e-3}, "ss")[1] == "pass"
    assert crossed.judge(error, {"wake4_tailg_error_1n": -2.44e-3}, "ss")[1] == "miss"
    assert crossed.judge(error, {"wake4_tailg_error_1n": 2.44e-3}, "ss")[1] == "miss"


# worst of several figures, both orders

def test_worst_offset_covered_in_either_order():
    covered = figure("cml2cmos", "Input offset")
    for pos, neg in ((64.7, 40.0), (40.0, 64.7)):
        values = {"dcc_range_mv_pos_amp146": pos, "dcc_range_mv_neg_amp146": neg}
        assert crossed.judge(covered, values, "ss")[:2] == (40.0, "miss")
    for pos, neg in ((64.7, 59.4), (59.4, 64.7)):
        values = {"dcc_range_mv_pos_amp146": pos, "dcc_range_mv_neg_amp146": neg}
        assert crossed.judge(covered, values, "ss")[:2] == (59.4, "pass")


def test_one_early_edge_in_any_run_misses():
    edges = figure("cml2cmos", "Edges")
    for index in (0, len(edges.names) - 1):
        values = {name: 0.0 for name in edges.names}
        values[edges.names[index]] = 1.0
        assert crossed.judge(edges, values, "ff")[:2] == (1.0, "miss")


def test_worse_shift_keeps_its_sign_in_either_order():
    shift = figure("clk_path", "Shift with the die supply")
    for first, second in ((-12e-12, 5e-12), (5e-12, -12e-12)):
        values = dict(zip(shift.names, (first, second)))
        assert crossed.judge(shift, values, "ss")[0] == pytest.approx(-12)


# corner scope of a limit

def test_plan_at_ss_is_held_at_ss_cases_only():
    delay = figure("clk_path", "Delay D, deskew code 0")
    assert crossed.judge(delay, {"delay_code0": 240e-12}, "ss")[1] == "miss"
    assert crossed.judge(delay, {"delay_code0": 240e-12}, "ff")[1] == "reported"
    assert delay.limit("ff") is None
    assert delay.limit("ss") == "at most 230 ps"


# figures that are not there

def test_missing_measure_fails():
    values = crossed.parse(CASE.read_text())
    del values["park_interval"]
    value, verdict, note = crossed.judge(figure("cml2cmos", "Park"), values, "ss")
    assert (value, verdict) == (None, "failed")
    assert "park_interval" in note


def test_one_missing_name_of_several_fails():
    values = {"dcc_range_mv_pos_amp146": 64.7}
    assert crossed.judge(figure("cml2cmos", "Input offset"), values, "ss")[1] == "failed"


@pytest.mark.parametrize("line", ["park_interval = 3.7e-10ps", "park_interval = 1.2.3", "park_interval = ",
                                  "park_interval = -"])
def test_garbled_value_fails(line):
    values = crossed.parse(line + "\n")
    assert values["park_interval"] is None
    assert crossed.judge(figure("cml2cmos", "Park"), values, "ss")[1] == "failed"


@pytest.mark.parametrize("text", ["nan", "-nan", "inf"])
def test_nan_or_infinite_fails(text):
    values = crossed.parse(f"dip_pct = {text}\n")
    assert not math.isfinite(values["dip_pct"])
    assert crossed.judge(figure("cml_driver_dip", "Tail current dip"), values, "ss")[1] == "failed"


def test_reported_row_still_needs_a_number():
    assert crossed.judge(figure("strongarm", "Resolve"), {"resolve_time": float("nan")}, "ss")[1] == "failed"
    assert crossed.judge(figure("strongarm", "Resolve"), {}, "ss")[1] == "failed"


def test_lines_that_are_not_figures_are_ignored():
    values = crossed.parse("simulation failed: x.sp: Transient solution failed\n"
                           "Doing analysis at TEMP = 0.000000\ntcq = 2.9e-11\n")
    assert values == {"tcq": 2.9e-11}


# whole document from recorded runs

def write_run(out, deck, case, exit_code, text):
    folder = out / f"{deck}.{case}"
    folder.mkdir(parents=True)
    (folder / "figures.txt").write_text(text)
    record = {"deck": deck, "case": case, "started": "", "exit": exit_code, "cpu_s": 1.0, "error": "",
              "head": "abc1234", "modified": []}
    (folder / "run.json").write_text(json.dumps(record))


def test_document_fails_crashed_and_missing_runs(tmp_path):
    write_run(tmp_path, "cml2cmos", "ss_cold", 0, CASE.read_text())
    write_run(tmp_path, "cml2cmos", "ff_hot_low", 1, CASE.read_text())
    rows, _ = crossed.results(tmp_path, ["cml2cmos"], ["ss_cold", "ff_hot_low", "ss_rc_low"])
    verdicts = {(case, item.row): verdict for _, _, case, item, _, verdict, _ in rows}
    park = figure("cml2cmos", "Park").row
    assert verdicts[("ss_cold", park)] == "pass"
    assert verdicts[("ff_hot_low", park)] == "failed"
    shown = {(case, item.row): value for _, _, case, item, value, _, _ in rows}
    assert shown[("ff_hot_low", park)] == pytest.approx(376.473, abs=1e-3)
    assert verdicts[("ss_rc_low", park)] == "failed"


def test_document_keeps_its_findings(tmp_path):
    write_run(tmp_path, "cml2cmos", "ss_cold", 0, CASE.read_text())
    doc = tmp_path / "crossed.rst"
    doc.write_text("old table\n\nFindings\n--------\n\nWe found this.\n")
    text = crossed.document(tmp_path, ["cml2cmos"], ["ss_cold"], "command", crossed.kept_findings(doc))
    assert text.startswith("..\n   Generated by benches/crossed_corners.py")
    assert text.rstrip().endswith("We found this.")
    assert "old table" not in text
