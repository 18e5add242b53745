"""Calibration fault rate of a 16-lane group from the slicer offsets measured on mismatch seeds."""

import argparse
import math
import sys

import numpy as np
from scipy import stats

LANES = 16
SLICERS = 2
DRAWS = 100_000
LEAST_DRAWS = 1000
SEED = 20_261
CONFIDENCE = 0.95


def sample_sigma(offsets_mv):
    """Sample standard deviation of the measured offsets (mV), two of them at least."""
    values = np.asarray(offsets_mv, float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("a sigma needs two offsets at least")
    if not np.all(np.isfinite(values)):
        raise ValueError("the offsets hold NaN or infinite values")
    sigma = float(np.std(values, ddof=1))
    if not sigma > 0:
        raise ValueError("the offsets do not spread")
    return sigma


def sigma_bound(sigma_mv, freedom, confidence=CONFIDENCE):
    """One-sided upper confidence bound on a sigma estimated with the given degrees of freedom."""
    if isinstance(freedom, bool) or not isinstance(freedom, int) or freedom < 1:
        raise ValueError(f"degrees of freedom must be a whole number from 1, not {freedom!r}")
    if not np.isfinite(sigma_mv) or not sigma_mv > 0:
        raise ValueError(f"sigma must be above zero, not {sigma_mv!r}")
    return float(sigma_mv * math.sqrt(freedom / stats.chi2.ppf(1 - confidence, freedom)))


def poisson_upper(count, trials, confidence=CONFIDENCE):
    """One-sided upper confidence bound on a rate from count events in trials (3.0 / trials for none), at most 1."""
    if count < 0 or trials < 1 or count > trials:
        raise ValueError(f"{count} events in {trials} trials")
    return min(1.0, float(stats.chi2.ppf(confidence, 2 * (count + 1)) / 2 / trials))


def draw_faults(sigma_mv, range_mv, draws=DRAWS, seed=SEED):
    """Lanes and groups in fault over draws of sixteen lanes of two slicers.

    The slicers are drawn independently, although the two of a lane share a preamp. Independent
    draws fault a lane at least as often as correlated ones, so the rate errs high.
    """
    if not np.isfinite(sigma_mv) or not sigma_mv > 0:
        raise ValueError(f"sigma must be above zero, not {sigma_mv!r}")
    if not np.isfinite(range_mv) or not range_mv > 0:
        raise ValueError(f"the trim range must be above zero, not {range_mv!r}")
    if isinstance(draws, bool) or not isinstance(draws, int) or draws < LEAST_DRAWS:
        raise ValueError(f"at least {LEAST_DRAWS} draws, not {draws!r}")
    rng = np.random.default_rng(seed)
    faulted = np.zeros(draws, int)
    # in blocks, to keep the draws within a few tens of MB
    for first in range(0, draws, 20_000):
        count = min(20_000, draws - first)
        offsets = rng.normal(0.0, sigma_mv, (count, LANES, SLICERS))
        faulted[first:first + count] = np.any(np.abs(offsets) > range_mv, axis=2).sum(axis=1)
    return int(faulted.sum()), int(np.count_nonzero(faulted))


def lane_rate(sigma_mv, range_mv):
    """Closed form of the lane rate: either of two independent normal slicers beyond +-range."""
    tail = math.erfc(range_mv / (sigma_mv * math.sqrt(2)))
    return 1 - (1 - tail) ** SLICERS


def fault_figures(offsets_mv, range_mv, seeds, draws=DRAWS, seed=SEED):
    """Fault rates per lane and per group at the offsets' sample sigma and at its upper bound.

    The bound takes one degree of freedom a seed less one, not a slicer, because the two slicers
    of a seed share the preamp's draw.
    """
    if isinstance(seeds, bool) or not isinstance(seeds, int) or seeds < 2:
        raise ValueError(f"a sigma bound needs two seeds at least, not {seeds!r}")
    sigma = sample_sigma(offsets_mv)
    bound = sigma_bound(sigma, seeds - 1)
    figures = {"cal_fault_sigma_mv": sigma, "cal_fault_sigma_bound_mv": bound, "cal_fault_range_mv": range_mv,
               "cal_fault_draws": draws}
    for suffix, value in (("", sigma), ("_bound", bound)):
        lanes, groups = draw_faults(value, range_mv, draws, seed)
        figures[f"cal_fault_rate_lane{suffix}"] = lanes / (draws * LANES)
        figures[f"cal_fault_rate_lane{suffix}_upper"] = poisson_upper(lanes, draws * LANES)
        figures[f"cal_fault_rate_group{suffix}"] = groups / draws
        figures[f"cal_fault_rate_group{suffix}_upper"] = poisson_upper(groups, draws)
        figures[f"cal_fault_rate_lane{suffix}_closed"] = lane_rate(value, range_mv)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range-mv", type=float, required=True, help="trim range either side at the slicer input")
    parser.add_argument("--seeds", type=int, required=True, help="mismatch seeds the offsets come from")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("offsets_mv", type=float, nargs="+", help="measured offsets at the slicer input")
    args = parser.parse_args()
    try:
        figures = fault_figures(args.offsets_mv, args.range_mv, args.seeds, args.draws)
    except ValueError as error:
        sys.exit(f"calibration faults: {error}")
    for key, value in figures.items():
        print(f"{key} = {value if isinstance(value, int) else f'{value:.4g}'}")


if __name__ == "__main__":
    main()
