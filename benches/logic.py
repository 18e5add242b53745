#!/usr/bin/env python3
"""Logic bench: the self-checking cases around the lane plant, and the Icarus reset test.

Prints `failures = N` (failed checks over every case and the reset test) and `unknown_outputs = N`
(output ports of lane_group unknown at any check after reset). Exits non-zero when a simulation can't
run or a case gives no report.
"""

import argparse
import copy
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slots  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"

CASES = [
    "case_normal", "case_saturated", "case_unsettled", "case_disabled",
    "case_refresh_wake", "case_short_bursts", "case_shared_dcc",
    "case_long_burst", "case_restart_errors", "case_restart_training",
    "case_bursts_across_parks",
]

SOURCES = [
    "sync2.sv", "reset_sync.sv", "prbs_gen.sv", "prbs_check.sv", "tx_gearbox.sv",
    "rx_gearbox.sv", "async_fifo.sv", "bit_slip.sv", "rx_framer.sv", "lane.sv", "mode_sequencer.sv",
    "cal_engine.sv", "deskew_engine.sv", "lane_group.sv",
]


class BenchError(Exception):
    """A simulation that could not run or a result that could not be read."""


def load_report(text, case):
    """The JSON report of one case, which must name that case."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{case}: report is not JSON ({error})") from None
    if not isinstance(report, dict) or report.get("case") != case:
        raise BenchError(f"{case}: report names another case")
    return report


def parse_case(text, case):
    """Failed checks of one case from its JSON report."""
    report = load_report(text, case)
    checks = report.get("checks")
    if not isinstance(checks, list) or not checks:
        raise BenchError(f"{case}: report holds no checks")
    failed = 0
    for check in checks:
        if not isinstance(check, dict) or not isinstance(check.get("passed"), bool) \
                or not isinstance(check.get("name"), str):
            raise BenchError(f"{case}: garbled check {check!r}")
        failed += not check["passed"]
    if report.get("failures") != failed:
        raise BenchError(f"{case}: failure count {report.get('failures')!r} disagrees with its checks")
    return failed


def parse_reset(text):
    """Unknown output ports and failed checks from the reset test's log."""
    unknown = re.findall(r"(?m)^unknown_outputs = (\d+)$", text)
    checks = re.findall(r"(?m)^reset_checks = (\d+)$", text)
    failed = re.findall(r"(?m)^failed_checks = (\d+)$", text)
    if len(unknown) != 1 or len(checks) != 1 or len(failed) != 1:
        raise BenchError("reset test: no single unknown_outputs, reset_checks and failed_checks line")
    if int(checks[0]) == 0:
        raise BenchError("reset test: no output was checked")
    return int(unknown[0]), int(failed[0])


def compile_testbench(rtl, work, top):
    """A vvp image in work of the plain Icarus testbench tb/TOP.sv on the logic sources in rtl."""
    rtl, work = Path(rtl), Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    with slots.simulator():
        made = subprocess.run(
            ["iverilog", "-g2012", "-I", str(rtl), "-I", str(TB), "-o", str(image), "-s", top,
             *[str(rtl / s) for s in SOURCES], str(TB / f"{top}.sv")],
            capture_output=True, text=True)
    if made.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{made.stderr}")
    return image


def run_reset(work, rtl):
    image = compile_testbench(rtl, work, "reset_tb")
    with slots.simulator():
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test stopped with code {run.returncode}")
    return parse_reset(run.stdout)


def build_harness(rtl, work):
    """An Icarus cocotb runner with the plant harness built on the sources in rtl, in work/sim."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from None
    runner = get_runner("icarus")
    # The runner leaves by sys.exit when the compiler fails, so that is caught and reported as ours.
    try:
        with slots.simulator():
            runner.build(sources=[rtl / s for s in SOURCES] + [TB / "plant_harness.sv"], includes=[rtl, TB],
                         hdl_toplevel="plant_harness", build_dir=work / "sim", timescale=("1ps", "1ps"),
                         build_args=["-g2012"], always=True, log_file=work / "build.log")
    except (Exception, SystemExit) as error:
        raise BenchError(f"the harness does not compile ({error}); see {work / 'build.log'}") from None
    return runner


def run_cases(work, cases, corner, rtl):
    sys.path.insert(0, str(TB))
    # The runner exits at the first failed case when it finds pytest's variable, and the bench
    # counts failed checks from every case's report instead.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    results = work / "results"
    shutil.rmtree(results, ignore_errors=True)
    runner = build_harness(rtl, work)

    # a copy of the built runner for each case, because a runner keeps the settings of its test
    def run(case):
        started = time.time()
        with slots.simulator():
            copy.copy(runner).test(test_module="test_lane_group", hdl_toplevel="plant_harness", testcase=case,
                        build_dir=work / "sim", test_dir=work, results_xml=str(work / f"{case}.xml"),
                        extra_env={"LOGIC_RESULTS": str(results), "PLANT_CORNER": corner},
                        log_file=work / f"{case}.log")
        return time.time() - started

    # the cases share the compiled harness and run side by side, each in a simulator slot
    with ThreadPoolExecutor(len(cases)) as pool:
        seconds = list(pool.map(run, cases))
    failures = 0
    for case, spent in zip(cases, seconds):
        report = results / f"{case}.json"
        if not report.exists():
            raise BenchError(f"{case} gave no report; see {work / (case + '.log')}")
        failed = parse_case(report.read_text(), case)
        failures += failed
        print(f"{case}: {failed} failed checks, {spent:.0f} s", file=sys.stderr)
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"],
                        help="plant parameters (the sign-off row uses tt)")
    parser.add_argument("--rtl", type=Path, default=RTL,
                        help="folder of the logic sources, for a patched copy (default rtl/)")
    args = parser.parse_args()
    rtl = args.rtl.resolve()

    # A short bench takes its slots beside the lanes' plants, or it would wait out every lane run
    os.environ.setdefault("LANE_SIM_PRIORITY", str(slots.LANE_SETUP))
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic bench: {tool} is not on PATH", file=sys.stderr)
            return 2
    missing = [s for s in SOURCES if not (rtl / s).is_file()]
    if missing:
        print(f"logic bench: {rtl} lacks {', '.join(missing)}", file=sys.stderr)
        return 2
    try:
        unknown, reset_failed = run_reset(work / "reset", rtl)
        print(f"reset test: {reset_failed} failed checks", file=sys.stderr)
        failures = reset_failed + run_cases(work / "cases", args.case or CASES, args.corner, rtl)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"bench_cpu_s = {slots.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
