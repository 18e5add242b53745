"""The lane group's own time line for the lane bench, and its receive path run on the transistor words."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from logic import RTL, BenchError, compile_testbench
import slots

PS = 1e-12
CORE_PS = 1000
CK2_PS = 500
M_SETTLE, M_IDLE, M_ACTIVE, M_REFRESH = 1, 4, 5, 6
LANES = 16

# PRBS7: bit n = bit n-6 ^ bit n-7. A bit belongs to the PRBS where it and the seven before it obey
# the recurrence, and its pattern is the seven-bit window that ends on it.
PRBS7_TAPS = (6, 7)


@dataclass
class Timeline:
    """Events of one lane_group run, in ps from the bench's zero."""

    zero_ps: int
    ck2: np.ndarray            # time, lane 0 byte, gate_en after each ck2 rising edge
    core: np.ndarray           # time, tx_en, rx_en, clock_tx_en, clock_rx_en, mode, send, word, advance
    marks: dict = field(default_factory=dict)

    def slot(self, index):
        """Lane 0's byte launched on ck2 rising edge index (index * 500 ps from zero)."""
        row = index - self.first_slot
        if not 0 <= row < len(self.ck2):
            raise ValueError(f"logic time line: no byte at ck2 slot {index}")
        return int(self.ck2[row, 1])

    @property
    def first_slot(self):
        return int(self.ck2[0, 0] // CK2_PS)

    def changes(self, column, table="core"):
        """(seconds from zero, level) at every change of a column, its level at zero first."""
        rows = self.ck2 if table == "ck2" else self.core
        names = {"core": ("time", "tx_en", "rx_en", "clock_tx_en", "clock_rx_en", "mode", "send", "word", "advance"),
                 "ck2": ("time", "byte", "gate")}[table]
        values = rows[:, names.index(column)]
        times = rows[:, 0]
        before = times <= 0
        start = int(values[before][-1]) if np.any(before) else int(values[0])
        result = [(0.0, start)]
        for time, value in zip(times, values):
            if time > 0 and value != result[-1][1]:
                result.append((time * PS, int(value)))
        return result

    def gate_spans(self):
        """(open, close) of the gates after zero, in seconds, from the gate flop's changes."""
        changes = self.changes("gate", "ck2")
        spans, opened = [], None
        for time, level in changes[1:]:
            if level and opened is None:
                opened = time
            elif not level and opened is not None:
                spans.append((opened, time))
                opened = None
        if opened is not None:
            spans.append((opened, None))
        return spans

    def mode_spans(self, mode):
        """(start, stop) in seconds of every stretch of a mode after zero."""
        spans, start = [], None
        for time, level in self.changes("mode"):
            if level == mode and start is None:
                start = time
            elif level != mode and start is not None:
                spans.append((start, time))
                start = None
        if start is not None:
            spans.append((start, None))
        return spans

    def gated(self):
        """The ck2 rows after zero with the gates open, and the indices of each burst's rows in them."""
        rows = self.ck2[(self.ck2[:, 0] > 0) & (self.ck2[:, 2] == 1)]
        return rows, np.split(np.arange(len(rows)), np.flatnonzero(np.diff(rows[:, 0]) > CK2_PS) + 1)

    def line(self):
        """The bits that go out through the gates after zero, in order, and each one's PRBS7 pattern."""
        gated, _ = self.gated()
        bits = ((gated[:, 1][:, None] >> np.arange(8)) & 1).astype(np.int8).ravel()
        return bits, prbs7_patterns(bits)

    def data_mask(self):
        """Which bits of line() belong to PRBS words (not to idle, flush or framing words).

        A word took the PRBS when the generator advanced in the cycle before the word register
        loaded it. Each burst's bytes are found in the stream of loaded words as they follow one
        another, which holds for either byte order of the gearbox.
        """
        rows = self.core
        words = rows[:, 7]
        prbs = np.zeros(len(rows), bool)
        prbs[1:] = rows[:-1, 8] == 1
        stream = ((words[:, None] >> np.arange(16)) & 1).astype(np.int8).ravel()
        taken = np.repeat(prbs, 16)
        text = stream.tobytes()
        bits, _ = self.line()
        mask = np.zeros(len(bits), bool)
        gated, bursts = self.gated()
        start = 0
        for burst in bursts:
            count = 8 * len(burst)
            # the burst's bits lie in the words loaded from a little before its first byte on
            first = int(np.searchsorted(rows[:, 0], gated[burst[0], 0])) - 4
            place = text.find(bits[start:start + count].tobytes(), max(first, 0) * 16)
            if place < 0 or place > (first + 8) * 16:
                raise ValueError("logic time line: a burst's bytes are not the words the logic loaded")
            mask[start:start + count] = taken[place:place + count]
            start += count
        return mask

    def sent_words(self):
        """Lane 0's words that go out through open gates after zero."""
        return [int(row[7]) for row in self.core if row[0] > 0 and row[6]]


def prbs7_patterns(bits):
    """Pattern (the seven-bit window ending on the bit, 1 to 127) of each bit inside the PRBS, else -1."""
    bits = np.asarray(bits, dtype=np.int64)
    count = len(bits)
    obeys = np.zeros(count, bool)
    if count > 7:
        obeys[7:] = bits[7:] == (bits[1:-6] ^ bits[:-7])
    patterns = np.full(count, -1)
    for index in range(14, count):
        if obeys[index - 7:index + 1].all():
            patterns[index] = int(sum(int(bits[index - offset]) << offset for offset in range(7)))
    return patterns


def build(work, rtl=RTL):
    """Compile the time line testbench on the sources in rtl into work."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    return compile_testbench(rtl, work, "lane_timeline")


def simulate(image, work, name, arguments):
    """One run of the testbench; the text of its time line file."""
    work = Path(work).resolve()
    output = work / f"{name}.txt"
    output.unlink(missing_ok=True)
    with slots.simulator():
        ran = subprocess.run(["vvp", "-n", str(image), f"+timeline={output}", *arguments],
                             capture_output=True, text=True, cwd=work)
    (Path(work) / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or not output.is_file():
        raise BenchError(f"time line run {name} stopped with code {ran.returncode}; see {Path(work) / (name + '.log')}")
    text = output.read_text()
    if not re.search(r"(?m)^end \d+$", text):
        raise BenchError(f"time line run {name} never reached its end; see {output}")
    return text


def parse(text, zero_ps=None, settle_s=None):
    """A Timeline from the time line file. Zero is zero_ps, or else the bench's settle before the first
    gate opening after the group parked in REFRESH (or before REFRESH ends, with no first burst)."""
    ck2, core, marks = [], [], {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "ck2" and len(fields) == 4:
                ck2.append([int(value) for value in fields[1:]])
            elif fields[0] == "core" and len(fields) == 10:
                core.append([int(value) for value in fields[1:]])
            elif fields[0] in ("settled", "idle", "wake_request", "end", "replay_end") and len(fields) == 2:
                marks[fields[0]] = int(fields[1])
            elif fields[0] in ("word", "count", "errors", "locked_at_wake"):
                continue
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"time line line {number} can't be read: {line!r}") from None
    for name in ("settled", "idle", "wake_request", "end"):
        if name not in marks:
            raise BenchError(f"time line has no {name} mark")
    if not ck2 or not core:
        raise BenchError("time line has no ck2 or core events")
    ck2, core = np.array(ck2, dtype=np.int64), np.array(core, dtype=np.int64)

    if zero_ps is None:
        if settle_s is None:
            raise BenchError("time line: neither a zero nor a settle given")
        after = ck2[ck2[:, 0] > marks["settled"]]
        opening = after[np.flatnonzero(after[:, 2] == 1)[:1], 0]
        first = int(opening[0]) if len(opening) and opening[0] < marks["idle"] else None
        if first is None:
            # no first burst: the settle ends as the transmitter turns off
            off = core[(core[:, 0] > marks["settled"]) & (core[:, 1] == 0)]
            if not len(off):
                raise BenchError("time line: the transmitter never turned off after REFRESH")
            first = int(off[0, 0])
        zero_ps = first - int(round(settle_s / PS))
        if zero_ps % CK2_PS or zero_ps < marks["settled"]:
            raise BenchError(f"time line: zero at {zero_ps} ps is off the ck2 grid or before REFRESH")
    ck2[:, 0] -= zero_ps
    core[:, 0] -= zero_ps
    marks = {name: value - zero_ps for name, value in marks.items()}
    return Timeline(zero_ps, ck2, core, marks)


def plan_arguments(first_words, idle_s, refresh_s, refresh_hold_s, run_s):
    """Plusargs of the testbench, in core cycles."""
    cycles = {"first": first_words, "idle": int(round(idle_s / (CORE_PS * PS))),
              "refresh": int(round(refresh_s / (CORE_PS * PS))),
              "refresh_hold": int(round(refresh_hold_s / (CORE_PS * PS))),
              "run": int(np.ceil(run_s / (CORE_PS * PS)))}
    return [f"+{name}={value}" for name, value in cycles.items()]


@dataclass
class Replay:
    """The receive logic of every lane on the transistor words: lane l runs with slip l."""

    words: list                 # per lane: (ps from zero, word, locked)
    counts: list                # per lane: (ps from zero, error counter) at each change
    errors: list                # per lane: error counter at the end
    locked_at_wake: list        # per lane: checker locked when the wake was requested
    locked_at_end: list


def parse_replay(text, zero_ps):
    words = [[] for _ in range(LANES)]
    counts = [[] for _ in range(LANES)]
    errors, at_wake, at_end = [None] * LANES, [None] * LANES, [None] * LANES
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("word", "count", "errors", "locked_at_wake"):
            continue
        try:
            values = [int(value) for value in fields[1:]]
            if fields[0] == "word" and len(values) == 4:
                words[values[1]].append((values[0] - zero_ps, values[2], values[3]))
            elif fields[0] == "count" and len(values) == 3:
                counts[values[1]].append((values[0] - zero_ps, values[2]))
            elif fields[0] == "errors" and len(values) == 3:
                errors[values[0]], at_end[values[0]] = values[1], values[2]
            elif fields[0] == "locked_at_wake" and len(values) == 2:
                at_wake[values[0]] = values[1]
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise BenchError(f"replay line {number} can't be read: {line!r}") from None
    if None in errors or None in at_wake:
        raise BenchError("replay: no error count or lock state for every lane")
    return Replay(words, counts, errors, at_wake, at_end)


def word_file(path, times_s, values):
    """The transistor deserialiser's words for the replay: ps from zero and the byte, q0 in bit 0."""
    times = np.asarray(times_s, float)
    values = np.asarray(values)
    if len(times) == 0 or len(times) != len(values) or np.any(np.diff(times) <= 0):
        raise BenchError("replay: the word clock edges are missing or out of order")
    if np.any((values < 0) | (values > 255)):
        raise BenchError("replay: a byte lies outside 0 to 255")
    Path(path).write_text("".join(f"{int(round(t / PS))} {int(v)}\n" for t, v in zip(times, values)))


def matching_slip(replay, sent, start_ps, max_lag=48):
    """The lane (so the slip) whose words after start_ps best follow the sent words in order, and its
    matched share. A wrong slip of a PRBS7 matches as a word shift, but not across the words that
    are no PRBS."""
    best = (None, -1.0, 0)
    sent = np.array(sent)
    for lane in range(LANES):
        got = np.array([word for time, word, _ in replay.words[lane] if time >= start_ps])
        if len(got) < 16:
            continue
        for lag in range(-max_lag, len(sent) - len(got) + max_lag + 1):
            low, high = max(0, -lag), min(len(got), len(sent) - lag)
            if high - low < 16:
                continue
            share = float(np.mean(got[low:high] == sent[low + lag:high + lag]))
            if share > best[1]:
                best = (lane, share, lag)
    if best[0] is None:
        raise BenchError("replay: no lane received enough words to match")
    return best
