"""Bit-by-bit superposition of pulses, worst-case and statistical eyes, and agreement with a transistor run."""

from dataclasses import dataclass

import numpy as np
from scipy.signal import fftconvolve
from scipy.stats import norm

from model.preamp import Preamp, linear
from model.pulse import Pulse

# Assumptions of the specification's statistical eye
NOISE_RMS = 1.5e-3
JITTER_RMS = 1e-12
BER = 1e-12

# Voltage bin of the statistical eye, and its phase and jitter grids
BIN = 20e-6
PHASE_STEP = 0.5e-12
PHASE_SPAN = 12e-12
JITTER_SPAN = 8.0


def _bits(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def _pulse(name, value):
    if not isinstance(value, Pulse):
        raise ValueError(f"{name} must be a Pulse, got {type(value).__name__}")
    return value


# Superposition

def superpose(pulse, bits, decided, phase):
    """Output at `phase` after the launch of each decided bit, with every bit's pulse added in.

    bits are the 0/1 bits sent on the UI grid, decided the indices of the bits sampled.
    """
    pulse = _pulse("pulse", pulse)
    bits = _bits("bits", bits)
    decided = np.asarray(decided, dtype=int)
    if decided.ndim != 1 or decided.size == 0 or decided.min() < 0 or decided.max() >= len(bits):
        raise ValueError("decided must index the bits")
    weights = bits.astype(float)
    offsets = pulse.offsets(phase)
    taps = pulse.at(phase + offsets * pulse.ui)
    values = np.full(len(decided), pulse.baseline)
    for offset, tap in zip(offsets, taps):
        source = decided - offset
        inside = (source >= 0) & (source < len(bits))
        values[inside] += tap * weights[source[inside]]
    return values


def waveform(pulse, bits):
    """Output of every bit's pulse added up, on the pulse's own grid from the launch of bit 0."""
    pulse = _pulse("pulse", pulse)
    bits = _bits("bits", bits)
    step = pulse.time[1] - pulse.time[0]
    per_ui = int(round(pulse.ui / step))
    if abs(per_ui * step - pulse.ui) > 1e-3 * step or not np.allclose(np.diff(pulse.time), step, rtol=1e-6, atol=0):
        raise ValueError("a waveform needs a uniform pulse grid that fits a whole number of points in a UI")
    if abs(pulse.time[0]) > step / 2:
        raise ValueError("a waveform needs a pulse that starts at its launch")
    train = np.zeros(len(bits) * per_ui)
    train[::per_ui] = bits
    values = fftconvolve(train, pulse.volts) + pulse.baseline
    return np.arange(len(values)) * step, values


def levels(victim, neighbours, cursor):
    """Lowest one and highest zero at the cursor over every pattern of victim and neighbour bits."""
    victim = _pulse("victim", victim)
    taps = victim.taps(cursor)
    middle = victim.baseline + 0.5 * (taps.main + np.sum(taps.pre) + np.sum(taps.post))
    spread = taps.isi()
    for pulse in neighbours:
        neighbour = _pulse("neighbour", pulse).taps(cursor)
        middle += 0.5 * (neighbour.main + np.sum(neighbour.pre) + np.sum(neighbour.post))
        spread += neighbour.peak()
    return middle + 0.5 * (taps.main - spread), middle - 0.5 * (taps.main - spread)


def worst_case_eye(victim, neighbours, cursor, preamp=None):
    """Peak-distortion eye: main cursor less every other victim cursor and every neighbour cursor.

    With a preamp the pulses are taken at the pads and both levels pass its static curve.
    """
    one, zero = levels(victim, neighbours, cursor)
    if preamp is None:
        return float(one - zero)
    return float(preamp.curve(one) - preamp.curve(zero))


def best_cursor(victim, neighbours=(), step=PHASE_STEP, preamp=None):
    """Phase with the widest peak-distortion eye, searched a UI either side of the pulse peak."""
    peak = victim.peak_time()
    phases = np.arange(max(peak - victim.ui, victim.time[0]), min(peak + victim.ui, victim.time[-1]), step)
    heights = [worst_case_eye(victim, neighbours, phase, preamp) for phase in phases]
    return float(phases[int(np.argmax(heights))])


# Statistical eye

@dataclass(frozen=True)
class StatisticalEye:
    """Height and phase of the widest opening, and the two class edges at every phase scanned."""

    height: float
    phase: float
    noise: float
    jitter: float
    ber: float
    phases: np.ndarray
    ones: np.ndarray
    zeros: np.ndarray


def _spread(taps, bins):
    """Probability over voltage bins of a sum of +-tap/2 terms, each sign equally likely.

    Rows are sampling instants. Each tap is split between its two nearest bins so the mean stays exact.
    """
    rows, width = taps.shape[0], 2 * bins + 1
    pdf = np.zeros((rows, width))
    pdf[:, bins] = 1.0
    for column in range(taps.shape[1]):
        half = 0.5 * taps[:, column] / BIN
        whole = np.floor(half).astype(int)
        fraction = half - whole
        result = np.zeros_like(pdf)
        for row in range(rows):
            for sign in (1, -1):
                for shift, share in ((whole[row], 1 - fraction[row]), (whole[row] + 1, fraction[row])):
                    amount = sign * shift
                    if share == 0:
                        continue
                    if amount >= 0:
                        result[row, amount:] += 0.5 * share * pdf[row, :width - amount]
                    else:
                        result[row, :amount] += 0.5 * share * pdf[row, -amount:]
        pdf = result
    return pdf


def _moved(values, amount):
    shifted = np.zeros_like(values)
    if amount >= 0:
        shifted[amount:] = values[:len(values) - amount]
    else:
        shifted[:amount] = values[-amount:]
    return shifted


def statistical_eye(victim, neighbours=(), noise=NOISE_RMS, jitter=JITTER_RMS, ber=BER, cursor=None, preamp=None,
                    span=PHASE_SPAN):
    """Eye height at the given error rate, each class taken on its own, with random neighbour data.

    Every other victim bit and every neighbour bit is a fair coin. Jitter moves the sampling
    instant with a Gaussian spread, and noise adds at the slicer input. With a preamp the pulses
    are taken at the pads and each level passes its static curve before the noise is added. The
    phase that opens the eye widest near the peak-distortion cursor is kept.
    """
    victim = _pulse("victim", victim)
    neighbours = [_pulse("neighbour", pulse) for pulse in neighbours]
    for name, value in (("noise", noise), ("jitter", jitter), ("ber", ber)):
        if value is None or not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be a finite non-negative number, got {value!r}")
    if not 0 < ber < 0.5:
        raise ValueError(f"ber must lie between 0 and 0.5, got {ber!r}")
    if preamp is not None and not isinstance(preamp, Preamp):
        raise ValueError("preamp must be a Preamp")
    curve = (preamp or linear()).curve
    cursor = best_cursor(victim, neighbours, preamp=preamp) if cursor is None else cursor

    # sampling instants: phases near the cursor, each with its jitter offsets
    phases = cursor + np.arange(-span, span + PHASE_STEP / 2, PHASE_STEP)
    if jitter > 0:
        count = int(np.ceil(JITTER_SPAN * jitter / PHASE_STEP))
        shifts = np.arange(-count, count + 1) * PHASE_STEP
        weights = norm.pdf(shifts / jitter)
        weights /= weights.sum()
    else:
        shifts, weights = np.array([0.0]), np.array([1.0])
    instants = np.unique(np.round((phases[:, None] + shifts[None, :]) / PHASE_STEP).astype(int)) * PHASE_STEP

    # main cursor, the middle between the classes and every other tap at each instant
    mains = victim.at(instants)
    middles = victim.baseline + 0.5 * mains
    columns = []
    for pulse, skip_main in [(victim, True)] + [(pulse, False) for pulse in neighbours]:
        for offset in pulse.offsets(cursor):
            if skip_main and offset == 0:
                continue
            column = pulse.at(instants + offset * pulse.ui)
            middles = middles + 0.5 * column
            if np.abs(column).max() > BIN / 8:
                columns.append(column)
    taps = np.array(columns).T if columns else np.zeros((len(instants), 0))
    reach = np.abs(middles).max() + 0.5 * np.abs(mains).max() + 0.5 * np.abs(taps).sum(axis=1).max()
    bins = int(np.ceil(reach / BIN)) + 4
    spread = _spread(taps, bins)
    pads = (np.arange(2 * bins + 1) - bins) * BIN
    lookup = {int(round(moment / PHASE_STEP)): row for row, moment in enumerate(instants)}

    # output grid and noise
    outputs = curve(pads)
    low, high = outputs.min() - 10 * noise - 2 * BIN, outputs.max() + 10 * noise + 2 * BIN
    edges = np.arange(low, high + BIN, BIN)
    centres = 0.5 * (edges[1:] + edges[:-1])
    kernel = None
    if noise > 0:
        reach_noise = int(np.ceil(8 * noise / BIN))
        kernel = norm.pdf(np.arange(-reach_noise, reach_noise + 1) * BIN / noise)
        kernel /= kernel.sum()

    def tail_edge(mixed, lower):
        density, _ = np.histogram(outputs, bins=edges, weights=mixed)
        if kernel is not None:
            density = np.clip(fftconvolve(density, kernel, mode="same"), 0.0, None)
        if lower:
            return centres[min(int(np.searchsorted(np.cumsum(density), ber * (1 + 1e-9))), len(centres) - 1)]
        index = int(np.searchsorted(np.cumsum(density[::-1]), ber * (1 + 1e-9)))
        return centres[::-1][min(index, len(centres) - 1)]

    upper, lower = [], []
    for phase in phases:
        ones, zeros = np.zeros(len(pads)), np.zeros(len(pads))
        for shift, weight in zip(shifts, weights):
            row = lookup[int(round((phase + shift) / PHASE_STEP))]
            ones += weight * _moved(spread[row], int(round((middles[row] + 0.5 * mains[row]) / BIN)))
            zeros += weight * _moved(spread[row], int(round((middles[row] - 0.5 * mains[row]) / BIN)))
        upper.append(tail_edge(ones, True))
        lower.append(tail_edge(zeros, False))
    upper, lower = np.array(upper), np.array(lower)
    best = int(np.argmax(upper - lower))
    return StatisticalEye(float(upper[best] - lower[best]), float(phases[best]), noise, jitter, ber, phases, upper, lower)


def open_interval(statistical):
    """First and last phase of the opening around the best phase, where the ones' lower edge stays
    above the zeros' upper edge, or None where the eye is closed at the best phase."""
    phases, opening = np.asarray(statistical.phases), np.asarray(statistical.ones) - np.asarray(statistical.zeros)
    if phases.size < 2 or phases.size != opening.size or not np.all(np.isfinite(opening)):
        raise ValueError("open width needs a finite edge at every phase scanned")
    best = int(np.argmin(np.abs(phases - statistical.phase)))
    if opening[best] <= 0:
        return None
    closed = np.flatnonzero(opening <= 0)
    left = closed[closed < best]
    right = closed[closed > best]
    if left.size == 0 or right.size == 0:
        raise ValueError("open width: the eye is still open at the end of the phases scanned")

    # each edge interpolated between the last open and the first closed phase
    def crossing(open_index, closed_index):
        a, b = opening[open_index], opening[closed_index]
        return phases[open_index] + (phases[closed_index] - phases[open_index]) * a / (a - b)

    return float(crossing(left[-1] + 1, left[-1])), float(crossing(right[0] - 1, right[0]))


def open_width(statistical):
    """Width of the opening around the best phase, zero where it is closed there."""
    interval = open_interval(statistical)
    return 0.0 if interval is None else interval[1] - interval[0]


def tallest_window(statistical):
    """Phase of the tallest opening and the distance from it to the nearer closing phase (s).

    A slicer sampled there has the most room against offset and noise, and the nearer closing
    phase bounds how far its instant may wander either way.
    """
    interval = open_interval(statistical)
    if interval is None:
        raise ValueError("tallest window: the eye is closed at its best phase")
    # a flat top (within one bin of the edges' histogram) is taken at its middle, not its first phase
    phases, opening = np.asarray(statistical.phases), np.asarray(statistical.ones) - np.asarray(statistical.zeros)
    best = int(np.argmin(np.abs(phases - statistical.phase)))
    low = opening < opening[best] - BIN
    left = np.flatnonzero(low[:best])
    right = np.flatnonzero(low[best:])
    first = left[-1] + 1 if left.size else 0
    last = best + right[0] - 1 if right.size else len(phases) - 1
    phase = 0.5 * (phases[first] + phases[last])
    return float(phase), float(min(phase - interval[0], interval[1] - phase))


def open_centre(statistical):
    """Middle of the opening around the best phase."""
    interval = open_interval(statistical)
    if interval is None:
        raise ValueError("open centre: the eye is closed at its best phase")
    return 0.5 * (interval[0] + interval[1])


# Agreement with a transistor run

def eye_height(samples, bits):
    samples = np.asarray(samples, dtype=float)
    ones, zeros = samples[bits == 1], samples[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError(f"eye needs both classes: {ones.size} ones and {zeros.size} zeros")
    return float(ones.min() - zeros.max())


def best_phase_eye(time, output, bits, decided, ui, start, stop, step=PHASE_STEP):
    """Phase with the tallest eye of the model's samples of the decided bits, and that eye (V)."""
    best = None
    for phase in np.arange(start, stop, step):
        height = eye_height(np.interp(decided * ui + phase, time, output), bits[decided])
        if best is None or height > best[1]:
            best = (float(phase), height)
    return best


def eye_error_pct(pulse, bits, decided, samples, preamp=None, slicers=None, phases=None):
    """Noiseless model eye on a transistor run's own bits against that run's eye at the slicer input.

    pulse is the victim Pulse at the run's corner (at the pads when a preamp is given, else at the
    slicer input), bits every bit sent (0/1, UI order), decided the index in bits of the bit each
    sample decides, samples the transistor slicer input (V) of those bits. With slicers (the slicer
    of each sample) each slicer is read at its own phase. Nothing of the transistor run goes into
    the model: with phases None each slicer's model phase is the one that opens the model's own
    eye widest, so samples should then be the transistor's at each slicer's best phase. phases
    (one per slicer, seconds after a bit's launch) reads the model where the trained codes sample
    instead, against the transistor samples at their own instants.
    """
    pulse = _pulse("pulse", pulse)
    bits = _bits("bits", bits)
    if preamp is not None and not isinstance(preamp, Preamp):
        raise ValueError("preamp must be a Preamp")
    decided = np.asarray(decided, dtype=int) if decided is not None else None
    if decided is None or decided.ndim != 1 or decided.size < 8:
        raise ValueError("decided must list at least eight bit indices")
    if samples is None:
        raise ValueError("samples are missing")
    samples = np.asarray(samples, dtype=float)
    if samples.shape != decided.shape or not np.all(np.isfinite(samples)):
        raise ValueError(f"samples must be {decided.shape[0]} finite values, got shape {samples.shape}")
    if decided.min() < 0 or decided.max() >= len(bits):
        raise ValueError("decided must index the bits")
    transistor = eye_height(samples, bits[decided])
    if transistor <= 0:
        raise ValueError(f"the transistor eye is closed ({transistor * 1e3:.3g} mV), so no relative error exists")

    if slicers is None:
        slicers = np.zeros(decided.size, dtype=int)
    slicers = np.asarray(slicers)
    if slicers.shape != decided.shape:
        raise ValueError(f"slicers must name the slicer of each of the {decided.size} samples")
    names = np.unique(slicers)
    if phases is not None:
        phases = np.asarray(phases, dtype=float)
        if phases.shape != (int(names.max()) + 1,) or not np.all(np.isfinite(phases)):
            raise ValueError(f"phases must give one finite phase for each of slicers 0 to {names.max()}")

    time, pads = waveform(pulse, bits)
    output = (preamp or linear()).apply(pads, time[1] - time[0])
    model = np.empty_like(samples)
    chosen = []
    for slicer in names:
        mine = slicers == slicer
        if np.count_nonzero(mine) < 8:
            raise ValueError(f"slicer {slicer} has fewer than eight samples")
        if phases is None:
            phase, _ = best_phase_eye(time, output, bits, decided[mine], pulse.ui, pulse.time[0],
                                      pulse.time[-1] - pulse.ui)
        else:
            phase = float(phases[slicer])
        model[mine] = np.interp(decided[mine] * pulse.ui + phase, time, output)
        chosen.append(phase)
    height = eye_height(model, bits[decided])
    figures = {
        "eye_error_pct": 100 * abs(height - transistor) / transistor,
        "model_eye_mv": 1e3 * height,
        "transistor_eye_mv": 1e3 * transistor,
        "model_phase_ps": 1e12 * chosen[0],
    }
    if len(chosen) > 1:
        figures["model_phase_odd_ps"] = 1e12 * chosen[1]
    return figures
