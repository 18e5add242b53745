"""The clock driver's park pair: sizes, wiring into clock_tx, and the park gate's release."""

import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

PARK_CELLS = ("clk_park_gate", "clk_park_pair")


def fins(path, size=None):
    """nfin of every device line of a cell, by instance name, with size put into its expressions."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"^(X\w+)\s.*\bnfin=(\{[^}]*\}|\S+)", line)
        if match:
            text = match.group(2).strip("{}").replace("ceil", "math.ceil")
            found[match.group(1)] = eval(text, {"math": math, "size": size})
    return found


def test_predriver_default_size_keeps_its_fins():
    assert fins("analog/predriver.sp", size=1) == {
        "Xbuf1_pp": 6, "Xbuf1_pn": 6, "Xbuf2_pp": 14, "Xbuf2_pn": 14, "Xout_pp": 56, "Xout_pn": 16,
        "Xbuf1_np": 6, "Xbuf1_nn": 6, "Xbuf2_np": 14, "Xbuf2_nn": 14, "Xout_np": 56, "Xout_nn": 16,
    }


def test_park_predriver_has_whole_fins():
    size = float(re.search(r"(?m)^xprep .* predriver size=(\S+)", (ROOT / "analog/clock_tx.sp").read_text()).group(1))
    for name, count in fins("analog/predriver.sp", size=size).items():
        assert count == int(count) and count >= 1, name


def test_park_pair_is_a_quarter_of_the_driver():
    main = fins("analog/cml_driver.sp")
    park = fins("analog/clk_park_pair.sp")
    assert 4 * park["Xpair_p"] == main["Xpair_p"] and 4 * park["Xpair_n"] == main["Xpair_n"]
    assert 4 * park["Xtail"] == main["Xtail"]


def test_lane_tx_ports_are_the_lane_bench_instance():
    text = (ROOT / "analog/lane_tx.sp").read_text()
    ports = re.search(r"(?m)^\.subckt lane_tx (.*)$", text).group(1).split()
    bench = (ROOT / "benches/lane.py").read_text()
    instance = re.search(r'xtx \{data_in\} (.*) lane_tx"', bench).group(1).split()
    assert len(ports) == 8 + len(instance)
    assert ports[8:11] == ["ck2_in", "ck4_in", "ck8_in"] and ports[11] == "ck_en"


def test_clock_tx_ports_are_the_lane_bench_instance():
    text = (ROOT / "analog/clock_tx.sp").read_text()
    ports = re.search(r"(?m)^\.subckt clock_tx (.*)$", text).group(1).split()
    bench = (ROOT / "benches/lane.py").read_text()
    instance = re.search(r'"xclock_tx (.*) clock_tx"', bench).group(1).split()
    assert len(ports) == len(instance)
    assert dict(zip(ports, instance))["clock_tx_en"] == "clock_tx_en"


def test_park_chain_shares_the_clock_driver_pads_and_tail_gate():
    text = (ROOT / "analog/clock_tx.sp").read_text()
    driver = re.search(r"(?m)^xdrvc (.*) cml_driver$", text).group(1).split()
    park = re.search(r"(?m)^xpark (.*) clk_park_pair$", text).group(1).split()
    assert park[2:5] == driver[2:5]
    gate = re.search(r"(?m)^xparkg (.*) clk_park_gate$", text).group(1).split()
    assert gate[:3] == ["ckq", "ckqb", "ck_en"]


def test_park_cells_are_leaves_everywhere():
    assert set(PARK_CELLS) <= set(spice.LEAVES)
    config = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    assert set(PARK_CELLS) <= set(config["library"]["cells"])
    for bench in config["bench"]:
        if "cml_driver" in bench.get("cell", []):
            assert set(PARK_CELLS) <= set(bench["cell"]), bench["name"]


@pytest.mark.parametrize("name", PARK_CELLS)
def test_every_park_device_gives_its_size_reason(name):
    for line in (ROOT / f"analog/{name}.sp").read_text().splitlines():
        if line.startswith("X"):
            assert "$" in line and line.split("$", 1)[1].strip(), line


# ckq parked high, en up, three cycles, en down with ckq high
RELEASE = """
vsupply vdd 0 {vdd}
vckq ckq_s 0 pwl(0 {vdd} 300p {vdd} 310p 0 362.5p 0 372.5p {vdd} 425p {vdd} 435p 0 487.5p 0 497.5p {vdd}
+ 550p {vdd} 560p 0 612.5p 0 622.5p {vdd})
vckqb ckqb_s 0 pwl(0 0 300p 0 310p {vdd} 362.5p {vdd} 372.5p 0 425p 0 435p {vdd} 487.5p {vdd} 497.5p 0
+ 550p 0 560p {vdd} 612.5p {vdd} 622.5p 0)
ven en_s 0 pwl(0 0 150p 0 165p {vdd} 680p {vdd} 695p 0)
rckq ckq_s ckq 200
rckqb ckqb_s ckqb 200
ren en_s en 200
xgate ckq ckqb en ckp ckpb vdd 0 clk_park_gate
xpre ckp ckpb pgp pgn vdd 0 predriver size=0.35
.options chgtol=1e-18
.tran 0.5p 900p
.control
run
meas tran ckp_before max v(ckp) from=100p to=300p
meas tran ckpb_before min v(ckpb) from=100p to=300p
meas tran ckp_low_phase max v(ckp) from=320p to=360p
meas tran ckp_high min v(ckp) from=400p to=420p
meas tran ckp_after max v(ckp) from=750p to=900p
meas tran ckpb_after min v(ckpb) from=750p to=900p
.endc
"""


def test_park_gate_releases_on_the_first_falling_edge(tmp_path):
    log = spice.run(spice.deck(RELEASE, "tt", title="park_release"), tmp_path, "park_release")
    found = spice.measures(log)
    vdd = spice.vdd("tt")
    assert found["ckp_before"] < 0.05 * vdd and found["ckpb_before"] > 0.95 * vdd
    assert found["ckp_low_phase"] < 0.05 * vdd
    assert found["ckp_high"] > 0.9 * vdd
    assert found["ckp_after"] < 0.05 * vdd and found["ckpb_after"] > 0.95 * vdd
