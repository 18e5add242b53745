"""The logic's plant on transistors: slicer and receive clock-path figures at a corner, and the codes that the logic finds on it."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure
import spice
from aperture import cpu_seconds, measure_aperture
from codes import logic_codes
from model import eye
from slice_offsets import slicer_figures

UI = 62.5e-12
T8 = 2 * UI
# static code inputs are tied through this
CODE_OHMS = 1000


def code_ties(levels, names, supply):
    """Static code inputs, each tied high or low through the code source resistance."""
    return [f"r{name} {name} {supply if levels[name] else '0'} {CODE_OHMS}" for name in names]


# Load on the distribution output: the fifteen other lanes' deskew-line inputs, which are gate
# capacitance and take no passive spread, and the group's route
DIST_LOAD = "15*0.5f+20f*route*cscale"


def code_levels(trim_even, trim_odd, dcc, skew, duty=16):
    """Static logic levels of the receiver's codes: trims are the 7-bit sign-and-magnitude register
    words (bit 6 set is negative), the others binary."""
    levels = {}
    for prefix, word in (("te", trim_even), ("to", trim_odd)):
        if not 0 <= word < 128:
            raise ValueError(f"trim word {word} is outside 0 to 127")
        for bit in range(7):
            levels[f"{prefix}{bit}"] = (word >> bit) & 1
    for bit in range(4):
        levels[f"dcc{bit}"] = (dcc >> bit) & 1
    for bit in range(6):
        levels[f"sk{bit}"] = (skew >> bit) & 1
    for bit in range(5):
        levels[f"dcl{bit}"] = (duty >> bit) & 1
    return levels


# Codes of the clock-path decks that measure the plant
DCC_MIDDLE = 8
DCL_MIDDLE = 16
SKEW_CODES = (0, 16, 32, 48, 63)
DCC_TRIAL = 12
DCL_TRIAL = 24


def clock_supply():
    """The receive clock path's supply node vdd_ckf as clock_rx and lane_rx draw it: straight on the
    die supply vdd_clk, through an ammeter only."""
    return "vckf vdd_clk vdd_ckf 0"


def slicer_clock_loads(wires):
    """Both slicers, the deserialiser and the route estimates on ck_e and ck_o as lane_rx has them,
    with a wire capacitor on each of the named nets."""
    return "\n".join([
        "vdp dp 0 0.51", "vdn dn 0 0.49", "vtrim vtrim 0 0.45",
        "xse dp dn ck_e vtrim vtrim ep epn vdd 0 strongarm",
        "xso dp dn ck_o vtrim vtrim op opn vdd 0 strongarm",
        "xdes ep op ck_e ck_o ck_div q0 q1 q2 q3 q4 q5 q6 q7 ck_word vdd 0 rx_deser",
        "crt_ck_e ck_e 0 {1f*route*cscale}", "crt_ck_o ck_o 0 {1f*route*cscale}",
        spice.wire_caps(wires),
    ])


def skew_delay(corner, folder, code, amplitude, dcc=DCC_MIDDLE, duty=DCL_MIDDLE):
    """Rising crossings of the forwarded clock at the receive pads and rising edges of ck_e and ck_o
    at one set of clock codes.

    The forwarded clock comes as the lane's pads see it: a sinusoid of the given differential
    amplitude at the pads, from 50 ohm a side into the pads and the termination. The path carries
    the loads and wire that clock_rx and lane_rx give it (both slicers and the deserialiser on the
    slicer clocks), on the die supply with no series element, and the delay is taken from the pads,
    where the model's eye centre is referred.
    """
    levels = code_levels(0, 0, dcc, code, duty)
    names = [*(f"sk{bit}" for bit in range(6)), *(f"dcc{bit}" for bit in range(4)), *(f"dcl{bit}" for bit in range(5))]
    ties = "\n".join(code_ties(levels, names, "vdd"))
    body = f"""
vdd vdd 0 {{vdd}}
vdd_clk vdd_clk 0 {{vdd}}
{clock_supply()}
xref vdd_clk vref vbias vdd_clk 0 ref_gen
vsp sp 0 sin({{0.75*vdd}} {amplitude:.6g} 8g 0 0 0)
vsn sn 0 sin({{0.75*vdd}} {amplitude:.6g} 8g 0 0 180)
rsp sp rxcp 50
rsn sn rxcn 50
cpadp rxcp 0 {{100f*cscale}}
cpadn rxcn 0 {{100f*cscale}}
xterm rxcp rxcn ct vdd_clk 0 rx_term
ven en_s 0 pwl(0 0 100p 0 120p {{vdd}})
ren en_s en 200
xpre rxcp rxcn en cp cn vbias vdd_clk 0 preamp
{ties}
xc2c cp cn en dcc0 dcc1 dcc2 dcc3 ck ckb vdd_ckf 0 cml2cmos
xdist ck ckb ck16 vdd_ckf 0 clk_dist
cload16 ck16 0 {{{DIST_LOAD}}}
xdsk ck16 sk0 sk1 sk2 sk3 sk4 sk5 ckd vdd_ckf 0 deskew_line
xbuf ckd dcl0 dcl1 dcl2 dcl3 dcl4 ck_e ck_o ck_div vdd_ckf 0 clk_buf

* the slicers and the deserialiser on the slicer clocks, with the levels' wire
{slicer_clock_loads(["ct", "cp", "cn", "ck", "ckb", "ckd", "ck_div", "ep", "op"])}
.options rshunt=1e9 pivtol=1e-20
.tran 0.5p 2.4n 0 1p
.control
run
write skew.raw v(rxcp) v(rxcn) v(ck_e) v(ck_o)
quit
.endc
"""
    run_folder = folder / "skew" / f"code_{code}_dcc_{dcc}_dcl_{duty}"
    spice.run(spice.deck(body, corner, levels=["rx_deser"], title="clock path at one code"), run_folder, "skew")
    wave = spice.read_raw(run_folder / "skew.raw")
    vdd = spice.vdd(corner)
    crossings = measure.edge_times(wave["time"], wave["v(rxcp)"] - wave["v(rxcn)"] + vdd / 2, vdd / 2, "rising",
                                   1.0e-9, 2.4e-9)
    even = measure.edge_times(wave["time"], wave["v(ck_e)"], vdd / 2, "rising", 1.5e-9, 2.4e-9)
    odd = measure.edge_times(wave["time"], wave["v(ck_o)"], vdd / 2, "rising", 1.5e-9, 2.4e-9)
    if len(crossings) < 4 or len(even) < 4 or len(odd) < 4:
        raise ValueError(f"clock path: no clock at code {code}, dcc {dcc}, dcl {duty}")
    return crossings, even, odd


def folded_delay(crossings, edges):
    """Delay from the latest crossing before each edge, folded into one UI."""
    delays = [edge - crossings[crossings < edge][-1] for edge in edges if np.any(crossings < edge)]
    if not delays:
        raise ValueError("folded delay: no edge follows a crossing")
    return float(np.median(np.mod(delays, UI)))


def spacing(even, odd):
    """Median delay from each ck_e rising edge to the next ck_o rising edge."""
    pairs = [odd[odd > edge][0] - edge for edge in even if np.any(odd > edge)]
    if not pairs:
        raise ValueError("spacing: no ck_o edge follows a ck_e edge")
    return float(np.median(pairs))


def timing_figures(runs, eye_centre, aperture):
    """The logic plant's timing from the clock-path runs, keyed (skew, dcc, dcl) to (crossings, ck_e, ck_o).

    Each skew code's even instant, the aperture (s, positive ahead) before its clock edge, is taken
    against the wanted one, the data eye's centre after a clock crossing, and unwrapped along the codes. The line may span more than one clock period,
    so edges are paired code to code. Each step must stay under half a period, because a line that
    shortens with code would otherwise read as one that grows.
    """
    base = (SKEW_CODES[0], DCC_MIDDLE, DCL_MIDDLE)
    needed = [(code, DCC_MIDDLE, DCL_MIDDLE) for code in SKEW_CODES] + [(0, DCC_TRIAL, DCL_MIDDLE), (0, DCC_MIDDLE, DCL_TRIAL)]
    missing = [key for key in needed if key not in runs]
    if missing:
        raise ValueError(f"timing figures: no clock-path run at {missing}")
    if aperture is None or not np.isfinite(aperture) or abs(aperture) > UI / 2:
        raise ValueError(f"timing figures: the slicer aperture {aperture!r} s is not a number within half a UI")
    crossings, first, _ = runs[base]
    delays = [folded_delay(crossings, first)]
    for early, late in zip(SKEW_CODES, SKEW_CODES[1:]):
        early_edges = runs[(early, DCC_MIDDLE, DCL_MIDDLE)][1]
        late_edges = runs[(late, DCC_MIDDLE, DCL_MIDDLE)][1]
        pairs = [late_edges[late_edges >= edge][0] - edge for edge in early_edges if np.any(late_edges >= edge)]
        if not pairs:
            raise ValueError(f"timing figures: no ck_e edge at code {late} follows one at code {early}")
        shift = float(np.median(pairs))
        if not 0 < shift < T8 / 2:
            raise ValueError(f"timing figures: the delay from code {early} to {late} moves {1e12 * shift:.1f} ps, "
                             "outside 0 to half a period")
        delays.append(delays[-1] + shift)
    middle = spacing(*runs[base][1:])
    return {
        "skew_codes": list(SKEW_CODES),
        "skew_ps": [1e12 * (delay - aperture - eye_centre) for delay in delays],
        "spacing_ps": 1e12 * middle,
        "dcc_step_ps": 1e12 * (spacing(*runs[(0, DCC_TRIAL, DCL_MIDDLE)][1:]) - middle) / (DCC_TRIAL - DCC_MIDDLE),
        "dcl_step_ps": 1e12 * (spacing(*runs[(0, DCC_MIDDLE, DCL_TRIAL)][1:]) - middle) / (DCL_TRIAL - DCL_MIDDLE),
    }


def clock_runs(corner, folder, amplitude):
    keys = [(code, DCC_MIDDLE, DCL_MIDDLE) for code in SKEW_CODES] + [(0, DCC_TRIAL, DCL_MIDDLE), (0, DCC_MIDDLE, DCL_TRIAL)]
    with ThreadPoolExecutor(len(keys)) as pool:
        return dict(zip(keys, pool.map(lambda key: skew_delay(corner, folder, key[0], amplitude, *key[1:]), keys)))


def forwarded_clock(pulses):
    """Differential amplitude of the forwarded clock at the pads (V) and the data eye's tallest phase
    at 1e-12 after the clock's rising crossing there (s, within a UI), from the model's pulse of the
    channel.

    The clock leaves the serialiser's last stage with the data, so each clock edge launches with
    a data bit, and both cross the same channel.
    """
    victim = pulses["victim"]
    bits = np.tile([0, 1], 64)
    time, volts = eye.waveform(victim, bits)
    settled = (time >= victim.time[-1]) & (time < len(bits) * UI)
    if np.count_nonzero(settled) < 4 * UI / (time[1] - time[0]):
        raise ValueError("forwarded clock: the pulse is too long for a settled clock in 128 UI")
    middle = 0.5 * (np.max(volts[settled]) + np.min(volts[settled]))
    amplitude = 0.5 * (np.max(volts[settled]) - np.min(volts[settled]))
    rises = measure.edge_times(time, volts, middle, "rising", time[settled][0], time[settled][-1])
    if len(rises) < 2 or not amplitude > 0:
        raise ValueError("forwarded clock: no settled clock from the pulse")
    # a rising crossing comes from a one launched at an odd UI
    crossing = float(np.median(np.mod(rises - UI, T8)))
    target, _ = eye_target(pulses)
    return amplitude, float(np.mod(target - crossing, UI))


def eye_target(pulses):
    """Where the codes should sample the model's statistical eye at the slicer input, and how far
    either way it stays open at 1e-12 (s): its tallest phase and the distance to the nearer
    closing phase.

    The tallest phase at 1e-12 has the model's noise and jitter in it, so it is where the error
    rate is lowest for the slicer's offset and noise, and the lane's settled instant is judged
    against the tallest phase of its own eye. The middle of the opening lies 4.9 to 5.8 ps before
    the tallest phase on the 7 dB channel at tt, ss and ff and 14.4 ps before it on the 2 dB one
    at tt (the lane bench's pulses, 2026-12-23).
    """
    neighbours = [pulses[name] for name in ("a1", "a2") if name in pulses]
    # a whole UI either side, because a short channel keeps the eye open past half a UI
    return eye.tallest_window(eye.statistical_eye(pulses["victim"], neighbours, preamp=pulses["preamp"], span=UI))


def eye_half_width_ps(pulses):
    """The plant's eye half-width: from the tallest phase to the nearer closing phase at 1e-12."""
    return 1e12 * eye_target(pulses)[1]


def lane_plant(corner, slicer_figures, timing, half_width_ps):
    """Plant figures of sixteen lanes alike, every one the transistor lane at this corner."""
    lane_figures = {"offset_even_mv": slicer_figures["offset_mv"], "offset_odd_mv": slicer_figures["offset_mv"],
                    "skew_codes": timing["skew_codes"], "skew_ps": timing["skew_ps"], "spacing_ps": timing["spacing_ps"]}
    return {
        "corner": corner, "ui_ps": 1e12 * UI, "trim_range_mv": slicer_figures["trim_range_mv"],
        "threshold_mv": slicer_figures["threshold_mv"],
        "slicer_noise_mv": 1e3 * eye.NOISE_RMS, "jitter_ps": 1e12 * eye.JITTER_RMS, "eye_half_width_ps": half_width_ps,
        "dcc_step_ps": timing["dcc_step_ps"], "dcl_step_ps": timing["dcl_step_ps"],
        "lanes": [dict(lane_figures) for _ in range(16)],
    }


def trim_steps(word):
    """Trim steps of a sign-and-magnitude word from the lowest positive one: +m is m, -m is -m - 1."""
    magnitude = word & 0x3F
    return -magnitude - 1 if word & 0x40 else magnitude


def lane_codes(result):
    """The transistor lane's codes from the logic's result: lane 0's, with every lane ready.

    The sixteen lanes share the plant's figures and differ only in its noise draws, so the spread
    of each code over them is returned as well.
    """
    lanes = result["lanes"]
    if not lanes or not all(lane["ready"] for lane in lanes):
        raise ValueError(f"logic codes: a lane did not train ({[lane['state'] for lane in lanes]})")
    codes = {"trim_even": lanes[0]["trim_even"], "trim_odd": lanes[0]["trim_odd"], "dcc": result["dcc"],
             "skew": lanes[0]["skew"], "duty": lanes[0]["duty"]}
    spread = {}
    for key in ("trim_even", "trim_odd", "skew", "duty"):
        values = [trim_steps(lane[key]) if key.startswith("trim") else lane[key] for lane in lanes]
        spread[key] = max(values) - min(values)
    return codes, spread


def slicer_aperture(corner, folder, wire):
    """The slicer's aperture at the corner from the strongarm deck's sweep: its figures (ps) and the sweep's CPU seconds."""
    figures, log = measure_aperture(corner, Path(folder) / "aperture", wire)
    return dict(figures, aperture_cpu_s=cpu_seconds(log))


def measure_plant(corner, folder, wire, pulses):
    """Slicer and clock-path figures of the logic's plant, on transistors at the corner, with the
    forwarded clock and the data eye's centre from the model's pulses (a future is waited for)."""
    with ThreadPoolExecutor(3) as pool:
        slicer_job = pool.submit(slicer_figures, corner, wire, folder / "slicer")
        aperture_job = pool.submit(slicer_aperture, corner, folder, wire)
        pulses = pulses.result() if hasattr(pulses, "result") else pulses
        amplitude, centre = forwarded_clock(pulses)
        runs = clock_runs(corner, folder, amplitude)
        sweep = aperture_job.result()
        timing = timing_figures(runs, centre, 1e-12 * sweep["aperture_ps"])
        timing.update({"clock_amplitude_mv": 1e3 * amplitude, "eye_centre_ps": 1e12 * centre, **sweep})
        return slicer_job.result(), timing


def find_codes(corner, folder, wire, pulses, measured=None):
    """The logic's calibration and deskew engines set the codes, closing their loops around a plant
    of the slicer and clock-path figures and the model's eye width at the corner."""
    slicer_figures, timing = measured or measure_plant(corner, folder, wire, pulses)
    plant = lane_plant(corner, slicer_figures, timing, eye_half_width_ps(pulses))
    plant["clock_amplitude_mv"] = timing["clock_amplitude_mv"]
    plant["eye_centre_ps"] = timing["eye_centre_ps"]
    plant["aperture_ps"] = timing["aperture_ps"]
    codes, spread = lane_codes(logic_codes(plant, folder / "logic"))
    plant["code_spread"] = spread
    return codes, plant


def plant_lines(plant):
    lane = plant["lanes"][0]
    lines = {"plant_trim_range_mv": plant["trim_range_mv"], "plant_offset_mv": lane["offset_even_mv"],
             "plant_clock_amplitude_mv": plant["clock_amplitude_mv"], "plant_eye_centre_ps": plant["eye_centre_ps"],
             "slicer_threshold_mv": plant.get("threshold_mv", float("nan")),
             "plant_spacing_ps": lane["spacing_ps"], "plant_dcc_step_ps": plant["dcc_step_ps"],
             "plant_dcl_step_ps": plant["dcl_step_ps"], "plant_eye_half_width_ps": plant["eye_half_width_ps"],
             "plant_aperture_ps": plant["aperture_ps"]}
    for code, value in zip(lane["skew_codes"], lane["skew_ps"]):
        lines[f"plant_skew_ps_code{code}"] = value
    for key, value in plant.get("code_spread", {}).items():
        lines[f"code_spread_{key}"] = value
    return lines
