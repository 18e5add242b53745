"""Junction geometry of every device in analog/."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

NETLISTS = sorted((ROOT / "analog").glob("*.sp"))


def test_every_device_in_analog_has_junction_geometry():
    text = "\n".join(path.read_text() for path in NETLISTS)
    assert spice.missing_junctions(text) == []


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_every_transistor_is_a_wrapper(path):
    text = path.read_text()
    if path == spice.DEVICES:
        assert len(re.findall(r"(?m)^N", text)) == len(spice.WRAPPERS) == 6
        return
    assert not re.search(r"(?im)^n", text), "a kit device drawn outside analog/devices.sp"


def test_analog_calls_the_wrappers():
    calls = []
    for path in NETLISTS:
        for line in path.read_text().splitlines():
            called = [word for word in line.split("$")[0].split() if "=" not in word]
            if called and called[0][0] in "xX" and called[-1] in spice.WRAPPERS:
                calls.append(line)
    assert len(calls) > 400


def test_planted_bare_device_is_rejected():
    assert spice.missing_junctions((ROOT / "tests/cases/bare_device.sp").read_text()) == ["Nn"]


def test_continued_geometry_counts():
    text = "Nd d g s b nmos_lvt nfin=2\n+ asej=1 adej=1 psej=1 pdej=1\nNe d g s b nmos_lvt nfin=2 asej=1 adej=1 psej=1\n"
    assert spice.missing_junctions(text) == ["Ne"]


# known answers from the wrappers in ngspice: 27 nm fins, 34 nm diffusions, no gate edge
DECK = """* junction geometry of the wrappers
{header}
vd d 0 0.35
X1 d 0 0 0 nlvt nfin=4
X2 d 0 0 0 plvt nfin=2 nf=2
X3 d 0 0 0 nslvt nfin=3 nf=3
.control
op
print @n.x1.nd[asej] @n.x1.nd[psej] @n.x2.nd[asej] @n.x2.nd[adej] @n.x2.nd[psej] @n.x2.nd[pdej] @n.x3.nd[asej] @n.x3.nd[pdej]
.endc
.end
"""

EXPECTED = {
    "@n.x1.nd[asej]": 4 * 27e-9 * 34e-9, "@n.x1.nd[psej]": 4 * 27e-9 + 68e-9,
    "@n.x2.nd[asej]": 2 * 54e-9 * 34e-9, "@n.x2.nd[adej]": 54e-9 * 34e-9,
    "@n.x2.nd[psej]": 2 * 54e-9 + 2 * 68e-9, "@n.x2.nd[pdej]": 68e-9,
    "@n.x3.nd[asej]": 2 * 81e-9 * 34e-9, "@n.x3.nd[pdej]": 81e-9 + 2 * 68e-9,
}


def test_wrapper_geometry_in_ngspice(tmp_path):
    deck = tmp_path / "geometry.sp"
    deck.write_text(DECK.format(header=spice.header("tt") + spice.DEVICES.read_text()))
    env = dict(os.environ, SPICE_USERINIT_DIR=spice.init_dir())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"(?m)^(@\S+) = (\S+)", done.stdout))
    assert set(found) == set(EXPECTED), done.stdout + done.stderr
    for name, value in EXPECTED.items():
        assert float(found[name]) == pytest.approx(value, rel=1e-6), name
