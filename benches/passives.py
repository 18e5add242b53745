#!/usr/bin/env python3
"""Capacitance of each level, flattened at nominal passives, against the area budget of passives."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ANALOG = Path(__file__).resolve().parent.parent / "analog"

# Budgets in farads. MOS capacitance is about 20 fF/um2, so 50 pF is 2 500 um2.
BUDGETS = {
    "data lane": (("lane_tx", "lane_rx"), 50e-12),
    "group clock": (("clock_tx", "clock_rx"), 200e-12),
}

# Wire and route estimates are parasitics, not area
PARASITIC = re.compile(r"(?i)^c(w|rt)_")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


def subcircuits(texts):
    """Subcircuit bodies and default parameters by lower-case name."""
    found = {}
    for text in texts:
        current = None
        for line in spice.cards(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                if name in found:
                    raise ValueError(f"subcircuit {name} is defined twice")
                defaults = dict(parameter(word) for word in words[2:] if "=" in word)
                current = found[name] = {"lines": [], "defaults": defaults}
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(line)
    return found


def parameter(word):
    name, value = word.split("=", 1)
    return name.lower(), value


def value(text, scope):
    """A SPICE value or brace expression with SI suffixes, the scope's parameters put in."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    elif expression.startswith("'") and expression.endswith("'"):
        expression = expression[1:-1]

    def number(match):
        suffix = (match.group(2) or "").lower()
        return repr(float(match.group(1)) * SUFFIXES.get(suffix, 1.0))

    expression = NUMBER.sub(number, expression)
    names = {name: number for name, number in scope.items()}
    try:
        result = eval(expression, {"__builtins__": {}}, {**names, "ceil": math.ceil, "floor": math.floor})
    except Exception as error:
        raise ValueError(f"can't evaluate {text!r}: {error}") from None
    if not isinstance(result, (int, float)) or not math.isfinite(result):
        raise ValueError(f"{text!r} is not a finite number")
    return float(result)


def capacitance(name, bodies, scope=None, cscale=1.0):
    """Sum of the capacitors of a subcircuit and everything below it, wire estimates left out."""
    key = name.lower()
    if key not in bodies:
        raise ValueError(f"subcircuit {name} is not defined")
    body = bodies[key]
    local = {"cscale": cscale, "rscale": 1.0, "wire": 0.0}
    for parameter_name, text in body["defaults"].items():
        local[parameter_name] = value(text, local)
    local.update(scope or {})
    total = 0.0
    for line in body["lines"]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c" and not PARASITIC.match(words[0]):
            if len(words) < 4:
                raise ValueError(f"{name}: capacitor line {line!r} has no value")
            total += value(words[3], local)
        elif kind == "x":
            child = [word for word in words if "=" not in word][-1]
            given = {key: value(text, local) for key, text in (parameter(word) for word in words if "=" in word)}
            total += capacitance(child, bodies, given, cscale)
    return total


def level_sums(folder=ANALOG):
    bodies = subcircuits(path.read_text() for path in sorted(Path(folder).glob("*.sp")))
    return {level: capacitance(level, bodies) for levels, _ in BUDGETS.values() for level in levels}


def over_budget(sums):
    """Budgets that the levels' sums exceed, as text."""
    failed = []
    for group, (levels, limit) in BUDGETS.items():
        total = sum(sums[level] for level in levels)
        if total > limit:
            failed.append(f"{group} ({' + '.join(levels)}): {1e12 * total:.1f} pF, more than {1e12 * limit:.0f} pF")
    return failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--analog", default=str(ANALOG), help="folder of the netlists")
    args = parser.parse_args()
    sums = level_sums(args.analog)
    for level, farads in sums.items():
        print(f"{level}_pf = {1e12 * farads:.4g}")
    for group, (levels, limit) in BUDGETS.items():
        print(f"{group.replace(' ', '_')}_pf = {1e12 * sum(sums[level] for level in levels):.4g} (at most {1e12 * limit:.0f})")
    failed = over_budget(sums)
    for problem in failed:
        print(f"over budget: {problem}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"passives failed: {error}")
