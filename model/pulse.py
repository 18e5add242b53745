"""Pulse responses taken from block runs, and their cursors."""

from dataclasses import dataclass

import numpy as np

STEP = 0.25e-12

# The baseline is read over this stretch just before the pulse is launched
BASELINE = (200e-12, 10e-12)


@dataclass(frozen=True)
class Taps:
    main: float
    pre: np.ndarray
    post: np.ndarray

    def isi(self):
        return float(np.sum(np.abs(self.pre)) + np.sum(np.abs(self.post)))

    def peak(self):
        return abs(self.main) + self.isi()


@dataclass(frozen=True)
class Pulse:
    """Response to a lone one against a background of zeros, less that background.

    Time runs from the launch of the bit at the driver input (or the neighbour source), on a
    uniform grid. A lone one therefore lifts the output by `volts` above `baseline`.
    """

    time: np.ndarray
    volts: np.ndarray
    ui: float
    baseline: float = 0.0
    launch: float = 0.0

    def __post_init__(self):
        time = np.asarray(self.time, dtype=float)
        volts = np.asarray(self.volts, dtype=float)
        if time.ndim != 1 or time.shape != volts.shape or len(time) < 4:
            raise ValueError(f"a pulse needs matching 1-D time and volts, got {time.shape} and {volts.shape}")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
            raise ValueError("pulse holds NaN or infinite values")
        if np.any(np.diff(time) <= 0):
            raise ValueError("pulse time must increase")
        if not self.ui > 0:
            raise ValueError(f"ui must be positive, got {self.ui!r}")
        object.__setattr__(self, "time", time)
        object.__setattr__(self, "volts", volts)

    @property
    def span(self):
        return float(self.time[-1] - self.time[0])

    def at(self, moments):
        """Volts at the given times, zero outside the recorded span."""
        return np.interp(moments, self.time, self.volts, left=0.0, right=0.0)

    def peak_time(self):
        return float(self.time[np.argmax(self.volts)])

    def offsets(self, cursor):
        """Whole UIs from the cursor that still fall inside the recorded span."""
        first = int(np.ceil((self.time[0] - cursor) / self.ui - 1e-9))
        last = int(np.floor((self.time[-1] - cursor) / self.ui + 1e-9))
        return np.arange(first, last + 1)

    def taps(self, cursor):
        """Cursor samples: main at `cursor`, then pre-cursors (nearest first) and post-cursors."""
        offsets = self.offsets(cursor)
        values = self.at(cursor + offsets * self.ui)
        return Taps(float(values[offsets == 0][0]) if np.any(offsets == 0) else 0.0,
                    values[offsets < 0][::-1], values[offsets > 0])

    def scaled(self, factor):
        return Pulse(self.time, self.volts * factor, self.ui, self.baseline * factor, self.launch)


def extract(time, wave, launch, span, ui, main=True, step=STEP):
    """Pulse from a waveform that carries one lone one launched at `launch`, read for `span` after it."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise ValueError("waveform time and values must be matching 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("waveform time is not monotonic")
    if launch - BASELINE[0] < time[0] or launch + span > time[-1]:
        raise ValueError(f"pulse window {launch - BASELINE[0]:g} to {launch + span:g} s lies outside the "
                         f"waveform ({time[0]:g} to {time[-1]:g} s)")
    before = (time >= launch - BASELINE[0]) & (time <= launch - BASELINE[1])
    if np.count_nonzero(before) < 2:
        raise ValueError("too few points before the pulse to read its baseline")
    grid = np.arange(0.0, span, step)
    baseline = float(np.mean(np.interp(launch - np.linspace(*BASELINE, 41), time, wave)))
    volts = np.interp(launch + grid, time, wave) - baseline
    pulse = Pulse(grid, volts, ui, baseline, launch)
    if main and volts.max() <= 4 * max(abs(volts.min()), abs(volts[-1]), 1e-6):
        raise ValueError(f"no pulse found after {launch:g} s (peak {volts.max():.3g} V, "
                         f"undershoot {volts.min():.3g} V, tail {volts[-1]:.3g} V)")
    return pulse
