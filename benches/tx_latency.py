"""The serialiser's latency from a clock release to the first new word at its output, on a short cut
of its block deck."""

import ast
import operator
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "blocks" / "tx_serializer.sp"
UI = 62.5e-12

# The cut starts 24 ps ahead of the ck2_in rising edge at 850 ps of the block deck, whose word
# (1, 0, 0, ...) tells the first new bit from a slot either side of it
EDGE = 844e-12
RELEASE = 24e-12
SHIFT = EDGE - RELEASE

# the enable rises 26 ps into the release edge, as in the block deck, and the run ends past the
# eighth slot at ss with doubled wire
ENABLE_DELAY = 26e-12
STOP = RELEASE + 840e-12

# The tree sends the six bits it held through the park before the word launched at the release
HELD = 6

SAVED = ["v(q)", "v(qb)", "v(ckq)", "v(ckqb)"]

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.USub: operator.neg}


def seconds(token, params):
    """A time of the deck: a number with an optional p or n suffix, or a braced sum of such times and parameters."""
    text = token.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    for name, value in params.items():
        text = re.sub(rf"\b{name}\b", repr(value), text)
    text = re.sub(r"(\d(?:[\d.]*)(?:[eE][-+]?\d+)?)([pn])\b", lambda m: f"({m.group(1)}*{1e-12 if m.group(2) == 'p' else 1e-9!r})",
                  text)

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.operand))
        raise ValueError(f"the deck time {token!r} is not a sum of numbers and parameters")

    try:
        return value(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise ValueError(f"the deck time {token!r} can't be read") from None


def level(token):
    """The logic level of a source value of the deck, 0 or {vdd}."""
    if token.strip() in ("0", "0p"):
        return 0
    if token.strip() == "{vdd}":
        return 1
    raise ValueError(f"the source value {token!r} is neither 0 nor {{vdd}}")


def shifted_pulse(values, params, stop):
    """PWL points of a PULSE source seen from SHIFT on, which must start on one of its flat levels."""
    low, high = values[0], values[1]
    delay, rise, fall, width, period = (seconds(token, params) for token in values[2:7])
    corners = [(0.0, low), (rise, high), (rise + width, high), (rise + width + fall, low)]
    phase = (SHIFT - delay) % period
    if delay > SHIFT:
        raise ValueError("a pulse source starts after the cut")
    if rise <= phase <= rise + width:
        start = high
    elif phase >= rise + width + fall:
        start = low
    else:
        raise ValueError(f"the cut falls on an edge of a pulse source ({1e12 * phase:.1f} ps into its period)")
    points = [(0.0, start)]
    first = delay + np.floor((SHIFT - delay) / period) * period
    for cycle in range(int(np.ceil((stop + period) / period)) + 1):
        for offset, value in corners:
            moment = first + cycle * period + offset - SHIFT
            if 0 < moment <= stop:
                points.append((moment, value))
    return points


def shifted_pwl(values, params, stop):
    """PWL points of a PWL source seen from SHIFT on, which must not cut one of its edges."""
    points = [(seconds(values[index], params), values[index + 1]) for index in range(0, len(values) - 1, 2)]
    if len(values) % 2 or not points:
        raise ValueError("a PWL source has an odd number of values")
    before = [point for point in points if point[0] <= SHIFT]
    after = [point for point in points if point[0] > SHIFT]
    if not before or (after and before[-1][1] != after[0][1] and after[0][0] - SHIFT < 1e-15):
        raise ValueError("a PWL source has no level at the cut")
    if after and before[-1][1] != after[0][1]:
        raise ValueError("the cut falls on an edge of a PWL source")
    return [(0.0, before[-1][1])] + [(moment - SHIFT, value) for moment, value in after if moment - SHIFT <= stop]


def short_deck(text=None):
    """The block deck's netlist with every source seen from SHIFT on, the enable parked from the start and
    released at RELEASE, and a transient that stops past the first new word's second bit. Returns the
    deck and the word launched at the release (d0 first)."""
    text = DECK.read_text() if text is None else text
    netlist = text.split(".tran")[0]
    if netlist == text:
        raise ValueError("the serialiser deck has no .tran")
    params = {}
    for name, value in re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"(?im)^\.param\s+(.*)$", netlist))):
        params[name] = seconds(value, params)
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, word, enables = [], {}, 0
    for line in lines:
        found = re.match(r"(?i)^(V\w+)\s+(\S+)\s+(\S+)\s+(PULSE|PWL)\((.*)\)\s*$", line)
        if not found:
            out.append(line)
            continue
        name, plus, minus, kind, values = found.groups()
        if name.lower() == "ven":
            enables += 1
            points = [(0.0, "0"), (RELEASE + ENABLE_DELAY, "0"), (RELEASE + ENABLE_DELAY + 15e-12, "{vdd}")]
        elif kind.upper() == "PULSE":
            points = shifted_pulse(values.split(), params, STOP)
        else:
            points = shifted_pwl(values.split(), params, STOP)
            data = re.fullmatch(r"(?i)vd(\d)", name)
            if data:
                # the level each data line holds when the release edge's word has settled
                held = [value for moment, value in points if moment <= RELEASE + 150e-12][-1]
                word[int(data.group(1))] = level(held)
        out.append(f"{name} {plus} {minus} PWL(" + " ".join(f"{1e12 * moment:.6g}p {value}" for moment, value in points) + ")")
    if enables != 1 or sorted(word) != list(range(8)):
        raise ValueError(f"the serialiser deck needs one enable Ven and data lines Vd0 to Vd7, found {enables} and {sorted(word)}")
    control = [".options klu trtol=14", f".tran 0.5p {1e12 * STOP:.6g}p", ".control", "run",
               f"write latency.raw {' '.join(SAVED)}", "rusage all", ".endc", ""]
    return "\n".join(out + control), [word[line] for line in range(8)]


def measure_latency(corner, folder, wire="0.15f"):
    """The serialiser's latency (s) from the release edge to the first new word at q, and the run's log."""
    text, word = short_deck()
    folder = Path(folder)
    log = spice.run(spice.deck(text, corner, wire, title="serialiser release latency"), folder, "latency")
    wave = spice.read_raw(folder / "latency.raw")
    latency = measure.release_latency(wave["time"], wave["v(q)"] - wave["v(qb)"], wave["v(ckq)"] - wave["v(ckqb)"],
                                      RELEASE, word, HELD, UI)
    return latency, log
