"""Known-answer and bad-input tests of the result parsing in benches/logic.py."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


def report(case="case_normal", passed=(True, True, False), failures=None):
    checks = [{"name": f"check{i}", "passed": p, "detail": ""} for i, p in enumerate(passed)]
    if failures is None:
        failures = sum(not p for p in passed)
    return json.dumps({"case": case, "checks": checks, "failures": failures})


# case reports
def test_case_counts_failed_checks():
    assert logic.parse_case(report(passed=(True, False, True, False, False)), "case_normal") == 3
    assert logic.parse_case(report(passed=(True, True)), "case_normal") == 0


def test_case_order_does_not_matter():
    assert logic.parse_case(report(passed=(False, True, True)), "case_normal") == \
        logic.parse_case(report(passed=(True, True, False)), "case_normal") == 1


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"case": "case_normal", "checks": [], "failures": 0}),
    json.dumps({"case": "case_normal", "failures": 0}),
    json.dumps({"case": "case_normal", "checks": [{"name": "a", "passed": "yes"}], "failures": 0}),
    json.dumps({"case": "case_normal", "checks": [{"passed": True}], "failures": 0}),
    json.dumps([1, 2]),
])
def test_case_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_case(text, "case_normal")


def test_case_of_another_name_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case(report(case="case_saturated"), "case_normal")


def test_case_count_disagreeing_with_checks_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case(report(passed=(True, False), failures=0), "case_normal")


# reset log
def test_reset_known_answer():
    log = ("unknown output after reset (running, 5 ps): port mask 01\nreset_checks = 3028\n"
           "unknown_outputs = 2\nfailed_checks = 1\n")
    assert logic.parse_reset(log) == (2, 1)
    assert logic.parse_reset("reset_checks = 10\nunknown_outputs = 0\nfailed_checks = 0\n") == (0, 0)


def test_reset_counts_kept_apart():
    assert logic.parse_reset("reset_checks = 10\nunknown_outputs = 3\nfailed_checks = 0\n") == (3, 0)
    assert logic.parse_reset("reset_checks = 10\nunknown_outputs = 0\nfailed_checks = 3\n") == (0, 3)


@pytest.mark.parametrize("log", [
    "",
    "reset_checks = 3028\n",
    "unknown_outputs = 0\n",
    "reset_checks = 3028\nunknown_outputs = 0\n",
    "reset_checks = 0\nunknown_outputs = 0\nfailed_checks = 0\n",
    "reset_checks = 3028\nunknown_outputs = x\nfailed_checks = 0\n",
    "reset_checks = 3028\nunknown_outputs = 0\nfailed_checks = -1\n",
    "reset_checks = 3028\nunknown_outputs = 0\nunknown_outputs = 1\nfailed_checks = 0\n",
    "reset_checks = 3028\nunknown_outputs = 0\nfailed_checks = 0\nfailed_checks = 0\n",
])
def test_reset_missing_or_garbled_fails(log):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(log)


# cases
def test_every_case_is_a_test_of_the_harness():
    source = (Path(logic.TB) / "test_lane_group.py").read_text()
    for case in logic.CASES:
        assert f"async def {case}(dut)" in source
