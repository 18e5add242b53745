"""Trim and deskew codes that the lane logic finds in Icarus on a plant built from measured figures."""

import json
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic import RTL, TB, BenchError, build_harness, load_report  # noqa: E402
import slots  # noqa: E402

if str(TB) not in sys.path:
    sys.path.insert(0, str(TB))
from plant import LANES, LanePlant  # noqa: E402

CASE = "case_codes"
LANE_READY = 3

# register fields of each lane as case_codes reads them, with their largest value
FIELDS = {"state": 4, "cause": 15, "te": 127, "to": 127, "sk": 63, "dcl": 31}


def plain(value):
    """numpy scalars as Python numbers, for json.dumps."""
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{value!r} can't go into the figures file")


def field(entry, name, largest, where):
    value = entry.get(name) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= largest:
        raise BenchError(f"{where}: {name} is {value!r}, not an integer from 0 to {largest}")
    return value


def parse_codes(text):
    """Codes and lane states from the report of case_codes."""
    report = load_report(text, CASE)
    if report.get("reached_idle") is not True:
        raise BenchError(f"{CASE}: the group never reached IDLE (mode {report.get('mode')!r})")
    dcc = field(report, "dcc", 15, CASE)
    lanes = report.get("lanes")
    if not isinstance(lanes, list) or len(lanes) != LANES:
        count = len(lanes) if isinstance(lanes, list) else lanes
        raise BenchError(f"{CASE}: report holds {count!r} lanes, not {LANES}")

    result = []
    for lane, entry in enumerate(lanes):
        values = {name: field(entry, name, largest, f"{CASE} lane {lane}") for name, largest in FIELDS.items()}
        result.append({
            "state": values["state"], "cause": values["cause"], "ready": values["state"] == LANE_READY,
            "trim_even": values["te"], "trim_odd": values["to"], "skew": values["sk"], "duty": values["dcl"]})
    return {"dcc": dcc, "lanes": result}


def read_codes(path):
    """parse_codes on a report file, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{CASE} gave no report at {path}")
    return parse_codes(path.read_text())


def logic_codes(figures, work):
    """Run case_codes on the figures in folder work and return the dcc and every lane's codes.

    Each lane entry holds state, cause, ready, trim_even and trim_odd (register words), skew and
    duty. Raises BenchError when the figures are refused, the harness does not build or the run
    gives no valid report.
    """
    try:
        from cocotb_tools.runner import get_results
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from None
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    # check the figures before the long run, on the same text that the test reads
    try:
        text = json.dumps(figures, indent=1, default=plain, allow_nan=False)
        LanePlant.from_figures(json.loads(text))
    except (TypeError, ValueError) as error:
        raise BenchError(f"figures refused: {error}") from None

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures_file = work / "figures.json"
    figures_file.write_text(text)
    results = work / "results"
    report = results / f"{CASE}.json"
    report.unlink(missing_ok=True)

    started = time.time()
    runner = build_harness(RTL, work)
    # The runner leaves by sys.exit when a simulator fails, so that is caught and reported as ours.
    with slots.simulator():
        try:
            xml = runner.test(test_module="test_codes", hdl_toplevel="plant_harness", testcase=CASE,
                              build_dir=work / "sim", test_dir=work, results_xml=str(work / f"{CASE}.xml"),
                              extra_env={"LOGIC_RESULTS": str(results), "PLANT_FIGURES": str(figures_file)},
                              log_file=work / f"{CASE}.log")
        except (Exception, SystemExit) as error:
            raise BenchError(f"{CASE} did not run ({error}); see {work / (CASE + '.log')}") from None
    print(f"logic codes: {CASE} ran in {time.time() - started:.0f} s of wall time", file=sys.stderr)

    codes = read_codes(report)
    try:
        tests, failed = get_results(Path(xml))
    except RuntimeError as error:
        raise BenchError(f"{CASE}: no test results ({error})") from None
    if tests != 1 or failed:
        raise BenchError(f"{CASE}: {failed} of {tests} tests failed; see {work / (CASE + '.log')}")
    return codes


def main():
    """Codes for a figures file given on the command line, printed as JSON."""
    if len(sys.argv) != 3:
        print("usage: codes.py FIGURES.json WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = json.loads(Path(sys.argv[1]).read_text())
        print(json.dumps(logic_codes(figures, sys.argv[2]), indent=1))
    except (OSError, ValueError, BenchError) as error:
        print(f"logic codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
