"""Wake envelope of the driver (tail current, swing, common mode and supply) and the first good bit."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit
from scipy.stats import norm

from model import eye
from model.preamp import linear
from model.pulse import Pulse

PRBS_SEED = 0x7F

# The restore step is over once the tail current has reached this share of its settled value
RESTORED = 0.9


@dataclass(frozen=True)
class Envelope:
    """Swing factor 1 - step * exp(-t / tau) for a bit launched t after enable, zero before the restore."""

    tau: float
    step: float
    restore: float
    swing_error: float
    tail_current: float
    swing: float
    cm_error: float
    droop: float

    def scale(self, after_enable):
        after_enable = np.asarray(after_enable, dtype=float)
        return np.where(after_enable >= self.restore, _decay(np.clip(after_enable, 0, None), self.step, self.tau), 0.0)


def _checked(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 4 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a finite 1-D waveform")
    if length is not None and len(array) != length:
        raise ValueError(f"{name} has {len(array)} points, time {length}")
    return array


def _decay(moment, step, tau):
    return 1 - step * np.exp(-moment / tau)


def fit(time, diff, tail, common_mode, supply, wake_time, release, ui, span):
    """Envelope from a wake run, fitted to the tail current from the end of its restore step.

    The swing at the pads follows the tail current, so the fit also scales the released bits.
    The swing of each 2 UI run after the release is checked against it.
    """
    time = _checked("time", time)
    diff, tail, common_mode, supply = (_checked(name, values, len(time)) for name, values in
                                       (("diff", diff), ("tail", tail), ("common mode", common_mode), ("supply", supply)))
    if not time[0] < wake_time < release < wake_time + span <= time[-1] + 1e-15:
        raise ValueError("wake, release and span do not fit in the run")
    stop = wake_time + span
    settled = (time >= stop - span / 3) & (time <= stop)
    tail_final = float(np.mean(tail[settled]))
    if tail_final <= 0:
        raise ValueError(f"no tail current after the wake ({tail_final:.3g} A)")

    # tail current, averaged a UI at a time from the end of the restore step
    ratio = tail / tail_final
    after = time >= wake_time
    if not np.any(ratio[after] >= RESTORED):
        raise ValueError("the tail current never comes back after the wake")
    restored = time[after][np.argmax(ratio[after] >= RESTORED)]
    centres, means = [], []
    for start in np.arange(restored, stop - ui, ui):
        inside = (time >= start) & (time < start + ui)
        if np.count_nonzero(inside) >= 2:
            centres.append(start + ui / 2 - wake_time)
            means.append(np.mean(ratio[inside]))
    centres, means = np.array(centres), np.array(means)
    if len(centres) < 8:
        raise ValueError("too few points after the wake to fit the tail current")
    try:
        (tail_step, tau_ps), _ = curve_fit(_decay, centres * 1e12, means, p0=(0.1, 100.0),
                                           bounds=([-2.0, 1.0], [2.0, 20e3]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"the tail current after the wake can't be fitted: {error}") from None
    tau = tau_ps * 1e-12

    # swing at the extreme of each 2 UI run after the release, as a share of the settled swing
    moments, levels = [], []
    for start in np.arange(release, stop - 2 * ui, 2 * ui):
        inside = (time >= start) & (time < start + 2 * ui)
        if np.count_nonzero(inside) < 2:
            continue
        piece = diff[inside]
        index = int(np.argmax(piece)) if abs(piece.max()) > abs(piece.min()) else int(np.argmin(piece))
        moments.append(time[inside][index] - wake_time)
        levels.append(piece[index])
    moments, levels = np.array(moments), np.array(levels)
    if len(levels) < 8 or np.all(levels > 0) or np.all(levels < 0):
        raise ValueError("the released data did not swing the pads")
    late = moments >= moments[-1] - span / 3
    highs, lows = levels[late & (levels > 0)], levels[late & (levels < 0)]
    if highs.size == 0 or lows.size == 0:
        raise ValueError("the settled swing has no high or no low level")
    swing = float(np.mean(highs) - np.mean(lows))
    shares = np.where(levels > 0, levels / np.mean(highs), levels / np.mean(lows))
    swing_error = float(np.abs(shares - _decay(moments, tail_step, tau)).max())

    common = common_mode[(time >= release) & (time < release + 4 * ui)]
    cm_error = float(np.mean(common) - np.mean(common_mode[settled]))
    before = (time >= wake_time - 2e-9) & (time < wake_time)
    droop = float(np.mean(supply[before]) - supply[(time >= wake_time) & (time <= stop)].min())
    return Envelope(tau, float(tail_step), float(restored - wake_time), swing_error, tail_final, swing, cm_error, droop)


def prbs7(count, seed=PRBS_SEED):
    """PRBS7 (x^7 + x^6 + 1), seed bits first, as the lane's logic sends it."""
    bits, state = np.empty(count, dtype=np.int8), seed
    for index in range(count):
        bits[index] = (state >> 6) & 1
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


def first_launch(release_ui, ui, latency, launch_delay):
    """Time from enable to the launch of the first new bit, on the pulses' time base (s).

    The clock is released release_ui after enable, the serialiser puts the word launched at the
    release on the driver input latency later, and a pulse's time runs from its launch, which the
    pulse deck's bench source makes launch_delay ahead of the driver input.
    """
    return release_ui * ui + latency - launch_delay


def first_good_bit(envelope, victim, neighbours, cursor, ui, launch, aperture=0.0, preamp=None, count=64,
                   noise=eye.NOISE_RMS, ber=eye.BER):
    """UI from enable to the slicer's instant of the first bit after which every PRBS7 bit clears the noise margin.

    The first new bit is launched `launch` after enable (first_launch) and one follows each UI.
    Slots before it carry parked zeros, and each bit's pulse carries the envelope at its launch,
    so the driver adds nothing before enable. The neighbours add their worst case. A bit is
    judged at the cursor, and the slicer's instant is its clock edge, an aperture (s, positive
    when the slicer samples ahead of the edge) after the moment it samples.
    """
    if not isinstance(envelope, Envelope):
        raise ValueError("envelope must be an Envelope")
    if not isinstance(victim, Pulse):
        raise ValueError("victim must be a Pulse")
    for name, value in (("launch", launch), ("aperture", aperture), ("cursor", cursor)):
        if value is None or not np.isfinite(value):
            raise ValueError(f"{name} must be a finite time, got {value!r}")
    if launch < 0:
        raise ValueError(f"the first bit can't launch before enable ({launch:g} s)")
    curve = (preamp or linear()).curve
    parked = int(np.ceil(launch / ui - 1e-9))
    bits = np.concatenate([np.zeros(parked, dtype=np.int8), prbs7(count)])
    symbols = 2.0 * bits - 1
    weights = envelope.scale(launch + (np.arange(len(bits)) - parked) * ui)
    offsets = victim.offsets(cursor)
    halves = 0.5 * victim.at(cursor + offsets * ui)
    middle = victim.baseline + np.sum(halves)
    crosstalk = 0.0
    for pulse in neighbours:
        taps = pulse.taps(cursor)
        middle += 0.5 * (taps.main + np.sum(taps.pre) + np.sum(taps.post))
        crosstalk += 0.5 * taps.peak()
    margin = norm.isf(ber) * noise
    threshold = curve(middle)
    good = []
    for slot in range(parked, len(bits)):
        level = middle + sum(half * symbols[slot - offset] * weights[slot - offset]
                             for offset, half in zip(offsets, halves) if 0 <= slot - offset < len(bits))
        worst = curve(level - symbols[slot] * crosstalk)
        good.append(symbols[slot] * (worst - threshold) > margin)
    good = np.array(good)
    if not good[-1]:
        raise ValueError("the settled bits do not clear the noise margin, so there is no first good bit")
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if len(bad) else 0
    return (launch + first * ui + cursor + aperture) / ui
