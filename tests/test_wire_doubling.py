"""The doubled-wire table: margins, the sign-off's 1x figures, the runs' 2x figures and failed runs."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wire_doubling as doubling  # noqa: E402

AT_MOST = doubling.Row("specification", "droop", "lane", "droop_mv", "mV", high=35)
AT_LEAST = doubling.Row("specification", "eye_long", "blocks", "eye_long_mv", "mV", low=40)
WITHIN = doubling.Row("lane target", "pad_clock_shift_ui", "lane", "pad_clock_shift_ui", "UI", high=0.05, worst="abs")


def test_margin_is_distance_to_the_limit():
    assert doubling.margin(AT_MOST, 10.9) == pytest.approx(24.1)
    assert doubling.margin(AT_MOST, 70.0) == pytest.approx(-35.0)
    assert doubling.margin(AT_LEAST, 304.0) == pytest.approx(264.0)
    assert doubling.margin(AT_LEAST, 20.0) == pytest.approx(-20.0)
    # a shift either way counts against a limit on its size
    assert doubling.margin(WITHIN, -0.035) == pytest.approx(0.015)
    assert doubling.margin(WITHIN, 0.035) == pytest.approx(0.015)
    assert doubling.margin(WITHIN, -0.07) == pytest.approx(-0.02)
    both = doubling.Row("block", "park", "", "", "", low=0.5, high=0.7)
    assert doubling.margin(both, 0.585) == pytest.approx(0.085)
    assert doubling.margin(both, 0.66) == pytest.approx(0.04)
    assert doubling.margin(doubling.Row("block", "gain", "", "", ""), 3.18) is None
    assert doubling.margin(AT_MOST, float("nan")) is None
    assert doubling.margin(AT_MOST, None) is None


def test_share_of_the_limit():
    assert doubling.share(AT_MOST, 17.5) == pytest.approx(0.5)
    assert doubling.share(AT_LEAST, 20.0) == pytest.approx(-0.5)
    assert doubling.share(doubling.Row("specification", "prbs", "lane", "errors", "bits", high=0), 0) is None


def test_lock_rows_read_every_spec(tmp_path):
    rows = doubling.lock_rows()
    names = {row.name for row in rows}
    assert {"prbs", "first_bit", "droop", "eye_long", "offset_trimmed", "setup_slack_slow"} <= names
    energy = next(row for row in rows if row.name == "energy")
    assert (energy.bench, energy.figure, energy.high, energy.corners) == ("lane", "energy_pj", 1.4, ("tt",))
    assert next(row for row in rows if row.name == "first_bit_stretch").stretch
    bad = tmp_path / "bad.toml"
    bad.write_text('[[spec]]\nname = "x"\nfigure = "no_bench"\nmax = 1\n')
    with pytest.raises(ValueError, match="names no bench"):
        doubling.lock_rows(bad)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError, match="no rows"):
        doubling.lock_rows(empty)


def base_folder(tmp_path, values, printed=None):
    base = tmp_path / "signoff"
    (base / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value},mV,schematic"
                                                 for (row, corner), value in values.items()]
    (base / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for (bench, corner), text in (printed or {}).items():
        folder = base / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return base


def double_run(out, name, corner, text, exit_code=0, error="", netlist=None):
    folder = out / f"{name}.{corner}.2x"
    folder.mkdir(parents=True)
    (folder / "figures.txt").write_text(text)
    (folder / "run.json").write_text(json.dumps({"job": name, "corner": corner, "wire": doubling.DOUBLE,
                                                 "exit": exit_code, "error": error, "cpu_s": 1.0, "started": "x",
                                                 "head": "h", "netlist": netlist or SOURCES}))


SOURCES = doubling.source_digest()


def test_base_values_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        doubling.base_values(tmp_path)
    base = base_folder(tmp_path, {("droop", "tt"): 10.9})
    assert doubling.base_values(base) == {("droop", "tt"): 10.9}
    (base / "spec" / "values.csv").write_text("row,where,value\ndroop,tt,lots\n")
    with pytest.raises(ValueError, match="unreadable"):
        doubling.base_values(base)


def test_bench_rows_pair_the_signoff_with_the_doubled_run(tmp_path):
    base = base_folder(tmp_path, {("droop", "tt"): 10.9, ("droop", "ss"): 8.9, ("droop", "ff"): 13.5})
    out = tmp_path / "out"
    double_run(out, "lane_long", "tt", "droop_mv = 12.0\n")
    double_run(out, "lane_long", "ss", "first_bit_ui = 18\n")
    double_run(out, "lane_long", "ff", "", exit_code=1, error="simulation failed: timestep too small")
    results = {corner: rest for row, corner, *rest in doubling.bench_results([AT_MOST], base, out)}
    assert results["tt"] == [10.9, 12.0, ""]
    assert results["ss"][:2] == [8.9, None] and "droop_mv not printed" in results["ss"][2]
    assert results["ff"][1] is None and "timestep too small" in results["ff"][2]
    lines = {line[2]: line for line in doubling.bench_lines(doubling.bench_results([AT_MOST], base, out))}
    assert lines["tt"][6:10] == ("24.1", "23", "+1.1", "met")
    assert lines["ss"][9] == lines["ff"][9] == "failed"


def test_a_run_on_other_sources_fails(tmp_path):
    base = base_folder(tmp_path, {("droop", "tt"): 10.9})
    out = tmp_path / "out"
    double_run(out, "lane_long", "tt", "droop_mv = 12.0\n", netlist="0123456789ab")
    row = next(item for item in doubling.bench_results([AT_MOST], base, out) if item[1] == "tt")
    assert row[3] is None and "sources changed" in row[4]


def test_a_missed_row_is_listed(tmp_path):
    base = base_folder(tmp_path, {("eye_long", corner): 300.0 for corner in doubling.CORNERS})
    out = tmp_path / "out"
    for corner, value in (("tt", "39.0"), ("ss", "41.0"), ("ff", "250")):
        double_run(out, "blocks", corner, f"eye_long_mv = {value}\n")
    lines = {line[2]: line for line in doubling.bench_lines(doubling.bench_results([AT_LEAST], base, out))}
    assert (lines["tt"][9], lines["ss"][9], lines["ff"][9]) == ("missed", "met", "met")


def test_block_rows_judge_both_wires(tmp_path):
    out = tmp_path
    for wire, text in (("1x", "dip_pct = 2.4\nswing_pp = 0.298\n"), ("2x", "dip_pct = 12.5\nswing_pp = 0.29\n")):
        folder = out / f"cml_driver_dip.ss.{wire}"
        folder.mkdir()
        (folder / "figures.txt").write_text(text)
        (folder / "run.json").write_text(json.dumps({"exit": 0, "error": ""}))
    found = [item for item in doubling.block_results(out) if item[0] == "cml_driver_dip" and item[2] == "ss"]
    dip = next(item for item in found if item[1].row.startswith("Tail current dip"))
    assert (dip[3], dip[4], dip[5]) == (2.4, 12.5, ("pass", "miss"))
    lines = [line for line in doubling.block_lines(found) if line[1].startswith("Tail current dip")]
    assert lines[0][6:10] == ("7.6", "-2.5", "+10.1", "missed")
    # a corner with no run is a failed row, not a blank
    tt = [item for item in doubling.block_results(out) if item[0] == "cml_driver_dip" and item[2] == "tt"]
    assert all(item[5] == ("failed", "failed") for item in tt)


def test_reachable_text_keeps_only_called_subcircuits():
    text = """* deck
.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt used a b
xl a b leaf
.ends used
.subckt unused a b
r2 a b 2k
.ends unused
xu in out used
"""
    kept = doubling.reachable_text(text)
    assert "r1 a b 1k" in kept and "xl a b leaf" in kept
    assert "r2" not in kept


def test_document_lists_failures_and_keeps_findings(tmp_path):
    base = base_folder(tmp_path, {("droop", "tt"): 10.9})
    out = tmp_path / "out"
    double_run(out, "lane_long", "tt", "droop_mv = 40\n")
    doc = tmp_path / "doc.rst"
    doc.write_text("old\n\nFindings\n--------\n\nKept line.\n")
    text, worst, failed = doubling.document(out, base, "python3 benches/wire_doubling.py --base x", "today",
                                            doubling.kept_findings(doc))
    assert "Generated by benches/wire_doubling.py" in text
    assert text.rstrip().endswith("Kept line.")
    assert any(line[0] == "droop" and line[2] == "tt" and line[9] == "missed" for line in failed)
    assert worst[0][1] == "droop" or worst[0][0] <= -0.14
