"""First forwarded clock edges after a park, by superposing the channel's pulse."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import channel  # noqa: E402

UI = 62.5e-12
HISTORY_UI = 800
CLOCK_UI = 40
JUDGED_EDGES = 12
LEVELS = (1.0, 0.75, 0.6, 0.5, 0.4)
PARKED_UI = (4, 8)


def _pulse(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 4:
        raise ValueError("the pulse needs matching 1-D time and volts arrays")
    if not np.all(np.isfinite(volts)):
        raise ValueError("the pulse holds NaN or infinite values")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step[0]:
        raise ValueError("the pulse needs a uniform time step")
    per_ui = UI / step[0]
    if abs(per_ui - round(per_ui)) > 1e-6:
        raise ValueError("the pulse's time step must divide a UI")
    return time, volts, step[0], int(round(per_ui))


def waveform(volts, per_ui, levels):
    """The line for one level a UI, each slot a copy of the 1 UI pulse scaled by its level."""
    out = np.zeros(len(volts) + len(levels) * per_ui)
    for slot, level in enumerate(levels):
        if level:
            out[slot * per_ui:slot * per_ui + len(volts)] += level * volts
    return out


def crossings(wave, step):
    """Zero crossings, linearly interpolated; a sample at exactly zero counts as positive."""
    side = wave >= 0
    index = np.nonzero(side[:-1] != side[1:])[0]
    return (index - wave[index] / (wave[index + 1] - wave[index])) * step


def clock_levels(history):
    """The history, then the clock with its first edge falling."""
    return list(history) + [-1.0 if slot % 2 == 0 else 1.0 for slot in range(CLOCK_UI)]


def edge_errors(time, volts, park_level, parked_ui, history_ui=HISTORY_UI, edges=JUDGED_EDGES):
    """Each of the first forwarded edges against its settled instant, seconds.

    The line is off, then parked at park_level (a share of the full differential) for parked_ui,
    then runs. The settled instants come from the same clock with no start.
    """
    time, volts, step, per_ui = _pulse(time, volts)
    if not 0 <= parked_ui <= history_ui:
        raise ValueError("the park must fit inside the history")
    delay = time[np.argmax(np.abs(volts))] - time[0]
    periodic = [1.0 if (slot + history_ui) % 2 else -1.0 for slot in range(history_ui)]
    settled = crossings(waveform(volts, per_ui, clock_levels(periodic)), step)
    start = history_ui * UI + delay
    settled = settled[(settled > start - UI) & (settled < start + (edges - 1) * UI)]
    if len(settled) != edges:
        raise ValueError(f"{len(settled)} settled edges in the judged span, expected {edges}")
    history = [0.0] * (history_ui - parked_ui) + [park_level] * parked_ui
    found = crossings(waveform(volts, per_ui, clock_levels(history)), step)
    errors = []
    for instant in settled:
        near = found[np.abs(found - instant) < UI / 2]
        if len(near) != 1:
            raise ValueError(f"{len(near)} crossings within half a UI of a settled edge")
        errors.append(near[0] - instant)
    return np.array(errors)


def worst(errors):
    """The error furthest from zero, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no finite edge errors")
    return float(errors[np.argmax(np.abs(errors))])


def table(names=("channel_7db", "channel_2db"), levels=LEVELS, parked=PARKED_UI):
    rows = []
    for name in names:
        time, volts = channel.pulse(name)
        for parked_ui in parked:
            for level in levels:
                errors = edge_errors(time, volts, level, parked_ui)
                rows.append((name, parked_ui, level, worst(errors), errors))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.parse_args()
    for name, parked_ui, level, largest, errors in table():
        first = " ".join(f"{value * 1e12:+.1f}" for value in errors[:4])
        print(f"{name} parked {parked_ui} UI at {level:.2f}: worst {largest * 1e12:+.1f} ps "
              f"({largest / UI:+.3f} UI), first edges {first} ps")


if __name__ == "__main__":
    main()
