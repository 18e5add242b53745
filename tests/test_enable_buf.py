"""The transmit levels' enable buffer: order of en_b and en, wiring into the levels, and what the lane deck drives."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import spice  # noqa: E402

CELL = ROOT / "analog" / "enable_buf.sp"
LEVELS = {"lane_tx": "tx_en", "clock_tx": "clock_tx_en"}


def gates_by_output(text):
    """Gate nets of the devices on each drain net of a cell."""
    found = {}
    for line in spice.cards(text):
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] in "xX" and words[-1] in spice.WRAPPERS:
            found.setdefault(words[1], set()).add(words[2])
    return found


def instance(text, cell):
    """Nets of the one instance of a cell in a netlist."""
    calls = [[word for word in line.split() if "=" not in word] for line in spice.cards(text)]
    found = [words[1:-1] for words in calls if words[0][0] in "xX" and words[-1] == cell]
    assert len(found) == 1, f"{len(found)} instances of {cell}"
    return found[0]


def ports(text, cell):
    return re.search(rf"(?im)^\.subckt {cell} (.*)$", text).group(1).split()


def test_en_b_is_taken_from_the_enable_and_en_from_en_b():
    assert ports(CELL.read_text(), "enable_buf") == ["en_in", "en", "en_b", "vdd", "vss"]
    assert gates_by_output(CELL.read_text()) == {"en_b": {"en_in"}, "en": {"en_b"}}


def test_planted_late_complement_is_seen():
    # en_b taken from en, one stage after it: the order that grounds the boost charge at a wake
    late = CELL.read_text().replace("en_b en_in", "en_b en").replace("en en_b vdd", "en en_in vdd")
    late = late.replace("en en_b vss", "en en_in vss")
    assert gates_by_output(late) == {"en_b": {"en"}, "en": {"en_in"}}


def test_every_enable_device_gives_its_size_reason():
    devices = [line for line in CELL.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 4
    for line in devices:
        assert "$" in line and line.split("$", 1)[1].strip(), line


@pytest.mark.parametrize("level", sorted(LEVELS))
def test_levels_take_one_enable_and_drive_the_loop_and_header_from_the_buffer(level):
    text = (ROOT / "analog" / f"{level}.sp").read_text()
    enable = LEVELS[level]
    assert enable in ports(text, level)
    assert not [port for port in ports(text, level) if port.endswith("_b")]
    source, en, en_b, _, _ = instance(text, "enable_buf")
    assert source == enable
    driver = instance(text, "cml_driver")
    loop = instance(text, "cm_loop")
    assert driver[5] == en and loop[2:4] == [en, en_b]
    for net in (en, en_b):
        assert re.search(rf"(?m)^Cw_{net} {net} vss {{wire\*cscale}}$", text), net


def test_enable_buf_is_a_leaf_everywhere():
    assert "enable_buf" in spice.LEAVES
    config = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    assert "enable_buf" in config["library"]["cells"]
    for bench in config["bench"]:
        if "cm_loop" in bench.get("cell", []):
            assert "enable_buf" in bench["cell"], bench["name"]


@pytest.mark.parametrize("deck", ["cm_loop", "cm_loop_hold"])
def test_loop_decks_drive_the_loop_through_the_buffer(deck):
    text = (ROOT / "benches" / "blocks" / f"{deck}.sp").read_text()
    _, en, en_b, _, _ = instance(text, "enable_buf")
    assert instance(text, "cm_loop")[2:4] == [en, en_b]
    assert instance(text, "cml_driver")[5] == en
    assert not re.search(r"(?im)^x\S*\s+en(_b)?\s", text), "a bench inverter drives en or en_b"


def lane_group_outputs():
    text = (ROOT / "rtl" / "lane_group.sv").read_text()
    return set(re.findall(r"(?m)^\s*output\s+logic\s*(?:\[[^]]*\])?\s*(\w+)", text))


def test_lane_deck_drives_only_the_logic_outputs():
    outputs = lane_group_outputs()
    assert {"tx_en", "rx_en", "clock_tx_en", "clock_rx_en", "gate_en"} <= outputs
    plan = lane.Plan(180e-12, settle=20e-9, idle=120e-9, bits=48)
    # ck_en is the gate flop's gate_en under the serialiser's port name
    driven = {"gate_en" if name == "ck_en" else name for name in lane.controls(plan)}
    assert driven <= outputs
    stream = lane.Stream(0x7F, int(plan.times["end"] / lane.UI) + 64)
    deck = lane.lane_deck(plan, "long", lane.code_levels(64, 64, 7, 13, 16), 0.7, stream, lane.SAVED)
    assert not re.search(r"(?m)^v\w*_b_s ", deck)
    assert spice.device_count(spice.deck(deck, "tt")) == 1431


def test_planted_complement_source_is_not_a_logic_output():
    assert "tx_en_b" not in lane_group_outputs() and "clock_tx_en_b" not in lane_group_outputs()


# en_b and en through a wake and a gating, loaded as in lane_tx
DECK = """* enable_buf order
{header}
{cells}
.param wire=0.15f
vdd vdd 0 {{vdd}}
vsrc src 0 pwl(0 0 100p 0 120p {{vdd}} 400p {{vdd}} 420p 0)
rsrc src tx_en 200
xen tx_en en en_b vdd 0 enable_buf
* the loop's en_b gates and the en gates with the driver's header inverter
xload_b_p vdd en_b vdd vdd plvt nfin=116 l=20n
xload_b_n 0 en_b 0 0 nlvt nfin=6 l=20n
xload_p vdd en vdd vdd plvt nfin=20 l=20n
xload_n 0 en 0 0 nlvt nfin=48 l=20n
cw_en en 0 0.15f
cw_en_b en_b 0 0.15f
.control
tran 0.5p 700p
meas tran wake_b when v(en_b)=0.35 fall=1
meas tran wake_en when v(en)=0.35 rise=1
meas tran gate_b when v(en_b)=0.35 rise=1
meas tran gate_en when v(en)=0.35 fall=1
.endc
.end
"""


def test_en_b_switches_first_on_both_edges_in_ngspice(tmp_path):
    deck = tmp_path / "order.sp"
    deck.write_text(DECK.format(header=spice.header("tt"), cells=spice.DEVICES.read_text() + CELL.read_text()))
    env = dict(os.environ, SPICE_USERINIT_DIR=spice.init_dir())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout)}
    assert {"wake_b", "wake_en", "gate_b", "gate_en"} <= set(found), done.stdout + done.stderr
    # the buffer switches on the enable's edges (110 ps and 410 ps), one stage apart
    assert 110e-12 < found["wake_b"] < found["wake_en"] < 160e-12
    assert 410e-12 < found["gate_b"] < found["gate_en"] < 460e-12
    assert found["wake_en"] - found["wake_b"] > 5e-12 and found["gate_en"] - found["gate_b"] > 5e-12
