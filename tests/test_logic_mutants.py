"""Planted bugs in a copy of rtl/, each caught by its logic bench case."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MUTANTS = ROOT / "tests" / "cases" / "logic_mutants"
FAULT = ROOT / "tests" / "faults" / "cal_timeout_from_entry.patch"

# mutant and the case that judges it
CAUGHT_BY = {
    "late_release_at_refresh_end.patch": "case_refresh_wake",
    "fault_receiver_on.patch": "case_saturated",
    "clock_receiver_from_lane0.patch": "case_disabled",
    "framer_drops_three_words.patch": "case_bursts_across_parks",
}


def patched_rtl(patch, place):
    """A copy of rtl/ under place with patch applied, or a failed test."""
    shutil.copytree(ROOT / "rtl", place / "rtl")
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(place), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} does not apply:\n{result.stdout}{result.stderr}"
    return place / "rtl"


def bench_failures(rtl, case, work):
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--rtl", str(rtl), "--case", case],
                         capture_output=True, text=True, env=env)
    assert run.returncode == 0, f"the bench did not run:\n{run.stderr[-4000:]}"
    found = re.findall(r"(?m)^failures = (\d+)$", run.stdout)
    assert len(found) == 1, f"no single failures line:\n{run.stdout}"
    return int(found[0])


def test_every_mutant_has_its_case():
    assert sorted(path.name for path in MUTANTS.glob("*.patch")) == sorted(CAUGHT_BY)


@pytest.mark.parametrize("name", sorted(CAUGHT_BY))
def test_mutant_says_it_is_deliberate(name):
    assert (MUTANTS / name).read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("name", sorted(CAUGHT_BY))
def test_mutant_is_caught(name, tmp_path):
    rtl = patched_rtl(MUTANTS / name, tmp_path / "copy")
    changed = [path.name for path in rtl.iterdir() if path.read_bytes() != (ROOT / "rtl" / path.name).read_bytes()]
    assert changed, f"{name} changed no file"
    assert bench_failures(rtl, CAUGHT_BY[name], tmp_path / "work") > 0


def test_planted_fault_still_applies(tmp_path):
    patched_rtl(FAULT, tmp_path)
