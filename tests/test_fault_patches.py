"""The planted faults of tests/faults/ say what they are and apply to a copy of the files they change."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def changed_files(text):
    return re.findall(r"(?m)^\+\+\+ b/(\S+)", text)


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(path):
    assert path.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_a_copy(path, tmp_path):
    text = path.read_text()
    assert changed_files(text)
    for name in changed_files(text):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout


def test_circuit_faults_change_what_they_say():
    preamp = (ROOT / "tests" / "faults" / "preamp_load_decade_low.patch").read_text()
    assert re.findall(r"(?m)^-R\S+ .*\{(\d+)\*rscale\}", preamp) == ["700", "700"]
    assert re.findall(r"(?m)^\+R\S+ .*\{(\d+)\*rscale\}", preamp) == ["70", "70"]
    predriver = (ROOT / "tests" / "faults" / "predriver_skew_reversed.patch").read_text()
    before = re.findall(r"(?m)^-(Xout_\w+) .*ceil\((\d+)\*size\)", predriver)
    after = re.findall(r"(?m)^\+(Xout_\w+) .*ceil\((\d+)\*size\)", predriver)
    assert before == [("Xout_pp", "56"), ("Xout_pn", "16"), ("Xout_np", "56"), ("Xout_nn", "16")]
    assert after == [("Xout_pp", "16"), ("Xout_pn", "56"), ("Xout_np", "16"), ("Xout_nn", "56")]
    keeper = (ROOT / "tests" / "faults" / "tspc_y_keeper_removed.patch").read_text()
    assert re.findall(r"(?m)^-(Xkeep_y\d) ", keeper) == ["Xkeep_y1", "Xkeep_y2"]
    assert not re.findall(r"(?m)^\+X", keeper)
