"""Known-answer and bad-input tests of the seeded mismatch draws and the spread figures over the seeds."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402


# sigma and bound

def test_sigma_and_chi_square_bound_of_eight_values():
    values = {f"s{index}": value for index, value in enumerate([1, -1, 3, -3, 1, -1, 3, -3])}
    sigma, bound = mismatch.sigma_bound(values)
    assert sigma == pytest.approx(np.sqrt(40 / 7))
    # chi-square 5% point with 7 degrees of freedom is 2.1673
    assert bound == pytest.approx(sigma * np.sqrt(7 / 2.16735), rel=1e-4)


def test_sigma_scales_with_the_values():
    values = {"a": 0.5, "b": 2.0, "c": -1.0}
    doubled = {name: 2 * value for name, value in values.items()}
    assert mismatch.sigma_bound(doubled)[0] == pytest.approx(2 * mismatch.sigma_bound(values)[0])


@pytest.mark.parametrize("values", [None, {}, {"a": 1.0}, {"a": 1.0, "b": np.nan}, {"a": 1.0, "b": None}])
def test_sigma_refuses_too_few_or_bad_values(values):
    with pytest.raises(ValueError):
        mismatch.sigma_bound(values)


# worst

@pytest.mark.parametrize("values, expected", [
    ({"s1": -9.1, "s2": 5.0}, ("s1", -9.1)),
    ({"s2": 5.0, "s1": -9.1}, ("s1", -9.1)),
    ({"s1": 9.1, "s2": -5.0}, ("s1", 9.1)),
    ({"s2": -5.0, "s1": 9.1}, ("s1", 9.1)),
    ({"s1": 2.0, "s2": -3.0, "s3": 1.0}, ("s2", -3.0)),
])
def test_worst_is_the_largest_magnitude(values, expected):
    assert mismatch.worst(values) == expected


@pytest.mark.parametrize("values", [{}, None, {"s1": np.nan}, {"s1": 1.0, "s2": float("nan")}, {"s1": None}])
def test_worst_of_bad_values_fails(values):
    with pytest.raises(ValueError):
        mismatch.worst(values)


# draws

CELL = """* a test cell
.subckt pair a b vdd vss
Nin_p x a s vss nmos_lvt nfin=8 l=20n $ input
Nin_n y b s vss nmos_lvt nfin=96 l=20n
Nlong z a vdd vdd pmos_lvt nfin=2 l=40n
R1 x vdd {1k*rscale}
.ends pair
.subckt other a vss
Nx a a vss vss nmos_lvt nfin=1 l=20n
.ends other
"""


class SigmaOnly:
    """Stands in for a generator: every draw is its own sigma."""

    def normal(self, mean, sigma):
        return mean + sigma


def test_mismatch_sigma_follows_fins_and_length():
    text, draws = mismatch.with_mismatch(CELL, "pair", "pair_x", SigmaOnly())
    assert draws["Nin_p"] == pytest.approx(30e-3 / np.sqrt(8), rel=1e-9)
    assert draws["Nin_n"] == pytest.approx(30e-3 / np.sqrt(96), rel=1e-9)
    assert draws["Nlong"] == pytest.approx(15e-3, rel=1e-9)
    assert ".subckt pair_x a b vdd vss" in text
    assert "Nx" not in text and "R1 x vdd {1k*rscale}" in text
    assert "nfin=8 l=20n delvtrand=1.060660e-02 $ input" in text


def test_nominal_copy_has_no_mismatch():
    text, draws = mismatch.with_mismatch(CELL, "pair", "pair_x", None)
    assert draws == {}
    assert ".subckt pair_x a b vdd vss" in text and "delvtrand" not in text
    assert "Nin_n y b s vss nmos_lvt nfin=96 l=20n" in text
    with pytest.raises(ValueError):
        mismatch.with_mismatch(".subckt empty a\nR1 a 0 1k\n.ends empty\n", "empty", "copy", None)


def test_mismatch_draws_repeat_with_the_seed():
    first = mismatch.with_mismatch(CELL, "pair", "pair_x", np.random.default_rng(3))[1]
    again = mismatch.with_mismatch(CELL, "pair", "pair_x", np.random.default_rng(3))[1]
    other = mismatch.with_mismatch(CELL, "pair", "pair_x", np.random.default_rng(4))[1]
    assert first == again
    assert first != other


@pytest.mark.parametrize("text, name", [
    (CELL, "missing"),
    (CELL.replace("nfin=96 ", ""), "pair"),
    (CELL.replace("nfin=8 l=20n", "nfin=8 l=20n delvtrand=0.01"), "pair"),
    (".subckt empty a\nR1 a 0 1k\n.ends empty\n", "empty"),
    (CELL.replace("R1 x vdd {1k*rscale}", "X1 x vss other"), "pair"),
])
def test_bad_cells_fail(text, name):
    with pytest.raises(ValueError):
        mismatch.with_mismatch(text, name, "copy", SigmaOnly())


def test_copies_draw_in_order_from_one_seed():
    text, count = mismatch.mismatched_copies(CELL, [("pair", "pair_a"), ("other", "other_b")], 5)
    rng = np.random.default_rng(5)
    first = mismatch.with_mismatch(CELL, "pair", "pair_a", rng)
    second = mismatch.with_mismatch(CELL, "other", "other_b", rng)
    assert text == first[0] + second[0]
    assert count == 4
    swapped = mismatch.mismatched_copies(CELL, [("other", "other_b"), ("pair", "pair_a")], 5)[0]
    assert swapped != second[0] + first[0]


def test_nominal_copies_draw_nothing():
    text, count = mismatch.mismatched_copies(CELL, [("pair", "pair_a"), ("other", "other_b")], None)
    assert count == 0 and "delvtrand" not in text
    assert ".subckt pair_a" in text and ".subckt other_b" in text
    with pytest.raises(ValueError):
        mismatch.mismatched_copies(CELL, [("pair", "pair_a"), ("missing", "missing_b")], 5)
