"""Wire and route estimates follow the wire setting, and the nominal netlists keep their capacitance."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import parasitics  # noqa: E402
import spice  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "capacitor_nodes_tt.txt"


@pytest.fixture(scope="module")
def tables():
    return {wire: {name: parasitics.node_table(text, wire) for name, text in parasitics.deck_texts(wire)}
            for wire in ("0.15f", "0.30f")}


def test_nominal_table_is_unchanged():
    kept = [line for line in TABLE.read_text().splitlines() if not line.startswith("#")]
    assert parasitics.table_lines("0.15f") == kept


def test_doubled_wire_doubles_every_wire_and_route_estimate(tables):
    single, double = tables["0.15f"], tables["0.30f"]
    assert single.keys() == double.keys()
    for deck in single:
        assert single[deck].keys() == double[deck].keys()
        for net, (total, wire) in single[deck].items():
            total2, wire2 = double[deck][net]
            assert wire2 == pytest.approx(2 * wire, rel=1e-9, abs=1e-24), (deck, net)
            assert total2 - wire2 == pytest.approx(total - wire, rel=1e-9, abs=1e-24), (deck, net)


def test_route_estimates_of_the_lane_follow_the_wire(tables):
    single, double = tables["0.15f"]["lane"], tables["0.30f"]["lane"]
    for net in ("dp", "dn", "ck_e", "ck_o"):
        assert single[("lane_rx", net)] == pytest.approx((1e-15, 1e-15))
        assert double[("lane_rx", net)] == pytest.approx((2e-15, 2e-15))
    # fifteen deskew inputs of 0.5 fF are gate capacitance and stay, the 20 fF of group route doubles
    assert single[("top", "ck16")] == pytest.approx((27.5e-15, 20e-15))
    assert double[("top", "ck16")] == pytest.approx((47.5e-15, 40e-15))


def test_route_estimate_typed_as_a_number_is_refused():
    text = spice.deck("crt_dp dp 0 1f\n", "tt", "0.15f", levels=[])
    with pytest.raises(ValueError, match="crt_dp"):
        parasitics.node_table(text, "0.15f")


def test_route_factor():
    assert spice.route_factor("0.15f") == 1.0
    assert spice.route_factor("0.30f") == 2.0
    assert spice.route_factor("0.3f") == 2.0
    assert spice.route_factor("0.075f") == 0.5
    assert ".param route=2\n" in spice.deck("", "tt", "0.30f", levels=[])
    for garbled in ("wide", "", "0", "-0.15f"):
        with pytest.raises(ValueError):
            spice.route_factor(garbled)
