#!/usr/bin/env python3
"""Coupled organic-package stripline of the lane: RLGC, scikit-rf model and ngspice ladder decks."""

import argparse
import math
import re
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
BUILD = ROOT / "build" / "channel"

LINES = ("a1", "p", "n", "a2")
PORTS = [f"{line}_tx" for line in LINES] + [f"{line}_rx" for line in LINES]
VICTIM = [1, 2, 5, 6]
Z_PORT = 50.0
PAD = 100e-15
F_LOSS = 8e9
MM = 1e-3

CHANNELS = {"channel_2db": 2.0, "channel_7db": 7.0}

# Ladder fit and section count
FIT_BAND = (0.1e9, 100e9)
SKIN_POLES = 4
DIELECTRIC_POLES = 4
PULSE_TOLERANCE = 0.035
PEAK_TOLERANCE = 1.25e-12

# Test pulse, 1 V differential
PULSE_WIDTH = 62.5e-12
PULSE_EDGE = 10e-12
PULSE_DELAY = 20e-12


@dataclass(frozen=True)
class CrossSection:
    """Per-millimetre values of the four coupled lines."""

    l_self: float = 0.338e-9        # H/mm, external
    k_pair: float = 0.10            # p to n
    k_neighbour: float = 0.06       # a1 to p, n to a2
    c_ground: float = 0.1025e-12    # F/mm to the planes, at 8 GHz
    c_pair: float = 0.0125e-12      # F/mm p to n
    c_neighbour: float = 0.0063e-12  # F/mm a1 to p, n to a2
    r_dc: float = 0.215             # ohm/mm
    f_skin: float = 62.5e6          # Hz, where the sqrt(f) rise takes over
    # The loss tangent sits well above build-up film values because it carries the 40% dielectric share of
    # the 8 GHz loss. It acts on the ground capacitance only, the coupling capacitors are lossless.
    tan_delta: float = 0.09         # at 8 GHz
    f_low: float = 10e6             # Djordjevic-Sarkar band of the dielectric
    f_high: float = 1e12

    def inductance(self):
        matrix = np.eye(4) * self.l_self
        for index, k in enumerate((self.k_neighbour, self.k_pair, self.k_neighbour)):
            matrix[index, index + 1] = matrix[index + 1, index] = k * self.l_self
        return matrix / MM

    def coupling(self):
        matrix = np.zeros((4, 4))
        for index, c in enumerate((self.c_neighbour, self.c_pair, self.c_neighbour)):
            matrix[index:index + 2, index:index + 2] += np.array([[c, -c], [-c, c]])
        return matrix / MM

    def permittivity(self, f):
        """Wideband Debye permittivity, scaled to a real part of 1 at the loss frequency.

        This is the causal model of Djordjevic, Biljic, Likar-Smiljanic and Sarkar, "Wideband frequency-domain
        characterization of FR-4 and time-domain causality" (IEEE Transactions on EMC, 2001).
        """
        def shape(freq, strength):
            return 1 + strength / math.log(self.f_high / self.f_low) * np.log(
                (self.f_high + 1j * freq) / (self.f_low + 1j * freq))

        def tangent_error(strength):
            eps = shape(F_LOSS, strength)
            return -eps.imag / eps.real - self.tan_delta

        strength = brentq(tangent_error, 0.0, 50.0) if self.tan_delta > 0 else 0.0
        return shape(np.asarray(f), strength) / shape(F_LOSS, strength).real

    def internal_impedance(self, f):
        # r_dc at low frequency, equal R and internal reactance once sqrt(f) takes over, so the line stays causal
        return self.r_dc / MM * np.sqrt(1 + 1j * np.asarray(f) / self.f_skin)

    def ground_admittance(self, f):
        return 2j * np.pi * np.asarray(f) * self.c_ground / MM * self.permittivity(f)

    def series(self, f):
        omega = 2 * np.pi * np.asarray(f)[:, None, None]
        return 1j * omega * self.inductance() + self.internal_impedance(f)[:, None, None] * np.eye(4)

    def shunt(self, f):
        omega = 2 * np.pi * np.asarray(f)[:, None, None]
        return 1j * omega * self.coupling() + self.ground_admittance(f)[:, None, None] * np.eye(4)


CROSS_SECTION = CrossSection()


@dataclass(frozen=True)
class LadderValues:
    """Per-metre element values of the ladder: series R, L and R||L skin poles; shunt C and R-C dielectric poles."""

    r_dc: float
    inductance: np.ndarray
    skin: tuple
    c_ground: float
    dielectric: tuple
    coupling: np.ndarray

    def series(self, f):
        omega = 2 * np.pi * np.asarray(f)[:, None, None]
        poles = sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in self.skin)
        return 1j * omega * self.inductance + (self.r_dc + poles) * np.eye(4)

    def shunt(self, f):
        omega = 2 * np.pi * np.asarray(f)[:, None, None]
        poles = sum(c / (1 + 1j * omega * r * c) for r, c in self.dielectric)
        return 1j * omega * (self.coupling + (self.c_ground + poles) * np.eye(4))


# Rational fits

def _fit_band():
    return np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), 240)


def _relative(fit, target):
    # The loss frequency is weighted up so that the ladder keeps the 8 GHz loss of the line
    f = _fit_band()
    weight = 1 + 4 * np.exp(-0.5 * (np.log10(f / F_LOSS) / 0.2) ** 2)
    return np.concatenate([weight * (fit.real / target.real - 1), weight * (fit.imag / target.imag - 1)])


def fit_skin(section=CROSS_SECTION, poles=SKIN_POLES):
    """R||L poles plus an inductance that follow the internal impedance over the fit band (per metre)."""
    omega = 2 * np.pi * _fit_band()
    target = section.internal_impedance(_fit_band())
    r_dc = section.r_dc / MM

    def model(x):
        corners, resistances = np.exp(x[:poles]), np.exp(x[poles:2 * poles])
        terms = sum(r * 1j * omega / (w + 1j * omega) for w, r in zip(corners, resistances))
        return r_dc + terms + 1j * omega * x[-1] * 1e-9

    start = np.concatenate([np.log(2 * np.pi * np.logspace(8.5, 10.8, poles)), np.full(poles, math.log(r_dc)), [0.0]])
    lower = np.concatenate([np.full(2 * poles, -np.inf), [0.0]])
    result = least_squares(lambda x: _relative(model(x), target), start, bounds=(lower, np.inf))
    corners, resistances = np.exp(result.x[:poles]), np.exp(result.x[poles:2 * poles])
    branches = tuple(sorted((float(r), float(r / w)) for w, r in zip(corners, resistances)))
    error = np.abs(_relative(model(result.x), target)).max()
    return branches, float(result.x[-1] * 1e-9), float(error)


def fit_dielectric(section=CROSS_SECTION, poles=DIELECTRIC_POLES):
    """Series R-C poles beside a plain capacitance that follow the ground admittance (per metre)."""
    omega = 2 * np.pi * _fit_band()
    target = section.ground_admittance(_fit_band())
    c_ground = section.c_ground / MM

    def model(x):
        taus, caps = np.exp(x[:poles]), np.exp(x[poles:2 * poles]) * c_ground
        return 1j * omega * (x[-1] * c_ground + sum(c / (1 + 1j * omega * t) for t, c in zip(taus, caps)))

    start = np.concatenate([np.log(1 / (2 * np.pi * np.logspace(8.5, 10.8, poles))), np.full(poles, math.log(0.1)), [0.8]])
    lower = np.concatenate([np.full(2 * poles, -np.inf), [0.0]])
    result = least_squares(lambda x: _relative(model(x), target), start, bounds=(lower, np.inf))
    taus, caps = np.exp(result.x[:poles]), np.exp(result.x[poles:2 * poles]) * c_ground
    branches = tuple(sorted((float(t / c), float(c)) for t, c in zip(taus, caps)))
    error = np.abs(_relative(model(result.x), target)).max()
    return branches, float(result.x[-1] * c_ground), float(error)


def ladder_values(section=CROSS_SECTION):
    skin, extra, _ = fit_skin(section, SKIN_POLES)
    dielectric, c_plain, _ = fit_dielectric(section, DIELECTRIC_POLES)
    inductance = section.inductance() + extra * np.eye(4)
    return LadderValues(section.r_dc / MM, inductance, skin, c_plain, dielectric, section.coupling())


# Networks

def distributed_y(f, length, lines=CROSS_SECTION):
    """Y parameters (8 ports, tx side then rx side) of a uniform coupled line, by modal decomposition."""
    impedance = lines.series(f)
    admittance = lines.shunt(f)
    values, modes = np.linalg.eig(impedance @ admittance)
    gamma = np.sqrt(values)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    inverse = np.linalg.inv(modes)
    base = np.linalg.solve(impedance, modes)
    theta = gamma * length
    self_term = base @ ((gamma / np.tanh(theta))[..., None] * np.eye(4)) @ inverse
    transfer = -base @ ((gamma / np.sinh(theta))[..., None] * np.eye(4)) @ inverse
    return np.block([[self_term, transfer], [transfer, self_term]])


def ladder_y(f, length, sections, values):
    """Y parameters of the symmetric pi ladder exactly as the deck holds it, pads excluded."""
    step = length / sections
    series = values.series(f) * step
    half = values.shunt(f) * step / 2
    unit = np.eye(4)
    cell = np.block([[unit + series @ half, series],
                     [2 * half + half @ series @ half, unit + half @ series]])
    chain = np.broadcast_to(np.eye(8), cell.shape).copy()
    remaining = sections
    while remaining:
        if remaining & 1:
            chain = chain @ cell
        cell = cell @ cell
        remaining >>= 1
    a, b, c, d = chain[:, :4, :4], chain[:, :4, 4:], chain[:, 4:, :4], chain[:, 4:, 4:]
    b_inverse = np.linalg.inv(b)
    return np.block([[d @ b_inverse, c - d @ b_inverse @ a], [-b_inverse, b_inverse @ a]])


def network(f, length, pads=False, sections=None, section=CROSS_SECTION, values=None):
    """8-port scikit-rf network with 50 ohm ports in the order of PORTS. A section count gives the ladder."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    f = np.where(f > 0, f, 1e3)
    if sections is None:
        y = distributed_y(f, length, section)
    else:
        y = ladder_y(f, length, sections, values or ladder_values(section))
    if pads:
        y = y + 2j * np.pi * f[:, None, None] * PAD * np.eye(8)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=skrf.network.y2s(y, Z_PORT),
                        z0=Z_PORT, name="stripline")


def sdd21(ntwk):
    """Victim Sdd21 between 100 ohm differential ports, neighbour lines terminated in 50 ohm."""
    victim = skrf.Network(frequency=ntwk.frequency, s=ntwk.s[:, VICTIM][:, :, VICTIM], z0=Z_PORT)
    victim.se2gmm(p=2)
    return victim.s[:, 1, 0]


def loss_db(length, f=F_LOSS, pads=False, sections=None, section=CROSS_SECTION, values=None):
    return float(-20 * np.log10(np.abs(sdd21(network([f], length, pads, sections, section, values))[0])))


def length_for_loss(loss, f=F_LOSS, section=CROSS_SECTION):
    """Line length in metres whose differential insertion loss at f is the given number of dB."""
    shortest, longest = 0.1 * MM, 200 * MM
    if isinstance(loss, bool) or not isinstance(loss, (int, float)) or not math.isfinite(loss):
        raise ValueError(f"loss must be a finite number of dB, got {loss!r}")
    low, high = loss_db(shortest, f, section=section), loss_db(longest, f, section=section)
    if not low < loss < high:
        raise ValueError(f"{loss} dB at {f / 1e9:g} GHz needs a line outside {shortest / MM:g} to {longest / MM:g} mm "
                         f"({low:.2f} to {high:.2f} dB)")
    return brentq(lambda length: loss_db(length, f, section=section) - loss, shortest, longest, xtol=1e-9)


def flight_time(length, section=CROSS_SECTION):
    """Group delay of Sdd21 at the loss frequency."""
    f = np.array([0.99, 1.01]) * F_LOSS
    phase = np.unwrap(np.angle(sdd21(network(f, length, section=section))))
    return float(-(phase[1] - phase[0]) / (2 * np.pi * (f[1] - f[0])))


def differential_impedance(f=F_LOSS, section=CROSS_SECTION):
    """Characteristic impedance of the victim pair driven differentially, neighbours carrying no current."""
    impedance, admittance = section.series([f])[0], section.shunt([f])[0]
    values, modes = np.linalg.eig(impedance @ admittance)
    admittance_matrix = np.linalg.solve(impedance, modes) @ np.diag(np.sqrt(values)) @ np.linalg.inv(modes)
    drive = np.array([0, 1, -1, 0])
    return float((drive @ np.linalg.inv(admittance_matrix) @ drive).real)


def loss_split(length, section=CROSS_SECTION):
    """Conductor and dielectric loss at the loss frequency, each computed with the other one removed."""
    conductor = loss_db(length, section=replace(section, tan_delta=0.0))
    dielectric = loss_db(length, section=replace(section, r_dc=1e-9, f_skin=1e20))
    return conductor, dielectric


# Pulse and step responses

def pulse_spectrum(f, amplitude=1.0, width=PULSE_WIDTH, edge=PULSE_EDGE, delay=PULSE_DELAY):
    """Trapezoid with linear edges that starts rising at the delay, width measured at half height."""
    centre = delay + edge / 2 + width / 2
    return amplitude * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def _inverse(transfer, f, step):
    count = int(round(1 / (f[1] - f[0]) / step))
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[:len(f)] = transfer
    return np.arange(count) * step, np.fft.irfft(spectrum, count) / step


def _grid(window, f_max):
    df = 1 / window
    return np.arange(0, f_max + df / 2, df)


def pulse_response(length, sections=None, pads=True, window=4e-9, step=0.25e-12, f_max=200e9, values=None):
    """Far-end differential voltage for the 1 V test pulse, 50 ohm source and termination on every line."""
    f = _grid(window, f_max)
    transfer = sdd21(network(f, length, pads, sections, values=values)) / 2
    return _inverse(transfer * pulse_spectrum(f), f, step)


def crosstalk(length, pads=True, window=4e-9, step=0.25e-12, f_max=200e9):
    """Peak victim differential voltage at the near and far end for a step on line a1, per volt launched on a1."""
    f = _grid(window, f_max)
    s = network(f, length, pads).s
    safe = np.where(f > 0, f, 1.0)
    ramp = np.where(f > 0, np.sinc(f * PULSE_EDGE) * np.exp(-2j * np.pi * f * (PULSE_DELAY + PULSE_EDGE / 2))
                    / (2j * np.pi * safe), 0)
    figures = {}
    for name, (plus, minus) in {"next": (1, 2), "fext": (5, 6)}.items():
        _, response = _inverse((s[:, plus, 0] - s[:, minus, 0]) * ramp, f, step)
        figures[name] = float(np.abs(response).max())
    return figures


def peak_time(time, voltage):
    """Time of the largest sample, refined by a parabola through it and its neighbours."""
    index = int(np.clip(np.argmax(voltage), 1, len(voltage) - 2))
    before, here, after = voltage[index - 1:index + 2]
    curvature = before - 2 * here + after
    offset = 0.5 * (before - after) / curvature if curvature < 0 else 0.0
    return float(time[index] + offset * (time[index + 1] - time[index]))


def choose_sections(length, values=None):
    """Fewest ladder sections whose test pulse stays within the tolerances of the distributed line."""
    values = values or ladder_values()
    reference_time, reference = pulse_response(length)
    peak = reference.max()
    reference_peak = peak_time(reference_time, reference)
    start = max(2, math.floor(flight_time(length) / 6e-12))
    for sections in range(start, 400):
        _, trial = pulse_response(length, sections, values=values)
        if (np.abs(trial - reference).max() <= PULSE_TOLERANCE * peak
                and abs(peak_time(reference_time, trial) - reference_peak) <= PEAK_TOLERANCE):
            return sections
    raise ValueError(f"no ladder of under 400 sections follows the {length / MM:.2f} mm line")


# Decks

def _value(number):
    return f"{number:.6g}"


def deck_text(name, length, sections, values=None):
    """ngspice subcircuit of one channel: pads, series sections, then shunt elements at every boundary."""
    values = values or ladder_values()
    step = length / sections
    inductance = values.inductance * step
    loss = CHANNELS.get(name)
    detail = f", {loss:g} dB at {F_LOSS / 1e9:g} GHz" if loss is not None else ""
    out = [
        "* Generated by channel/stripline.py, regenerate with: python channel/stripline.py",
        f"* {name}: {length / MM:.3f} mm coupled stripline, {sections} pi sections{detail}, {PAD * 1e15:g} fF pads",
        f".subckt {name} {' '.join(PORTS)} vss",
        "",
        "* pads",
    ]
    out += [f"Cpad_{port} {port} vss {_value(PAD)}" for port in PORTS]

    def node(line, boundary):
        if boundary == 0:
            return f"{line}_tx"
        if boundary == sections:
            return f"{line}_rx"
        return f"{line}_{boundary}"

    for index in range(1, sections + 1):
        out += ["", f"* section {index}"]
        for line_index, line in enumerate(LINES):
            taps = [f"{line}_{index}r", f"{line}_{index}l"]
            taps += [f"{line}_{index}s{pole}" for pole in range(1, len(values.skin))] + [node(line, index)]
            out.append(f"R{line}_{index} {node(line, index - 1)} {taps[0]} {_value(values.r_dc * step)}")
            out.append(f"L{line}_{index} {taps[0]} {taps[1]} {_value(inductance[line_index, line_index])}")
            for pole, (resistance, pole_inductance) in enumerate(values.skin, start=1):
                out.append(f"Rk{line}_{index}_{pole} {taps[pole]} {taps[pole + 1]} {_value(resistance * step)}")
                out.append(f"Lk{line}_{index}_{pole} {taps[pole]} {taps[pole + 1]} {_value(pole_inductance * step)}")
        for line_index, (left, right) in enumerate(zip(LINES, LINES[1:])):
            mutual = inductance[line_index, line_index + 1]
            k = mutual / math.sqrt(inductance[line_index, line_index] * inductance[line_index + 1, line_index + 1])
            out.append(f"K{left}{right}_{index} L{left}_{index} L{right}_{index} {_value(k)}")

    for boundary in range(sections + 1):
        share = step / 2 if boundary in (0, sections) else step
        out += ["", f"* shunt {boundary}"]
        for line in LINES:
            here = node(line, boundary)
            out.append(f"C{line}_{boundary} {here} vss {_value(values.c_ground * share)}")
            for pole, (resistance, capacitance) in enumerate(values.dielectric, start=1):
                inner = f"{line}_{boundary}d{pole}"
                out.append(f"Rd{line}_{boundary}_{pole} {here} {inner} {_value(resistance / share)}")
                out.append(f"Cd{line}_{boundary}_{pole} {inner} vss {_value(capacitance * share)}")
        for line_index, (left, right) in enumerate(zip(LINES, LINES[1:])):
            coupling = -values.coupling[line_index, line_index + 1] * share
            out.append(f"Cm{left}{right}_{boundary} {node(left, boundary)} {node(right, boundary)} {_value(coupling)}")

    out += ["", f".ends {name}", ""]
    return "\n".join(out)


def deck_path(name):
    return CHANNEL / f"{name}.sp"


def read_deck(name):
    """Committed deck text, checked for its generator line and a complete subcircuit of the right ports."""
    path = deck_path(name)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing, run: python channel/stripline.py")
    text = path.read_text()
    lines = text.splitlines()
    header = f".subckt {name} {' '.join(PORTS)} vss"
    if not lines or "channel/stripline.py" not in lines[0]:
        raise ValueError(f"{path} was not written by channel/stripline.py")
    if header not in lines or f".ends {name}" not in lines:
        raise ValueError(f"{path} does not hold a complete subcircuit {name} with ports {' '.join(PORTS)} vss")
    sections = re.search(r"(\d+) pi sections", lines[1])
    length = re.search(r"([\d.]+) mm", lines[1])
    if not sections or not length:
        raise ValueError(f"{path} has no length and section count on its second line")
    if sum(1 for line in lines if line.startswith("* section ")) != int(sections.group(1)):
        raise ValueError(f"{path} does not hold the {sections.group(1)} sections its header states")
    return text


def deck_figures(name):
    """Length in metres and section count as written in a committed deck."""
    second = read_deck(name).splitlines()[1]
    return float(re.search(r"([\d.]+) mm", second).group(1)) * MM, int(re.search(r"(\d+) pi sections", second).group(1))


def write_decks():
    values = ladder_values()
    written = {}
    for name, loss in CHANNELS.items():
        length = round(length_for_loss(loss) / MM, 3) * MM
        sections = choose_sections(length, values)
        deck_path(name).write_text(deck_text(name, length, sections, values))
        written[name] = (length, sections)
    return written


# ngspice benches

def _spice():
    if str(ROOT / "benches") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches"))
    import spice
    return spice


def _bench(name, title, sources, analysis):
    """Deck around one channel: sources on the tx side through 50 ohm, 50 ohm on every other line end."""
    out = [f"* {title}", f".include {deck_path(name)}"]
    for line in LINES:
        if line in sources:
            out.append(f"v{line} s{line} 0 {sources[line]}")
            out.append(f"rs{line} s{line} {line}_tx 50")
        else:
            out.append(f"rs{line} {line}_tx 0 50")
        out.append(f"rt{line} {line}_rx 0 50")
    out.append(f"xchannel {' '.join(PORTS)} 0 {name}")
    return "\n".join(out + analysis + [".end", ""])


def simulate_pulse(name, folder=None, stop=1.5e-9):
    """Far-end differential pulse of the committed ladder in ngspice: time and voltage arrays."""
    spice = _spice()
    read_deck(name)
    folder = Path(folder or BUILD / f"{name}_pulse")
    pulse = f"pulse(0 {{}} {PULSE_DELAY * 1e12:g}p {PULSE_EDGE * 1e12:g}p {PULSE_EDGE * 1e12:g}p " \
            f"{(PULSE_WIDTH - PULSE_EDGE) * 1e12:g}p 100n)"
    sources = {"p": pulse.format(0.5), "n": pulse.format(-0.5)}
    analysis = [f".tran 0.5p {stop * 1e12:g}p 0 0.5p", ".control", "run", "write pulse.raw v(p_rx) v(n_rx)", ".endc"]
    spice.run(_bench(name, f"test pulse through {name}", sources, analysis), folder, "pulse")
    vectors = spice.read_raw(folder / "pulse.raw")
    return vectors["time"], vectors["v(p_rx)"] - vectors["v(n_rx)"]


def simulate_loss(name, folder=None, f=F_LOSS):
    """Ladder Sdd21 loss in dB at f from an ngspice ac run, pads included."""
    spice = _spice()
    folder = Path(folder or BUILD / f"{name}_ac")
    read_deck(name)
    sources = {"p": "dc 0 ac 0.5", "n": "dc 0 ac 0.5 180"}
    analysis = [f".ac lin 1 {f:g} {f:g}", ".control", "run", "write ac.raw v(p_rx) v(n_rx)", ".endc"]
    spice.run(_bench(name, f"differential loss of {name}", sources, analysis), folder, "ac")
    vectors = spice.read_raw(folder / "ac.raw")
    return float(-20 * np.log10(np.abs(2 * (vectors["v(p_rx)"][0] - vectors["v(n_rx)"][0]))))


def _prbs7(count, seed):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def _pwl(bits, high, low, unit=62.5e-12, edge=PULSE_EDGE):
    points, level = [(0.0, low)], low
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            start = index * unit
            points += [(start, level), (start + edge, target)]
            level = target
    return "pwl(" + " ".join(f"{time * 1e12:.3f}p {value:g}" for time, value in points[1:] or points) + ")"


def time_transient(name="channel_7db", stop=20e-9, folder=None):
    """CPU seconds of ngspice for a PRBS7 transient over the ladder alone with a 0.5 ps maximum step."""
    spice = _spice()
    read_deck(name)
    folder = Path(folder or BUILD / f"{name}_cpu")
    count = int(stop / 62.5e-12)
    sources = {"p": _pwl(_prbs7(count, 0x7F), 0.15, -0.15), "n": _pwl(_prbs7(count, 0x7F), -0.15, 0.15),
               "a1": _pwl(_prbs7(count, 0x35), 0.15, -0.15), "a2": _pwl(_prbs7(count, 0x4B), 0.15, -0.15)}
    analysis = [f".tran 0.5p {stop * 1e9:g}n 0 0.5p", ".meas tran swing max v(p_rx)"]
    text = _bench(name, f"PRBS7 on all four lines of {name}", sources, analysis)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, "cpu")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# Report and plot

def report(with_cpu=True):
    values = ladder_values()
    section = CROSS_SECTION
    skin, extra, skin_error = fit_skin()
    dielectric, c_plain, dielectric_error = fit_dielectric()
    print("cross-section per mm: "
          f"L {section.l_self * 1e9:.3f} nH (k pair {section.k_pair}, k neighbour {section.k_neighbour}), "
          f"C ground {section.c_ground * 1e12:.4f} pF, C pair {section.c_pair * 1e12:.4f} pF, "
          f"C neighbour {section.c_neighbour * 1e12:.4f} pF, R dc {section.r_dc:.3f} ohm, "
          f"R(8 GHz) {section.internal_impedance(F_LOSS).real * MM:.3f} ohm, tan delta {section.tan_delta}")
    print(f"differential impedance at 8 GHz {differential_impedance():.1f} ohm")
    print(f"skin fit, worst weighted error {skin_error:.3f}: extra L {extra * MM * 1e12:.2f} pH/mm, R||L poles "
          + ", ".join(f"{r * MM:.3f} ohm || {l * MM * 1e12:.2f} pH" for r, l in skin) + " per mm")
    print(f"dielectric fit, worst weighted error {dielectric_error:.3f}: plain C {c_plain * MM * 1e15:.2f} fF, R-C poles "
          + ", ".join(f"{r / MM:.3g} ohm + {c * MM * 1e15:.2f} fF" for r, c in dielectric) + " per mm")
    for name in CHANNELS:
        length, sections = deck_figures(name)
        conductor, dielectric_loss = loss_split(length)
        reference_time, reference = pulse_response(length)
        _, ladder = pulse_response(length, sections, values=values)
        figures = crosstalk(length)
        print(f"{name}: {length / MM:.3f} mm, {sections} sections, flight {flight_time(length) * 1e12:.1f} ps")
        print(f"  Sdd21 loss at 8 GHz without pads: line {loss_db(length):.3f} dB, "
              f"ladder {loss_db(length, sections=sections, values=values):.3f} dB")
        print(f"  with pads: line {loss_db(length, pads=True):.3f} dB, "
              f"ladder {loss_db(length, pads=True, sections=sections, values=values):.3f} dB, "
              f"ngspice ac of the deck {simulate_loss(name):.3f} dB")
        print(f"  conductor {conductor:.2f} dB, dielectric {dielectric_loss:.2f} dB "
              f"({100 * conductor / (conductor + dielectric_loss):.0f}/{100 * dielectric_loss / (conductor + dielectric_loss):.0f})")
        print(f"  ladder pulse error {100 * np.abs(ladder - reference).max() / reference.max():.2f}% of peak "
              f"{reference.max() * 1e3:.1f} mV, peak time shift {(peak_time(reference_time, ladder) - peak_time(reference_time, reference)) * 1e12:.2f} ps")
        print(f"  crosstalk from line a1 (per volt launched): NEXT {100 * figures['next']:.2f}%, FEXT {100 * figures['fext']:.2f}%")
    if with_cpu:
        print(f"ngspice CPU for 20 ns of channel_7db alone, 0.5 ps maximum step: {time_transient():.1f} s")


def plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(0.05e9, 30e9, 300)
    values = ladder_values()
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for (name, target), colour in zip(CHANNELS.items(), ("tab:blue", "tab:red")):
        length, sections = deck_figures(name)
        label = f"{target:g} dB channel, {length / MM:.2f} mm"
        axes.plot(f / 1e9, 20 * np.log10(np.abs(sdd21(network(f, length)))), color=colour, label=label)
        ladder = sdd21(network(f, length, sections=sections, values=values))
        axes.plot(f / 1e9, 20 * np.log10(np.abs(ladder)), color=colour, linestyle="--", linewidth=0.8,
                  label=f"ladder, {sections} sections")
        axes.plot([F_LOSS / 1e9], [-loss_db(length)], "o", color=colour)
        axes.annotate(f"{-loss_db(length):.2f} dB", (F_LOSS / 1e9, -loss_db(length)), textcoords="offset points",
                      xytext=(6, 6), fontsize=8)
    axes.set_xlim(0, 30)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_title("Victim pair insertion loss, pads excluded", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Write the channel decks from the stripline RLGC.")
    parser.add_argument("--plot", action="store_true", help="also draw doc/plots/channel_loss.png")
    parser.add_argument("--report", action="store_true", help="print the channel figures (runs ngspice)")
    parser.add_argument("--no-cpu", action="store_true", help="skip the 20 ns timing run in the report")
    args = parser.parse_args()

    for name, (length, sections) in write_decks().items():
        print(f"wrote {deck_path(name).relative_to(ROOT)}: {length / MM:.3f} mm, {sections} sections")
    if args.plot:
        plot()
        print(f"wrote {PLOT.relative_to(ROOT)}")
    if args.report:
        report(not args.no_cpu)


if __name__ == "__main__":
    main()
