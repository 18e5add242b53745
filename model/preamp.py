"""Preamp as a static tanh curve and one pole, fitted from its pads and its output in a block run."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter


@dataclass(frozen=True)
class Preamp:
    """out = pole(amplitude * tanh(pad / knee) + offset), the pole delayed by `delay`."""

    amplitude: float
    knee: float
    offset: float
    delay: float
    tau: float

    @property
    def gain(self):
        return self.amplitude / self.knee

    def curve(self, pad):
        return self.amplitude * np.tanh(np.asarray(pad, dtype=float) / self.knee) + self.offset

    def apply(self, pad, step):
        """Output waveform for a pad waveform on a uniform grid, starting from its settled first value."""
        level = self.curve(pad)
        if self.delay > 0:
            grid = np.arange(len(level)) * step
            level = np.interp(grid - self.delay, grid, level)
        decay = np.exp(-step / self.tau)
        return lfilter([1 - decay], [1, -decay], level, zi=[level[0] * decay])[0]


IDENTITY_KNEE = 1e3


def linear(gain=1.0):
    """A preamp with no compression and no pole, for a model taken at the slicer input."""
    return Preamp(gain * IDENTITY_KNEE, IDENTITY_KNEE, 0.0, 0.0, 1e-18)


def fit(time, pad, out, start, stop, step=0.25e-12):
    """Curve and pole that carry the pad waveform to the output over [start, stop]."""
    time, pad, out = (np.asarray(values, dtype=float) for values in (time, pad, out))
    if not (time.shape == pad.shape == out.shape) or time.ndim != 1 or len(time) < 4:
        raise ValueError("preamp fit needs matching 1-D time, pad and output waveforms")
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(out))):
        raise ValueError("preamp fit: waveform holds NaN or infinite values")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("preamp fit window lies outside the waveform")
    grid = np.arange(start, stop, step)
    pad_grid, out_grid = np.interp(grid, time, pad), np.interp(grid, time, out)
    span = np.ptp(pad_grid)
    if span <= 0 or np.ptp(out_grid) <= 0:
        raise ValueError("preamp fit: the pads or the output do not move in the window")

    def residual(values):
        return Preamp(*values).apply(pad_grid, step) - out_grid

    # The amplitude and the knee trade against each other, so the fit starts from a few knees
    lower = [1e-3, 1e-3, -0.2, 0.0, 0.1e-12]
    upper = [5.0, 10.0, 0.2, 60e-12, 60e-12]
    result = None
    for share in (0.25, 0.5, 1.0, 2.0):
        knee = share * span
        gain = np.ptp(out_grid) / span
        start_values = [min(gain * knee, 4.0), knee, 0.0, 2e-12, 3e-12]
        trial = least_squares(residual, start_values, bounds=(lower, upper), x_scale=[0.1, 0.05, 0.01, 1e-12, 1e-12])
        if trial.success and (result is None or trial.cost < result.cost):
            result = trial
    if result is None:
        raise ValueError("preamp fit did not converge")
    preamp = Preamp(*result.x)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return preamp, rms
