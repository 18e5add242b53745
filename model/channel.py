"""Channels as scikit-rf networks from the stripline RLGC, and the ladder pulse checked against S21."""

import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
import stripline  # noqa: E402

# Largest difference between the ngspice ladder pulse and the FFT of the same ladder's S21, share of the peak
LADDER_TOLERANCE = 0.02


@lru_cache(maxsize=None)
def ladder_values():
    return stripline.ladder_values()


def network(name, f, ladder=False, pads=True):
    """Eight-port network of a committed channel; the ladder as the deck holds it, or the distributed line."""
    length, sections = stripline.deck_figures(name)
    return stripline.network(f, length, pads, sections if ladder else None, values=ladder_values() if ladder else None)


def sdd21(name, f, ladder=False):
    return stripline.sdd21(network(name, f, ladder))


def pulse(name, ladder=False):
    """Far-end differential response to the 1 V test pulse, by FFT of the channel's S21 with pads."""
    length, sections = stripline.deck_figures(name)
    if ladder:
        return stripline.pulse_response(length, sections, values=ladder_values())
    return stripline.pulse_response(length)


def pulse_error(time, volts, reference_time, reference):
    """Largest difference of a pulse from a reference over the reference's span, as a share of its peak."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    reference_time, reference = np.asarray(reference_time, dtype=float), np.asarray(reference, dtype=float)
    if time.shape != volts.shape or reference_time.shape != reference.shape or len(time) < 2 or len(reference) < 2:
        raise ValueError("pulses need matching time and volts arrays")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(reference))):
        raise ValueError("pulse holds NaN or infinite values")
    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("the pulses do not overlap in time")
    peak = np.abs(reference[inside]).max()
    if peak <= 0:
        raise ValueError("the reference pulse is zero")
    return float(np.abs(np.interp(reference_time[inside], time, volts) - reference[inside]).max() / peak)


def ladder_check(name, folder, tolerance=LADDER_TOLERANCE):
    """ngspice pulse of the committed ladder against the FFT of its S21 and of the distributed line's."""
    sim_time, sim_volts = stripline.simulate_pulse(name, folder)
    ladder_time, ladder_volts = pulse(name, ladder=True)
    line_time, line_volts = pulse(name)
    figures = {
        "error_pct": 100 * pulse_error(sim_time, sim_volts, ladder_time, ladder_volts),
        "line_error_pct": 100 * pulse_error(sim_time, sim_volts, line_time, line_volts),
        "loss_db": float(-20 * np.log10(np.abs(sdd21(name, [stripline.F_LOSS])[0]))),
    }
    if figures["error_pct"] > 100 * tolerance:
        raise ValueError(f"{name}: the ngspice ladder pulse is {figures['error_pct']:.2f}% of its peak away from "
                         f"the FFT of its S21 (limit {100 * tolerance:g}%)")
    return figures
