"""Waveform reductions for the lane bench: bits, alignment, eye, energy, droop and edges."""

import numpy as np

PRBS7_PERIOD = 127


# Input checks

def _array(name, values, ndim=1):
    """Finite float array with the given dimensions (any when ndim is None)."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if ndim is not None and array.ndim != ndim:
        raise ValueError(f"{name} must have {ndim} dimension(s), got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _scalar(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    return number


def _bits(name, values):
    array = _array(name, values)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError("lengths disagree: " + ", ".join(f"{name} {length}" for name, length in lengths.items()))


def _waveform(times, values, name="values"):
    times = _array("times", times)
    values = _array(name, values)
    _same_length(times=times, **{name: values})
    if len(times) < 2:
        raise ValueError("a waveform needs at least two time points")
    if np.any(np.diff(times) < 0):
        raise ValueError("time is not monotonic")
    if times[-1] <= times[0]:
        raise ValueError("time does not advance")
    return times, values


def _window(times, values, t_start, t_stop):
    """Samples inside [t_start, t_stop] with the end points interpolated in."""
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError(f"window is empty: {t_start:g} to {t_stop:g} s")
    if t_start < times[0] or t_stop > times[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s lies outside the waveform "
                         f"({times[0]:g} to {times[-1]:g} s)")
    inside = (times > t_start) & (times < t_stop)
    grid = np.concatenate(([t_start], times[inside], [t_stop]))
    level = np.concatenate(([np.interp(t_start, times, values)], values[inside],
                            [np.interp(t_stop, times, values)]))
    return grid, level


def _integral(times, values, t_start, t_stop):
    grid, level = _window(times, values, t_start, t_stop)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))), grid[-1] - grid[0]


# Bits

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits. The first seven bits are the seed, most significant bit first."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"count must be a non-negative integer, got {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 1 <= seed <= 0x7F:
        raise ValueError(f"seed must be an integer from 1 to 127, got {seed!r}")
    bits = np.empty(count, dtype=np.int8)
    state = int(seed)
    for index in range(count):
        bits[index] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def sample(times, values, at):
    """Values linearly interpolated at the instants `at`."""
    times, values = _waveform(times, values)
    if at is None:
        raise ValueError("sampling instants are missing")
    instants = np.asarray(at, dtype=float)
    if instants.size == 0:
        raise ValueError("no sampling instants")
    if not np.all(np.isfinite(instants)):
        raise ValueError("sampling instants hold NaN or infinite values")
    outside = (instants < times[0]) | (instants > times[-1])
    if np.any(outside):
        first = instants[outside].flat[0]
        raise ValueError(f"{np.count_nonzero(outside)} sampling instant(s) outside the waveform, "
                         f"first at {first:g} s ({times[0]:g} to {times[-1]:g} s)")
    return np.interp(instants, times, values)


def words_to_bits(words, order=None):
    """Flat bit stream from rows of q0..q7, taking the columns in `order` (q0 first by default)."""
    words = _array("words", words, ndim=2)
    if not np.all((words == 0) | (words == 1)):
        raise ValueError("words must hold only 0 and 1")
    columns = words.shape[1]
    if order is None:
        order = range(columns)
    order = list(order)
    if sorted(order) != list(range(columns)):
        raise ValueError(f"order {order} is not a permutation of the {columns} columns")
    return words[:, order].astype(np.int8).reshape(-1)


def digitise(levels, vdd):
    """Logic bits from voltages. Anything from 30% to 70% of vdd is undecided and raises."""
    levels = _array("levels", levels)
    vdd = _scalar("vdd", vdd)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd:g}")
    low = levels < 0.3 * vdd
    high = levels > 0.7 * vdd
    undecided = ~(low | high)
    if np.any(undecided):
        index = int(np.flatnonzero(undecided)[0])
        raise ValueError(f"{np.count_nonzero(undecided)} level(s) undecided, first at index {index} "
                         f"({levels[index]:.4g} V with vdd {vdd:g} V)")
    return high.astype(np.int8)


def align(received, sent, max_lag, min_overlap=PRBS7_PERIOD):
    """Lag (0..max_lag) at which received[i] best matches sent[i + lag], and the errors there.

    Every received bit with a partner in sent is compared, so the overlap is the whole received
    array whenever sent reaches len(received) + max_lag bits. Every lag must overlap by at least
    min_overlap bits.
    """
    received = _bits("received", received)
    sent = _bits("sent", sent)
    if isinstance(max_lag, bool) or not isinstance(max_lag, (int, np.integer)) or max_lag < 0:
        raise ValueError(f"max_lag must be a non-negative integer, got {max_lag!r}")
    if max_lag >= PRBS7_PERIOD:
        raise ValueError(f"max_lag {max_lag} reaches a whole PRBS7 period, so the lag is not unique")
    overlaps = np.minimum(len(received), len(sent) - np.arange(max_lag + 1))
    if overlaps.min() < min_overlap:
        raise ValueError(f"overlap at lag {int(np.argmin(overlaps))} is {max(int(overlaps.min()), 0)} bits, "
                         f"shorter than the {min_overlap}-bit minimum")

    errors = np.array([np.count_nonzero(received[:count] != sent[lag:lag + count])
                       for lag, count in enumerate(overlaps)])
    rates = errors / overlaps
    ranked = np.argsort(rates, kind="stable")
    best = int(ranked[0])

    # A wrong lag of a PRBS leaves about half the bits in error. A runner-up within a quarter of
    # the bits means the stream is too garbled, or the lag range spans a whole period, to place it.
    if max_lag > 0:
        runner = int(ranked[1])
        if rates[runner] - rates[best] <= 0.25:
            raise ValueError(f"alignment is not unique: lag {best} has {errors[best]} errors in "
                             f"{overlaps[best]} bits and lag {runner} has {errors[runner]} in {overlaps[runner]}")
    return best, int(errors[best])


def first_good_bit(enable_time, bit_times, correct, ui):
    """UI from enable to the sampling instant of the first bit after which every bit is correct."""
    enable_time = _scalar("enable_time", enable_time)
    ui = _scalar("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui:g}")
    bit_times = _array("bit_times", bit_times)
    correct = _bits("correct", correct).astype(bool)
    _same_length(bit_times=bit_times, correct=correct)
    if np.any(np.diff(bit_times) <= 0):
        raise ValueError("bit_times must increase")
    if not correct[-1]:
        raise ValueError("the last compared bit is wrong, so there is no good run")

    wrong = np.flatnonzero(~correct)
    first = int(wrong[-1]) + 1 if len(wrong) else 0
    if bit_times[first] < enable_time:
        raise ValueError(f"first good bit at {bit_times[first]:g} s precedes enable at {enable_time:g} s")
    return float((bit_times[first] - enable_time) / ui)


# Eye

def eye_height(samples, bits):
    """Inner opening min(ones) - max(zeros), negative when the eye is closed."""
    samples = _array("samples", samples)
    bits = _bits("bits", bits)
    _same_length(samples=samples, bits=bits)
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError(f"eye needs both classes: {ones.size} ones and {zeros.size} zeros")
    return float(ones.min() - zeros.max())


def eye_scan(times, diff, bit_times, bits, offsets):
    """Eye height with each timing offset added to bit_times."""
    times, diff = _waveform(times, diff, "diff")
    bit_times = _array("bit_times", bit_times)
    bits = _bits("bits", bits)
    _same_length(bit_times=bit_times, bits=bits)
    offsets = _array("offsets", offsets)
    return np.array([eye_height(sample(times, diff, bit_times + offset), bits) for offset in offsets])


def best_phase(offsets, heights):
    """Centre of the widest run of offsets whose eye height is within 1% of the best.

    A closed eye gives the phase where it is least closed.
    """
    offsets = _array("offsets", offsets)
    heights = _array("heights", heights)
    _same_length(offsets=offsets, heights=heights)
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must increase")
    top = heights.max()

    near = heights >= top - 0.01 * abs(top)
    edges = np.diff(np.concatenate(([0], near.astype(np.int8), [0])))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1) - 1
    runs = sorted(zip(starts, stops), key=lambda run: (offsets[run[1]] - offsets[run[0]],
                                                       heights[run[0]:run[1] + 1].max()))
    start, stop = runs[-1]
    return float(0.5 * (offsets[start] + offsets[stop]))


# Supply

def energy_per_bit(times, currents, volts, t_start, t_stop, bit_rate):
    """Joules a bit from the sum over supplies of v*i (i positive out of the supply)."""
    times = _array("times", times)
    currents = np.atleast_2d(_array("currents", currents, ndim=2 if np.ndim(currents) == 2 else 1))
    supplies, points = currents.shape
    if points != len(times):
        raise ValueError(f"currents have {points} points, times {len(times)}")

    # Volts per supply, either constants or waveforms on the same grid
    volts = _array("volts", volts, ndim=None)
    if volts.ndim == 0:
        volts = np.full((supplies, 1), float(volts))
    elif volts.ndim == 1 and len(volts) == supplies:
        volts = volts[:, np.newaxis]
    elif volts.ndim == 1 and supplies == 1 and len(volts) == points:
        volts = volts[np.newaxis, :]
    elif volts.shape != currents.shape:
        raise ValueError(f"volts of shape {volts.shape} do not match {supplies} supply current(s) "
                         f"of {points} points")
    bit_rate = _scalar("bit_rate", bit_rate)
    if bit_rate <= 0:
        raise ValueError(f"bit_rate must be positive, got {bit_rate:g}")

    times, power = _waveform(times, np.sum(volts * currents, axis=0), "power")
    energy, span = _integral(times, power, t_start, t_stop)
    if energy <= 0:
        raise ValueError(f"supplies delivered {energy:.4g} J in the window. ngspice reports source "
                         "current into the positive node, which must be negated here.")
    return energy / (span * bit_rate)


def average(times, values, t_start, t_stop):
    """Time average over [t_start, t_stop] on a non-uniform grid."""
    times, values = _waveform(times, values)
    total, span = _integral(times, values, t_start, t_stop)
    return total / span


def droop(times, v, t_start, t_stop, reference):
    """Reference minus the lowest voltage in the window."""
    times, v = _waveform(times, v, "v")
    reference = _scalar("reference", reference)
    _, level = _window(times, v, t_start, t_stop)
    return float(reference - level.min())


def idle_percent(idle_current, active_current):
    """Idle current as a percentage of active current."""
    idle_current = _scalar("idle_current", idle_current)
    active_current = _scalar("active_current", active_current)
    if active_current <= 0:
        raise ValueError(f"active current must be positive, got {active_current:g} A")
    if idle_current <= 0:
        raise ValueError(f"idle current must be positive, got {idle_current:g} A")
    return 100.0 * idle_current / active_current


# Edges

def _states(times, v, threshold, t_start, t_stop):
    """Window and a per-sample logic state (+1 high, -1 low) with 10% hysteresis."""
    times, v = _waveform(times, v, "v")
    threshold = _scalar("threshold", threshold)
    if threshold == 0:
        raise ValueError("threshold must be non-zero, because the hysteresis is a share of it")
    grid, level = _window(times, v, t_start, t_stop)
    band = 0.05 * abs(threshold)
    state = np.where(level >= threshold + band, 1, np.where(level <= threshold - band, -1, 0))
    if state[0] == 0:
        state[0] = 1 if level[0] >= threshold else -1

    # Hold the last decided state through the band
    decided = np.where(state != 0, np.arange(len(state)), 0)
    state = state[np.maximum.accumulate(decided)]
    return grid, level, threshold, state


def count_edges(times, v, threshold, t_start, t_stop):
    """Rising and falling crossings of threshold in the window, trip points 5% of it either side."""
    _, _, _, state = _states(times, v, threshold, t_start, t_stop)
    step = np.diff(state)
    return int(np.count_nonzero(step > 0)), int(np.count_nonzero(step < 0))


def edge_times(times, v, threshold, direction, t_start, t_stop):
    """Interpolated threshold crossings in one direction ('rising' or 'falling')."""
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be 'rising' or 'falling', got {direction!r}")
    grid, level, threshold, state = _states(times, v, threshold, t_start, t_stop)
    sign = 1 if direction == "rising" else -1
    confirmed = np.flatnonzero(sign * np.diff(state) > 0)

    # The instant is the last threshold crossing before the signal left the band, not the band exit
    above = level >= threshold
    if sign > 0:
        crossing = np.flatnonzero(~above[:-1] & above[1:])
    else:
        crossing = np.flatnonzero(above[:-1] & ~above[1:])
    index = crossing[np.searchsorted(crossing, confirmed, side="right") - 1]
    before, after = level[index], level[index + 1]
    fraction = (threshold - before) / (after - before)
    return grid[index] + fraction * (grid[index + 1] - grid[index])


def sampling_shift(instants, slicers, period, early, settled):
    """Largest shift of an early sampling instant from its slicer's settled phase, signed, in seconds.

    Each slicer keeps its own phase on the clock period, so the even-to-odd spacing does not count.
    """
    instants = _array("instants", instants)
    slicers = _array("slicers", slicers)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    early = np.asarray(early)
    settled = np.asarray(settled)
    if early.dtype != bool or settled.dtype != bool:
        raise ValueError("early and settled must be boolean masks")
    _same_length(instants=instants, slicers=slicers, early=early, settled=settled)
    if np.any(early & settled):
        raise ValueError("an instant is both early and settled")

    worst = 0.0
    for slicer in np.unique(slicers):
        mine = slicers == slicer
        if not np.any(mine & early) or np.count_nonzero(mine & settled) < 4:
            raise ValueError(f"slicer {slicer:g} needs early instants and at least four settled ones")
        angle = 2 * np.pi * instants / period
        reference = np.angle(np.mean(np.exp(1j * angle[mine & settled])))
        shift = (np.mod(angle[mine & early] - reference + np.pi, 2 * np.pi) - np.pi) * period / (2 * np.pi)
        largest = shift[np.argmax(np.abs(shift))]
        if abs(largest) > abs(worst):
            worst = float(largest)
    return worst


def edge_delays(instants, edges, nominal, period):
    """Delay of each sampling instant of one slicer from the forwarded clock edge that made it, in seconds.

    The edge of an instant is the one nearest to the instant less the nominal delay, and
    consecutive instants must take consecutive edges, so a missing or extra edge on either side
    fails instead of pairing the rest with the wrong edges. Returns the delays and the edges taken.
    """
    instants = _array("instants", instants)
    edges = _array("edges", edges)
    nominal = _scalar("nominal", nominal)
    period = _scalar("period", period)
    if period <= 0 or nominal <= 0:
        raise ValueError(f"period and nominal delay must be positive, got {period} and {nominal}")
    if np.any(np.diff(instants) <= 0) or np.any(np.diff(edges) <= 0):
        raise ValueError("instants and edges must rise")
    target = instants - nominal
    after = np.clip(np.searchsorted(edges, target), 1, len(edges) - 1)
    taken = np.where(np.abs(edges[after] - target) < np.abs(edges[after - 1] - target), after, after - 1)
    if np.any(np.abs(edges[taken] - target) > period / 2):
        raise ValueError("an instant has no forwarded edge within half a period of its nominal delay")
    if np.any(np.diff(taken) != np.round(np.diff(instants) / period)):
        raise ValueError("instants and forwarded edges do not pair one to one")
    return instants - edges[taken], edges[taken]


def delay_shift(delays, early, settled):
    """Largest change of an early delay from the median settled delay, signed, in seconds."""
    delays = _array("delays", delays)
    early = np.asarray(early)
    settled = np.asarray(settled)
    if early.dtype != bool or settled.dtype != bool:
        raise ValueError("early and settled must be boolean masks")
    _same_length(delays=delays, early=early, settled=settled)
    if np.any(early & settled):
        raise ValueError("an instant is both early and settled")
    if not np.any(early) or np.count_nonzero(settled) < 4:
        raise ValueError("the shift needs early delays and at least four settled ones")
    shift = delays[early] - np.median(delays[settled])
    return float(shift[np.argmax(np.abs(shift))])


def grid_phase(edges, period, name="edges"):
    """Circular mean of the edges' phases on a grid of the given period, in [0, period)."""
    edges = _array(name, edges)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    if edges.size < 2:
        raise ValueError(f"{name}: {edges.size} edges, a phase needs at least two")
    vector = np.mean(np.exp(2j * np.pi * edges / period))
    if abs(vector) < 0.5:
        raise ValueError(f"{name}: the edges do not sit on one phase of a {1e12 * period:.1f} ps grid")
    return float(np.mod(np.angle(vector) / (2 * np.pi) * period, period))


def clock_lags(times, data, clock, ui, t_start, t_stop):
    """How late a forwarded clock's rising and falling crossings come against the data's crossings,
    each folded into [-ui/2, ui/2).

    The data crossings of both directions set the data's grid (their mean phase on the UI grid);
    the clock's rising and falling crossings are each taken on the same grid. Both are
    differential signals that cross zero.
    """
    ui = _scalar("ui", ui)
    found = {}
    for name, signal in (("data", data), ("clock", clock)):
        grid, signal = _waveform(times, signal, name)
        # edge_times takes its hysteresis as a share of the threshold: zero is lifted to 0.1 V,
        # so the band is 5 mV either side
        for direction in ("rising", "falling"):
            found[name, direction] = edge_times(grid, signal + 0.1, 0.1, direction, t_start, t_stop)
    data_phase = grid_phase(np.concatenate((found["data", "rising"], found["data", "falling"])), ui, "data crossings")
    lags = []
    for direction in ("rising", "falling"):
        phase = grid_phase(found["clock", direction], ui, f"clock {direction} crossings")
        lags.append(float(np.mod(phase - data_phase + ui / 2, ui) - ui / 2))
    return tuple(lags)


def regular_train(edges, period, count=4):
    """The edges from the first one that the next count edges follow at one period each, within a quarter period.

    A lone crossing ahead of a clock's first edge, as a driver turning on can make, is dropped.
    """
    edges = _array("edges", edges)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    regular = np.abs(np.diff(edges) - period) < period / 4
    for index in range(len(edges) - count):
        if np.all(regular[index:index + count]):
            return edges[index:]
    raise ValueError(f"no {count + 1} edges in a row one period apart")


# Slicer and serialiser timing

def _zero_crossings(times, signal, t_start, t_stop):
    """Rising and falling zero crossings of a differential signal, 5 mV of hysteresis either side."""
    times, signal = _waveform(times, signal, "signal")
    # edge_times takes its hysteresis as a share of the threshold, so zero is lifted to 0.1 V
    return {direction: edge_times(times, signal + 0.1, 0.1, direction, t_start, t_stop)
            for direction in ("rising", "falling")}


def aperture(times, signal, clocks, outputs, vdd, period, t_start, t_stop):
    """How long before its clock's rising crossing each slicer takes its input, from an input whose
    zero crossings walk across the clock edges, and the mean over the slicers (s, positive when the
    slicer samples ahead of the edge).

    Each rising clock edge is paired with the input's nearest zero crossing, within a quarter
    period. A decision that takes the level after the crossing means that the crossing came before
    the slicer's instant, so the instant lies between the latest crossing that was taken and the
    earliest one that was not, and its lead on the edge is the middle of that gap. The decision of
    an edge is read 0.9 of a period after it (0.95 where still undecided). A decision still
    undecided lies on the flip and is left out.
    """
    times, signal = _waveform(times, signal, "signal")
    vdd = _scalar("vdd", vdd)
    period = _scalar("period", period)
    if vdd <= 0 or period <= 0:
        raise ValueError(f"vdd and period must be positive, got {vdd} and {period}")
    if clocks is None or outputs is None or len(clocks) != len(outputs) or len(clocks) == 0:
        raise ValueError("aperture needs one output for each slicer clock")
    crossings = _zero_crossings(times, signal, t_start, t_stop)
    every = np.sort(np.concatenate(list(crossings.values())))
    if every.size < 2:
        raise ValueError("aperture: the input does not cross zero in the window")
    rising = set(crossings["rising"].tolist())

    leads = []
    for clock, output in zip(clocks, outputs):
        _, clock = _waveform(times, clock, "clock")
        _, output = _waveform(times, output, "output")
        edges = edge_times(times, clock, vdd / 2, "rising", t_start, t_stop - 0.95 * period)
        nearest = every[np.argmin(np.abs(every[None, :] - edges[:, None]), axis=1)] if edges.size else edges
        paired = np.abs(edges - nearest) < period / 4
        edges, nearest = edges[paired], nearest[paired]
        if edges.size < 2:
            raise ValueError(f"aperture: {edges.size} clock edges with an input crossing near them")
        levels = sample(times, output, edges + 0.9 * period)
        undecided = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
        if np.any(undecided):
            levels[undecided] = sample(times, output, edges[undecided] + 0.95 * period)
        decided = (levels < 0.3 * vdd) | (levels > 0.7 * vdd)
        after = np.array([crossing in rising for crossing in nearest])
        taken = (levels > 0.5 * vdd) == after
        lead = (edges - nearest)[decided]
        taken = taken[decided]
        if not np.any(taken) or np.all(taken):
            raise ValueError("aperture: the decisions do not flip across the sweep, so it misses the instant")
        latest_missed, earliest_taken = lead[~taken].max(), lead[taken].min()
        if latest_missed >= earliest_taken:
            raise ValueError(f"aperture: decisions flip more than once, a crossing {1e12 * latest_missed:.2f} ps "
                             f"ahead of the edge missed and one {1e12 * earliest_taken:.2f} ps ahead taken")
        leads.append(0.5 * (latest_missed + earliest_taken))
    return float(np.mean(leads)), [float(lead) for lead in leads]


def release_latency(times, data, clock, release, word, held, ui):
    """Time from a clock release to the start of the first new word at a serialiser's output (s).

    Slots are counted on the forwarded-clock replica, whose first crossing after the release
    opens slot 0. The tree first sends the `held` bits it kept through the park, so the word
    launched at the release must fill slots held and held + 1 with its first two bits, which
    must differ. The output's crossing between them, less a UI, is the word's start. Both data
    and clock are differential.
    """
    times, data = _waveform(times, data, "data")
    _, clock = _waveform(times, clock, "clock")
    release = _scalar("release", release)
    ui = _scalar("ui", ui)
    word = _bits("word", word)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if isinstance(held, bool) or not isinstance(held, (int, np.integer)) or held < 0:
        raise ValueError(f"held must be a non-negative whole number of slots, got {held!r}")
    if word.size < 2 or word[0] == word[1]:
        raise ValueError("the released word's first two bits must differ")
    ticks = np.sort(np.concatenate(list(_zero_crossings(times, clock, release, times[-1]).values())))
    if ticks.size < held + 2 or ticks[held + 1] + ui / 2 > times[-1]:
        raise ValueError(f"{ticks.size} clock crossings after the release, slot {held + 1} needs {held + 2} "
                         "and half a UI after the last")
    if np.any(np.abs(np.diff(ticks[:held + 2]) - ui) > ui / 4):
        raise ValueError("the clock replica does not cross once a UI after the release")
    found = np.sort(np.concatenate(list(_zero_crossings(times, data, release, times[-1]).values())))
    near = found[np.abs(found - ticks[held + 1]) < ui / 4]
    if near.size != 1:
        raise ValueError(f"{near.size} data crossings at the start of slot {held + 1}, expected one")
    levels = (sample(times, data, ticks[held:held + 2] + ui / 2) > 0).astype(np.int8)
    if not np.array_equal(levels, word[:2]):
        raise ValueError(f"slots {held} and {held + 1} carry {levels.tolist()}, not the word's first bits "
                         f"{word[:2].tolist()}")
    return float(near[0] - ui - release)
