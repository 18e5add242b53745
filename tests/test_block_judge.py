"""The --judge mode of benches/run_block.py against the block table's limits, without simulation."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run_block  # noqa: E402
import spice  # noqa: E402

# cml_driver_dip at ss, as printed with the committed predriver and with its last stages' sizes swapped
CLEAN = {"dip_pct": 2.37554, "swing_pp": 0.267961, "itail_avg": 0.00467195}
REVERSED = {"dip_pct": 96.8391, "swing_pp": 0.271918, "itail_avg": 0.00438746}

SERIALIZER = {"q_bit_errors": 0, "qb_bit_errors": 0, "op_q_qb_diff_mv": 610.0, "q_qb_skew_max": 3e-12}


def test_clean_driver_passes():
    lines, passed = run_block.judged("cml_driver_dip", CLEAN, "ss")
    assert passed
    assert lines == ["pass: cml_driver_dip ss Tail current dip during transitions = 2.376 % (at most 10 %)",
                     "reported: cml_driver_dip ss Differential swing, peak to peak = 268 mV"]


def test_reversed_skew_misses_with_the_fault_text():
    lines, passed = run_block.judged("cml_driver_dip", REVERSED, "ss")
    assert not passed
    assert lines[0].startswith("miss: cml_driver_dip ss Tail current dip during transitions = 96.84 %")


@pytest.mark.parametrize("dip, passed", [(9.9, True), (10.0, True), (10.1, False), (20.0, False)])
def test_dip_limit_edge(dip, passed):
    assert run_block.judged("cml_driver_dip", dict(CLEAN, dip_pct=dip), "ss")[1] is passed


@pytest.mark.parametrize("name", ["q_bit_errors", "qb_bit_errors"])
def test_worst_of_two_figures_in_either_order(name):
    lines, passed = run_block.judged("tx_serializer", dict(SERIALIZER, **{name: 1}), "ff")
    assert not passed
    assert lines[0] == "miss: tx_serializer ff Bit errors at q and qb, 80 bits each = 1 (at most 0)"


@pytest.mark.parametrize("order", [(60.0, 40.0), (40.0, 60.0)])
def test_lower_of_two_trim_ranges_is_held(order):
    values = {"dcc_range_mv_pos_amp146": order[0], "dcc_range_mv_neg_amp146": order[1]}
    lines, _ = run_block.judged("cml2cmos", values, "ss")
    assert "miss: cml2cmos ss Input offset covered by the duty trim, 146 mV clock = 40 mV (at least 45 mV)" in lines


def test_missing_figure_fails():
    values = dict(CLEAN)
    del values["dip_pct"]
    lines, passed = run_block.judged("cml_driver_dip", values, "ss")
    assert not passed
    assert lines[0] == "failed: cml_driver_dip ss Tail current dip during transitions, dip_pct not printed"


def test_missing_reported_figure_fails():
    values = dict(CLEAN)
    del values["swing_pp"]
    assert not run_block.judged("cml_driver_dip", values, "ss")[1]


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_garbled_figure_fails(value):
    lines, passed = run_block.judged("cml_driver_dip", dict(CLEAN, dip_pct=value), "ss")
    assert not passed
    assert lines[0].startswith("failed: ")


def test_garbled_line_is_never_read_as_a_number():
    values = spice.measures("dip_pct = nan\nswing_pp = 2.67961e-01\n")
    assert not run_block.judged("cml_driver_dip", values, "ss")[1]


def test_corner_without_a_limit_fails():
    lines, passed = run_block.judged("cml_driver_dip", CLEAN, "tt")
    assert not passed
    assert lines[-1] == "failed: no row of cml_driver_dip has a limit at tt"


def test_deck_outside_the_table_fails():
    lines, passed = run_block.judged("tx_clock_skew", {"lag": 1.0}, "ss")
    assert not passed
    assert lines == ["failed: tx_clock_skew has no rows in the block table"]


# dff_tspc_park at ss, as printed by the committed flop and by a copy with the y keeper taken out
PARK_KEPT = {"park_q_move_mv": 0.035224, "park_current_na": 26.0528}
PARK_FLOATING = {"park_q_move_mv": 665.155, "park_current_na": 1045.18}


def test_parked_flop_holds_its_bits():
    lines, passed = run_block.judged("dff_tspc_park", PARK_KEPT, "ss")
    assert passed
    assert lines[0] == "pass: dff_tspc_park ss Largest move of q through a 1 us park with the clock high = 0.03522 mV (at most 35 mV)"


def test_floating_y_misses_with_the_fault_text():
    lines, passed = run_block.judged("dff_tspc_park", PARK_FLOATING, "ss")
    assert not passed
    assert lines[0].startswith("miss: dff_tspc_park ss Largest move of q through a 1 us park with the clock high = 665")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("move, passed", [(34.9, True), (35.0, True), (35.1, False)])
def test_park_limit_edge_at_every_corner(corner, move, passed):
    assert run_block.judged("dff_tspc_park", dict(PARK_KEPT, park_q_move_mv=move), corner)[1] is passed


def test_park_without_its_move_fails():
    lines, passed = run_block.judged("dff_tspc_park", {"park_current_na": 26.0528}, "ss")
    assert not passed
    assert lines[0].endswith("park_q_move_mv not printed")
