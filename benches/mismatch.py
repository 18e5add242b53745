"""Fixed mismatch seeds, threshold draws on subcircuit copies, and the spread figures of a seeded run."""

import re

import numpy as np
from scipy import stats

import spice

# Fixed mismatch draws, each printed by its name
SEEDS = [("s1", 1), ("s2", 2), ("s3", 3), ("s4", 4), ("s5", 5), ("s6", 6), ("s7", 7), ("s8", 8)]

# Threshold sigma of a device with nfin = 1 and l = 20 nm
SIGMA_UNIT = 30e-3
L_UNIT = 20e-9

CONFIDENCE = 0.95


# Netlist text

def subcircuit(text, name):
    found = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*", text)
    if not found:
        raise ValueError(f"subcircuit {name} is not in the netlist")
    return found.group(0)


def value_of(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word.strip().lower())
    if not found:
        raise ValueError(f"cannot read {word!r} as a number")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def device_call(words):
    """True for an instance of one of the kit's devices through its junction wrapper."""
    called = [word for word in words if "=" not in word]
    return words[0][0] in "xX" and called[-1].lower() in spice.WRAPPERS


# Draws

def with_mismatch(text, name, new_name, rng):
    """A renamed copy of one subcircuit with delvtrand on every device; returns the text and the draws.

    Without a generator (rng None) the copy keeps its devices as drawn and the draws are empty.
    """
    body = subcircuit(text, name)
    lines = re.sub(r"\n\+", " ", body).splitlines()
    out, draws, devices = [], {}, 0
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            line = re.sub(rf"(?i)(\.subckt\s+){name}\b", rf"\g<1>{new_name}", line)
        elif words and words[0][0] in "xX" and not device_call(words):
            raise ValueError(f"{name}: instance {words[0]} would keep its devices free of mismatch")
        elif words and (words[0][0] in "nN" or device_call(words)):
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "nfin" not in parameters or "l" not in parameters:
                raise ValueError(f"{name}: device {words[0]} has no nfin or l")
            if "delvtrand" in parameters:
                raise ValueError(f"{name}: device {words[0]} already carries delvtrand")
            devices += 1
            if rng is None:
                out.append(line)
                continue
            sigma = SIGMA_UNIT / np.sqrt(value_of(parameters["nfin"]) * value_of(parameters["l"]) / L_UNIT)
            shift = float(rng.normal(0.0, sigma))
            draws[words[0]] = shift
            code, _, comment = line.partition("$")
            line = f"{code.rstrip()} delvtrand={shift:.6e}" + (f" ${comment}" if comment else "")
        out.append(line)
    if not devices:
        raise ValueError(f"subcircuit {name} has no devices")
    return "\n".join(out) + "\n", draws


def mismatched_copies(netlist, cells, seed):
    """Copies of the cells, each (name, new name), drawn in order from one seed, or free of mismatch
    when seed is None; returns the text and the number of devices drawn."""
    rng = None if seed is None else np.random.default_rng(seed)
    text, count = "", 0
    for name, new_name in cells:
        copy, draws = with_mismatch(netlist, name, new_name, rng)
        text += copy
        count += len(draws)
    return text, count


# Spread over the seeds

def worst(values):
    """Name and value of the largest magnitude in a {name: value} map."""
    if not values:
        raise ValueError("no values to pick a worst from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")
    name = max(values, key=lambda key: abs(values[key]))
    return name, float(values[name])


def sigma_bound(values, confidence=CONFIDENCE):
    """Sample sigma of {name: value} and its one-sided chi-square upper bound at the confidence given."""
    if not values or len(values) < 2:
        raise ValueError("a sigma needs at least two values")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence {confidence!r} is not between 0 and 1")
    numbers = np.array(list(values.values()), dtype=float)
    sigma = float(np.std(numbers, ddof=1))
    freedom = numbers.size - 1
    return sigma, sigma * float(np.sqrt(freedom / stats.chi2.ppf(1 - confidence, freedom)))
