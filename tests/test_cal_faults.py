"""Known-answer and bad-input tests of the calibration fault Monte Carlo."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cal_faults  # noqa: E402

# a sigma of half the range puts 4.550% of slicers beyond it either side (2 sigma, two-sided)
TAIL_2_SIGMA = 0.0455003
LANE_2_SIGMA = 1 - (1 - TAIL_2_SIGMA) ** 2
GROUP_2_SIGMA = 1 - (1 - LANE_2_SIGMA) ** 16


def test_rates_at_two_sigma():
    lanes, groups = cal_faults.draw_faults(50.0, 100.0, draws=20_000)
    assert lanes / (20_000 * 16) == pytest.approx(LANE_2_SIGMA, rel=0.03)
    assert groups / 20_000 == pytest.approx(GROUP_2_SIGMA, rel=0.03)
    assert cal_faults.lane_rate(50.0, 100.0) == pytest.approx(LANE_2_SIGMA, rel=1e-5)


def test_rates_at_three_sigma():
    # 0.270% of slicers, so 0.540% of lanes and 8.3% of groups
    lanes, groups = cal_faults.draw_faults(40.0, 120.0, draws=20_000)
    assert lanes / (20_000 * 16) == pytest.approx(1 - (1 - 0.0026998) ** 2, rel=0.08)
    assert groups / 20_000 == pytest.approx(1 - (1 - 0.0026998) ** 32, rel=0.08)


@pytest.mark.parametrize("sigma, range_mv", [(25.0, 100.0), (100.0, 100.0), (50.0, 50.0), (50.0, 200.0)])
def test_sigma_or_range_off_by_two_is_caught(sigma, range_mv):
    lanes, _ = cal_faults.draw_faults(sigma, range_mv, draws=20_000)
    assert abs(lanes / (20_000 * 16) - LANE_2_SIGMA) > 0.3 * LANE_2_SIGMA


def test_draws_repeat_with_the_seed():
    assert cal_faults.draw_faults(40.0, 100.0, draws=5000) == cal_faults.draw_faults(40.0, 100.0, draws=5000)
    assert cal_faults.draw_faults(40.0, 100.0, draws=5000, seed=7) != cal_faults.draw_faults(40.0, 100.0, draws=5000)


def test_sigma_and_its_bound():
    offsets = [-30.0, -10.0, 10.0, 30.0]
    assert cal_faults.sample_sigma(offsets) == pytest.approx(math.sqrt(2000.0 / 3))
    # chi-square 5% point of 7 degrees of freedom is 2.1673
    assert cal_faults.sigma_bound(20.0, 7) == pytest.approx(20.0 * math.sqrt(7 / 2.16735), rel=1e-4)
    assert cal_faults.sigma_bound(20.0, 15) == pytest.approx(20.0 * math.sqrt(15 / 7.26094), rel=1e-4)


def test_poisson_bound():
    assert cal_faults.poisson_upper(0, 16_000) == pytest.approx(2.99573 / 16_000, rel=1e-4)
    assert cal_faults.poisson_upper(3, 1000) == pytest.approx(7.75366 / 1000, rel=1e-4)
    assert cal_faults.poisson_upper(10, 10) == 1.0


def test_figures_of_sixteen_offsets():
    offsets = list(np.linspace(-45.0, 45.0, 16))
    sigma = float(np.std(offsets, ddof=1))
    figures = cal_faults.fault_figures(offsets, 2 * sigma, 8, draws=20_000)
    assert figures["cal_fault_sigma_mv"] == pytest.approx(sigma)
    assert figures["cal_fault_sigma_bound_mv"] == pytest.approx(sigma * math.sqrt(7 / 2.16735), rel=1e-4)
    assert figures["cal_fault_rate_lane"] == pytest.approx(LANE_2_SIGMA, rel=0.03)
    assert figures["cal_fault_rate_group"] == pytest.approx(GROUP_2_SIGMA, rel=0.03)
    assert figures["cal_fault_rate_lane_bound"] > 2 * figures["cal_fault_rate_lane"]
    assert figures["cal_fault_rate_lane_upper"] > figures["cal_fault_rate_lane"]


def test_no_fault_drawn_gives_the_poisson_bound():
    figures = cal_faults.fault_figures([-1.0, 1.0, -2.0, 2.0], 100.0, 2, draws=1000)
    assert figures["cal_fault_rate_lane"] == 0 and figures["cal_fault_rate_group"] == 0
    assert figures["cal_fault_rate_lane_upper"] == pytest.approx(2.99573 / 16_000, rel=1e-4)
    assert figures["cal_fault_rate_group_upper"] == pytest.approx(2.99573 / 1000, rel=1e-4)


@pytest.mark.parametrize("offsets, range_mv, seeds, draws", [
    ([1.0, 2.0, float("nan"), 3.0], 100.0, 2, 1000),
    ([5.0], 100.0, 2, 1000),
    ([], 100.0, 2, 1000),
    ([4.0, 4.0, 4.0], 100.0, 2, 1000),
    ([-3.0, 3.0], 0.0, 2, 1000),
    ([-3.0, 3.0], float("nan"), 2, 1000),
    ([-3.0, 3.0], 100.0, 1, 1000),
    ([-3.0, 3.0], 100.0, 2, 999),
    ([-3.0, 3.0], 100.0, 2.0, 1000),
])
def test_bad_input_fails(offsets, range_mv, seeds, draws):
    with pytest.raises(ValueError):
        cal_faults.fault_figures(offsets, range_mv, seeds, draws)


@pytest.mark.parametrize("count, trials", [(-1, 10), (3, 0), (11, 10)])
def test_bad_counts_fail(count, trials):
    with pytest.raises(ValueError):
        cal_faults.poisson_upper(count, trials)
