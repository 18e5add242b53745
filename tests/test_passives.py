"""Capacitance of the levels against the area budget of passives."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import passives  # noqa: E402

PLANTED = ROOT / "tests" / "cases" / "lane_rx_old_filter.patch"

SMALL = """
.subckt leaf a b size=1
C1 a b {size*1f*cscale} $ scaled by the instance
Cw_a a b {wire*cscale}
.ends leaf
.subckt top a b
Cbig a b {2p*cscale}
Crt_a a b {1f*cscale}
x1 a b leaf
x2 a b leaf size=3
.ends top
"""


def test_levels_within_budget():
    sums = passives.level_sums()
    for level, farads in sums.items():
        print(f"{level}: {1e12 * farads:.2f} pF")
    assert set(sums) == {"lane_tx", "lane_rx", "clock_tx", "clock_rx"}
    assert all(farads > 0 for farads in sums.values())
    assert passives.over_budget(sums) == []


def test_known_sum_leaves_out_wire_and_takes_instance_parameters():
    bodies = passives.subcircuits([SMALL])
    assert passives.capacitance("top", bodies) == pytest.approx(2e-12 + 1e-15 + 3e-15)
    assert passives.capacitance("leaf", bodies, {"size": 2.0}) == pytest.approx(2e-15)
    # nominal passives, whatever the corner's scale
    assert passives.capacitance("top", bodies, cscale=1.15) == pytest.approx(1.15 * 2.004e-12)


@pytest.mark.parametrize("first, second", [(40e-12, 12e-12), (12e-12, 40e-12)])
def test_budget_sums_both_levels_in_either_order(first, second):
    sums = {"lane_tx": first, "lane_rx": second, "clock_tx": 1e-12, "clock_rx": 1e-12}
    failed = passives.over_budget(sums)
    assert len(failed) == 1 and failed[0].startswith("data lane")
    sums.update(lane_tx=first / 2, lane_rx=second / 2, clock_tx=150e-12, clock_rx=60e-12)
    failed = passives.over_budget(sums)
    assert len(failed) == 1 and failed[0].startswith("group clock")


def test_planted_old_filter_fails(tmp_path):
    shutil.copytree(ROOT / "analog", tmp_path / "analog")
    applied = subprocess.run(["patch", "-p1", "-i", str(PLANTED)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    sums = passives.level_sums(tmp_path / "analog")
    print(f"lane_rx with the planted filter: {1e12 * sums['lane_rx']:.1f} pF")
    failed = passives.over_budget(sums)
    assert len(failed) == 1 and failed[0].startswith("data lane")
    script = subprocess.run([sys.executable, str(ROOT / "benches" / "passives.py"), "--analog", str(tmp_path / "analog")],
                            capture_output=True, text=True)
    assert script.returncode == 1 and "over budget: data lane" in script.stdout


def test_missing_or_garbled_netlists_fail(tmp_path):
    with pytest.raises(ValueError):
        passives.capacitance("top", passives.subcircuits([SMALL.replace(" leaf size=3", " absent size=3")]))
    with pytest.raises(ValueError):
        passives.capacitance("top", passives.subcircuits([SMALL.replace("{2p*cscale}", "{2p*area}")]))
    with pytest.raises(ValueError):
        passives.capacitance("top", passives.subcircuits([SMALL.replace("Cbig a b {2p*cscale}", "Cbig a b")]))
    with pytest.raises(ValueError):
        passives.subcircuits([SMALL, SMALL])
    shutil.copytree(ROOT / "analog", tmp_path / "analog")
    (tmp_path / "analog" / "clock_rx.sp").unlink()
    with pytest.raises(ValueError):
        passives.level_sums(tmp_path / "analog")
