"""Preamp gain and bandwidth of benches/blocks.py from the preamp deck's printed measures."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import spice  # noqa: E402

# lines of the preamp deck's logs at tt, with 700 and 70 ohm loads
FALLING = """gain_dc             =  3.179989e+00
gain_min            =  1.116546e+00 at=  2.000000e+11
bw_3db              =  7.036693e+10
"""
FLAT = """gain_dc             =  3.595527e-01
gain_min            =  3.595527e-01 at=  1.000000e+08
bw_above = 2.000000e+11
"""


def test_falling_gain_gives_the_bandwidth():
    figures = blocks.preamp_figures(spice.measures(FALLING))
    assert figures == {"preamp_gain": pytest.approx(3.179989), "preamp_bw_ghz": pytest.approx(70.36693)}


def test_flat_gain_gives_a_lower_bound_only():
    figures = blocks.preamp_figures(spice.measures(FLAT))
    assert figures == {"preamp_gain": pytest.approx(0.3595527), "preamp_bw_above_ghz": pytest.approx(200.0)}


def test_choice_follows_the_3db_level():
    # 3.18 / sqrt(2) = 2.2486
    assert "preamp_bw_ghz" in blocks.preamp_figures({"gain_dc": 3.18, "gain_min": 2.24, "bw_3db": 7e10})
    assert "preamp_bw_above_ghz" in blocks.preamp_figures({"gain_dc": 3.18, "gain_min": 2.26, "bw_above": 2e11})


@pytest.mark.parametrize("values", [
    {"gain_dc": 3.18, "gain_min": 2.26, "bw_3db": 7e10},
    {"gain_dc": 3.18, "gain_min": 1.12, "bw_above": 2e11},
    {"gain_dc": 3.18, "gain_min": 1.12, "bw_3db": 7e10, "bw_above": 2e11},
])
def test_reading_against_the_deck_choice_fails(values):
    with pytest.raises(spice.SimulationError):
        blocks.preamp_figures(values)


@pytest.mark.parametrize("dropped", ["gain_dc", "gain_min", "bw_3db"])
def test_missing_measure_fails(dropped):
    values = spice.measures(FALLING)
    del values[dropped]
    with pytest.raises(spice.SimulationError):
        blocks.preamp_figures(values)


@pytest.mark.parametrize("name, value", [("gain_dc", math.nan), ("gain_dc", 0.0), ("gain_min", -1.0),
                                         ("bw_3db", math.inf), ("bw_3db", 0.0)])
def test_garbled_measure_fails(name, value):
    values = spice.measures(FALLING)
    values[name] = value
    with pytest.raises(spice.SimulationError):
        blocks.preamp_figures(values)


def test_failed_meas_line_is_not_a_figure():
    log = FALLING.replace("bw_3db              =  7.036693e+10", " meas ac bw_3db when gain=2.248e+00 fall=1 failed!")
    with pytest.raises(spice.SimulationError):
        blocks.preamp_figures(spice.measures(log))
