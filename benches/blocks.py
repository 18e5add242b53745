#!/usr/bin/env python3
"""Block runs for the bit-by-bit model at one corner, the model fit and its statistical eyes."""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import slots  # noqa: E402
import spice  # noqa: E402
from aperture import cpu_seconds, measure_aperture  # noqa: E402
from tx_latency import measure_latency  # noqa: E402
from model import channel as channel_model  # noqa: E402
from model import eye, wake  # noqa: E402
from model import preamp as preamp_model  # noqa: E402
from model.pulse import extract  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12
CHANNELS = {"short": "channel_2db", "long": "channel_7db"}

# Pulse deck events, each given time to die out on the 7 dB channel (about 0.05% of the peak after 32 UI)
LEAD = 1.0e-9
SPACING = 2.0e-9
NEIGHBOUR_SWING = 0.075

# Largest step of the pulse decks. At 1 ps the 7 dB eye read 1.2% below a 0.25 ps run at tt.
PULSE_STEP = 0.5e-12

# Wake deck: gated from GATE, woken after IDLE, data released 8 UI after enable
GATE = 1.0e-9
IDLE = 20e-9
RELEASE_UI = 8
WAKE_SPAN = 3.0e-9

PLOT = ROOT / "doc" / "plots" / "statistical_eye.png"

SAVED = ["v(dp)", "v(dn)", "v(rxp)", "v(rxn)", "v(padp)", "v(padn)", "v(in)", "v(inb)"]


# Bench sources

def level_points(levels, start, low, high):
    """A line that holds the first level, then takes one level a UI from `start` (linear edges)."""
    value = high if levels[0] else low
    points = [(0.0, value)]
    for index, bit in enumerate(levels):
        target = high if bit else low
        if target != value:
            moment = start + index * UI
            points += [(moment, value), (moment + EDGE, target)]
            value = target
    return points


def victim_sources(bits, vdd):
    """The serialiser's last stage as inverters behind a source resistance, so the predriver sees real edges."""
    lines = []
    for name, levels in (("in", [1 - bit for bit in bits]), ("inb", list(bits))):
        lines += [f"vsrc_{name} src_{name} 0 {spice.pwl(level_points(levels, 0.0, 0.0, vdd))}",
                  f"rsrc_{name} src_{name} drv_{name} {{200*rscale}}",
                  f"xser_{name}_p {name} drv_{name} vdd_tx vdd_tx plvt nfin=3 l=20n",
                  f"xser_{name}_n {name} drv_{name} 0 0 nlvt nfin=3 l=20n",
                  f"cw_{name} {name} 0 {{wire*cscale}}"]
    return lines


def neighbour_source(name, node, far, bits, vcm):
    """A neighbour pair's nearest line from its own driver resistance, ending in its own termination."""
    points = level_points(bits or [0], 0.0, vcm - NEIGHBOUR_SWING, vcm + NEIGHBOUR_SWING)
    return [f"v{name} {name}_s 0 {spice.pwl(points)}",
            f"r{name} {name}_s {node} {{50*rscale}}",
            f"rt{name} {far} ct_{name} {{50*rscale}}",
            f"ct{name} ct_{name} 0 {{2p*cscale}}"]


def control(name, level):
    return [f"v{name} {name}_s 0 {level}", f"r{name} {name}_s {name} {{200*rscale}}"]


# Decks

def transmitter():
    """Enable buffer, predriver, driver and loop as in lane_tx, with the loop closed and the driver enabled."""
    return [
        *control("tx_en", "{vdd}"),
        "xen tx_en en en_b vdd_tx 0 enable_buf",
        "xpre in inb gp gn vdd_tx 0 predriver",
        "xdrv gp gn padp padn tailg en vdd_tx vss_drv cml_driver",
        "vtail vss_drv 0 0",
        "xcm padp padn en en_b vref tailg vdd_tx 0 cm_loop",
        "xref vdd_tx vref vbias_tx vdd_tx 0 ref_gen",
        *[f"cw_{node} {node} 0 {{wire*cscale}}" for node in ("tx_en", "en", "en_b", "gp", "gn", "tailg", "vref", "vbias_tx")],
    ]


def receiver():
    """Termination, preamp and both slicers held in reset as its load, as in lane_rx."""
    return [
        *control("rx_en", "{vdd}"),
        "xterm rxp rxn ct vdd_rx 0 rx_term",
        "xrref vdd_rx vref_rx vbias vdd_rx 0 ref_gen",
        "xpa rxp rxn rx_en dp dn vbias vdd_rx 0 preamp",
        "xtde 0 0 0 0 0 0 0 tep ten vdd_rx 0 trim_dac",
        "xtdo 0 0 0 0 0 0 0 top ton vdd_rx 0 trim_dac",
        "xse dp dn 0 tep ten ep en_e vdd_rx 0 strongarm",
        "xso dp dn 0 top ton op on_o vdd_rx 0 strongarm",
        "crt_dp dp 0 {1f*route*cscale}", "crt_dn dn 0 {1f*route*cscale}",
        *[f"cw_{node} {node} 0 {{wire*cscale}}" for node in ("ct", "vref_rx", "vbias", "tep", "ten", "top", "ton",
                                                           "ep", "en_e", "op", "on_o")],
    ]


def pulse_events(prbs_bits=0):
    """Start times of the victim pulse, the two neighbour pulses and an optional PRBS7 stretch."""
    events = {"victim": LEAD, "a1": LEAD + SPACING, "a2": LEAD + 2 * SPACING}
    stop = LEAD + 3 * SPACING
    if prbs_bits:
        events = {"victim": LEAD, "prbs": LEAD + SPACING}
        stop = events["prbs"] + prbs_bits * UI + SPACING / 2
    return events, stop


def pulse_deck(channel, vdd, prbs_bits=0, prbs_seed=0x7F):
    """Driver, channel ladder, termination and preamp with lone 1 UI pulses on the victim and on each neighbour."""
    events, stop = pulse_events(prbs_bits)
    bits = [0] * int(round(events["victim"] / UI)) + [1, 0]
    if prbs_bits:
        offset = int(round(events["prbs"] / UI))
        bits = bits + [0] * (offset - len(bits)) + list(measure.prbs7(prbs_bits, prbs_seed)) + [0]
    vcm = 0.75 * vdd
    lines = [f".include {ROOT}/channel/{CHANNELS[channel]}.sp",
             "vdd_tx vdd_tx 0 {vdd}", "vdd_rx vdd_rx 0 {vdd}"]
    lines += victim_sources(bits, vdd)
    lines += transmitter()
    lines.append(f"xch na1 padp padn na2 fa1 rxp rxn fa2 0 {CHANNELS[channel]}")
    for name, node, far in (("a1", "na1", "fa1"), ("a2", "na2", "fa2")):
        pulse = [] if name not in events else [0] * int(round(events[name] / UI)) + [1, 0]
        lines += neighbour_source(name, node, far, pulse, vcm)
    lines += receiver()
    lines += [".options method=gear reltol=1e-3 chgtol=1e-18 rshunt=1e9",
              ".control", "save " + " ".join(SAVED),
              f"tran 0.25p {stop:.6e} 0 {PULSE_STEP * 1e12:g}p", "write pulse.raw", "rusage all", ".endc"]
    return "\n".join(lines), events, bits


def wake_deck(vdd):
    """Driver and loop on the shared package supply, gated, idled and woken, with 2 UI runs released 8 UI after enable."""
    wake_time = GATE + IDLE
    release = wake_time + RELEASE_UI * UI
    stop = wake_time + WAKE_SPAN
    count = int(round((stop - release) / UI))
    pattern = [((index // 2) + 1) % 2 for index in range(count)]
    bits = [0] * int(round(release / UI)) + pattern

    def enable(on_level, off_level):
        return spice.pwl([(0.0, on_level), (GATE, on_level), (GATE + 20e-12, off_level),
                    (wake_time, off_level), (wake_time + 20e-12, on_level)])

    lines = [f".include {ROOT}/channel/supply.sp",
             "vboard board 0 {vdd}", "xpkg board die 0 pkg_supply",
             "vs_tx die vdd_tx 0",
             # the fifteen other data lanes and the clock lane step with this one
             "fgroup die 0 vs_tx 16"]
    lines += victim_sources(bits, vdd)
    lines += [line for line in transmitter() if not line.startswith("vtx_en")]
    lines += [f"vtx_en tx_en_s 0 {enable(vdd, 0)}"]
    lines += ["cpad_tp padp 0 {100f*cscale}", "cpad_tn padn 0 {100f*cscale}",
              "cpad_rp padp 0 {100f*cscale}", "cpad_rn padn 0 {100f*cscale}",
              "xterm padp padn ct vdd_tx 0 rx_term", "cw_ct ct 0 {wire*cscale}"]
    lines += [".options method=gear reltol=1e-3 chgtol=1e-18 rshunt=1e9",
              ".control", "save v(padp) v(padn) v(tailg) v(die) v(vref) i(vtail) i(vs_tx)",
              f"tran 0.5p {stop:.6e} 0 4p", "write wake.raw", "rusage all", ".endc"]
    return "\n".join(lines), {"wake": wake_time, "release": release, "gate": GATE}


# Runs

def run_deck(text, folder, name, corner, wire, title):
    """One deck in batch ngspice, with the CPU seconds of its process (one deck at a time per caller process)."""
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(spice.deck(text, corner, wire=wire, levels=[], title=title), folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, cpu, time.time() - started


def pulse_run(channel, corner, folder, wire):
    vdd = spice.vdd(corner)
    text, events, _ = pulse_deck(channel, vdd)
    run_folder = Path(folder) / f"pulse_{channel}"
    log, cpu, wall = run_deck(text, run_folder, "pulse", corner, wire, f"pulse responses, {CHANNELS[channel]}, {corner}")
    wave = spice.read_raw(run_folder / "pulse.raw")
    return pulses_from(wave, events), cpu, wall


def launch_delay(wave, events):
    """Delay from the victim bit's launch at the bench source to its crossing at the driver input."""
    start = events["victim"]
    crossings = measure.edge_times(wave["time"], wave["v(in)"] - wave["v(inb)"] + 0.1, 0.1, "rising",
                                   start - 0.1e-9, start + UI)
    if len(crossings) != 1 or not start < crossings[0] < start + UI:
        raise ValueError(f"pulse deck: {len(crossings)} rising driver-input crossings in the UI after the launch")
    return float(crossings[0] - start)


def pulses_from(wave, events):
    """Pulses at the pads and at the slicer input, the preamp fitted between them on the victim pulse,
    and the delay from a launch to the driver input."""
    time_axis = wave["time"]
    slicer = wave["v(dp)"] - wave["v(dn)"]
    pads = wave["v(rxp)"] - wave["v(rxn)"]
    start = events["victim"]
    fitted, rms = preamp_model.fit(time_axis, pads, slicer, start - 0.2e-9, start + SPACING - 0.1e-9)
    pulses = {
        "victim": extract(time_axis, pads, start, SPACING, UI),
        "slicer": extract(time_axis, slicer, start, SPACING, UI),
        "preamp": fitted,
        "preamp_rms": rms,
        "launch_delay": launch_delay(wave, events),
    }
    for name in ("a1", "a2"):
        if name in events:
            pulses[name] = extract(time_axis, pads, events[name], SPACING, UI, main=False)
            pulses[f"{name}_slicer"] = extract(time_axis, slicer, events[name], SPACING, UI, main=False)
    return pulses


def wake_run(corner, folder, wire):
    vdd = spice.vdd(corner)
    text, times = wake_deck(vdd)
    run_folder = Path(folder) / "wake"
    log, cpu, wall = run_deck(text, run_folder, "wake", corner, wire, f"wake envelope, {corner}")
    wave = spice.read_raw(run_folder / "wake.raw")
    envelope = wake.fit(wave["time"], wave["v(padp)"] - wave["v(padn)"], wave["i(vtail)"],
                        0.5 * (wave["v(padp)"] + wave["v(padn)"]), wave["v(die)"],
                        times["wake"], times["release"], UI, span=WAKE_SPAN)
    return envelope, cpu, wall


def latency_run(corner, folder, wire):
    """The serialiser's latency from the clock release to the first new word at its output, on a short cut of its deck."""
    started = time.time()
    latency, log = measure_latency(corner, Path(folder) / "latency", wire)
    return latency, cpu_seconds(log), time.time() - started


def aperture_run(corner, folder, wire):
    """The slicer's aperture (s) from the strongarm deck's sweep."""
    started = time.time()
    figures, log = measure_aperture(corner, Path(folder) / "aperture", wire)
    return 1e-12 * figures["aperture_ps"], cpu_seconds(log), time.time() - started


def preamp_run(corner, folder, wire):
    """The committed preamp block deck, for its small-signal gain and bandwidth."""
    text = (ROOT / "benches" / "blocks" / "preamp.sp").read_text()
    log, cpu, wall = run_deck(text, Path(folder) / "preamp", "preamp", corner, wire, f"preamp, {corner}")
    values = spice.measures(log)
    preamp_figures(values)
    return values, cpu, wall


def preamp_figures(values):
    """Gain and bandwidth from the preamp deck, or the sweep's end where the gain stays within 3 dB of DC."""
    for key in ("gain_dc", "gain_min"):
        if key not in values:
            raise spice.SimulationError(f"preamp deck printed no {key}")
    gain, lowest = values["gain_dc"], values["gain_min"]
    if not (np.isfinite(gain) and gain > 0 and np.isfinite(lowest) and 0 < lowest):
        raise spice.SimulationError(f"preamp deck printed gain_dc = {gain:g} and gain_min = {lowest:g}")
    found = [key for key in ("bw_3db", "bw_above") if key in values]
    if len(found) != 1:
        raise spice.SimulationError(f"preamp deck printed {' and '.join(found) or 'neither bw_3db nor bw_above'}")
    bandwidth = values[found[0]]
    if not (np.isfinite(bandwidth) and bandwidth > 0):
        raise spice.SimulationError(f"preamp deck printed {found[0]} = {bandwidth:g}")

    # the deck chooses by gain_min, so a flat reading must agree with it
    falls = lowest < gain / np.sqrt(2)
    if falls != (found[0] == "bw_3db"):
        raise spice.SimulationError(f"preamp deck printed {found[0]} with gain_min = {lowest:g} "
                                    f"against gain_dc = {gain:g}")
    name = "preamp_bw_ghz" if falls else "preamp_bw_above_ghz"
    return {"preamp_gain": gain, name: bandwidth / 1e9}


def ladder_run(channel, corner, folder, wire):
    """The committed ladder's ngspice pulse against the FFT of the same ladder's S21 (no corner applies)."""
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = channel_model.ladder_check(CHANNELS[channel], Path(folder) / f"ladder_{channel}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return figures, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), time.time() - started


def _job(arguments):
    function, *rest = arguments
    return function(*rest)


def measure_corner(corner, folder, wire="0.15f", log=print, workers=6):
    """Every run the model needs at one corner, each in a process of its own so its CPU seconds are its own."""
    folder = Path(folder)
    jobs = {
        "pulse_long": (pulse_run, "long", corner, folder, wire),
        "pulse_short": (pulse_run, "short", corner, folder, wire),
        "wake": (wake_run, corner, folder, wire),
        "preamp": (preamp_run, corner, folder, wire),
        "ladder_long": (ladder_run, "long", corner, folder, wire),
        "ladder_short": (ladder_run, "short", corner, folder, wire),
        "latency": (latency_run, corner, folder, wire),
        "aperture": (aperture_run, corner, folder, wire),
    }
    with ProcessPoolExecutor(workers, mp_context=get_context("spawn")) as pool:
        results = dict(zip(jobs, pool.map(_job, jobs.values())))
    for name, (_, cpu, wall) in results.items():
        log(f"cpu_{name}_s = {cpu:.4g}")
        log(f"wall_{name}_s = {wall:.4g}")
    return {
        "long": results["pulse_long"][0], "short": results["pulse_short"][0],
        "wake": results["wake"][0], "preamp": results["preamp"][0],
        "ladders": {"long": results["ladder_long"][0], "short": results["ladder_short"][0]},
        "latency": results["latency"][0], "aperture": results["aperture"][0],
    }


def model_first_bit(envelope, pulses, latency, aperture):
    """The model's first good bit in UI from enable to the slicer's instant, and the launch of the
    first new bit after enable (s), for one channel's pulses."""
    victim, curve = pulses["victim"], pulses["preamp"]
    neighbours = [pulses["a1"], pulses["a2"]]
    cursor = eye.best_cursor(victim, neighbours, preamp=curve)
    launch = wake.first_launch(RELEASE_UI, UI, latency, pulses["launch_delay"])
    return wake.first_good_bit(envelope, victim, neighbours, cursor, UI, launch, aperture, preamp=curve), launch


def model_figures(runs):
    """Statistical eyes, crosstalk, first good bit and the fitted parameters as named figures."""
    figures = preamp_figures(runs["preamp"])
    for channel in ("short", "long"):
        pulses = runs[channel]
        victim, curve = pulses["victim"], pulses["preamp"]
        neighbours = [pulses["a1"], pulses["a2"]]
        cursor = eye.best_cursor(victim, neighbours, preamp=curve)
        statistical = eye.statistical_eye(victim, neighbours, eye.NOISE_RMS, eye.JITTER_RMS, eye.BER, preamp=curve)
        figures[f"eye_{channel}_mv"] = 1e3 * statistical.height
        figures[f"eye_{channel}_phase_ps"] = 1e12 * statistical.phase
        figures[f"eye_{channel}_noiseless_mv"] = 1e3 * eye.worst_case_eye(victim, neighbours, cursor, curve)

        # the same eye with the slicer-input pulses superposed as they are, with no preamp curve
        slicer = pulses["slicer"]
        slicer_neighbours = [pulses["a1_slicer"], pulses["a2_slicer"]]
        figures[f"eye_{channel}_linear_mv"] = 1e3 * eye.statistical_eye(slicer, slicer_neighbours).height

        slicer_cursor = eye.best_cursor(slicer, slicer_neighbours)
        taps = slicer.taps(slicer_cursor)
        pad_taps = victim.taps(cursor)
        figures[f"main_cursor_{channel}_mv"] = 1e3 * taps.main
        figures[f"post_cursor_{channel}_mv"] = 1e3 * taps.post[0]
        figures[f"pre_cursor_{channel}_mv"] = 1e3 * taps.pre[0]
        figures[f"isi_{channel}_mv"] = 1e3 * taps.isi()
        figures[f"crosstalk_{channel}_mv"] = 1e3 * sum(pulse.taps(slicer_cursor).peak() for pulse in slicer_neighbours)
        figures[f"pad_main_cursor_{channel}_mv"] = 1e3 * pad_taps.main
        figures[f"pad_post_cursor_{channel}_mv"] = 1e3 * pad_taps.post[0]
        figures[f"cursor_delay_{channel}_ps"] = 1e12 * cursor
        figures[f"preamp_fit_gain_{channel}"] = curve.gain
        figures[f"preamp_fit_knee_{channel}_mv"] = 1e3 * curve.knee
        figures[f"preamp_fit_pole_{channel}_ps"] = 1e12 * curve.tau
        figures[f"preamp_fit_delay_{channel}_ps"] = 1e12 * curve.delay
        figures[f"preamp_fit_rms_{channel}_mv"] = 1e3 * pulses["preamp_rms"]
        figures[f"first_bit_{channel}_ui"], launch = model_first_bit(runs["wake"], pulses, runs["latency"], runs["aperture"])
        figures[f"first_launch_{channel}_ps"] = 1e12 * launch
        figures[f"launch_delay_{channel}_ps"] = 1e12 * pulses["launch_delay"]
        figures[f"ladder_error_{channel}_pct"] = runs["ladders"][channel]["error_pct"]
        figures[f"line_error_{channel}_pct"] = runs["ladders"][channel]["line_error_pct"]
        figures[f"channel_loss_{channel}_db"] = runs["ladders"][channel]["loss_db"]
    figures["serializer_latency_ps"] = 1e12 * runs["latency"]
    figures["slicer_aperture_ps"] = 1e12 * runs["aperture"]
    envelope = runs["wake"]
    figures.update({
        "wake_tau_ps": 1e12 * envelope.tau,
        "wake_step": envelope.step,
        "wake_restore_ps": 1e12 * envelope.restore,
        "wake_swing_fit_error_pct": 100 * envelope.swing_error,
        "wake_tail_ma": 1e3 * envelope.tail_current,
        "wake_swing_mv": 1e3 * envelope.swing,
        "wake_cm_error_mv": 1e3 * envelope.cm_error,
        "wake_droop_mv": 1e3 * envelope.droop,
    })
    return figures


def plot_eye(runs, path, corner, channel="long"):
    """Statistical eye over a whole UI at the slicer input, with the peak-distortion eye beside it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pulses = runs[channel]
    victim, curve = pulses["victim"], pulses["preamp"]
    neighbours = [pulses["a1"], pulses["a2"]]
    cursor = eye.best_cursor(victim, neighbours, preamp=curve)
    result = eye.statistical_eye(victim, neighbours, cursor=cursor, preamp=curve, span=UI / 2)
    offsets = 1e12 * (result.phases - cursor)
    worst = [eye.levels(victim, neighbours, phase) for phase in result.phases]
    figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    axes.fill_between(offsets, 1e3 * result.zeros, 1e3 * result.ones, where=result.ones > result.zeros,
                      color="tab:blue", alpha=0.3, label=f"opening at {eye.BER:g} (estimate)")
    axes.plot(offsets, 1e3 * curve.curve([one for one, _ in worst]), color="tab:red", linewidth=0.8,
              label="worst case, no noise or jitter")
    axes.plot(offsets, 1e3 * curve.curve([zero for _, zero in worst]), color="tab:red", linewidth=0.8)
    axes.set_xlabel("sampling phase from the eye centre (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"{CHANNELS[channel]}, {corner}: {1e3 * result.height:.0f} mV at {eye.BER:g}, "
                   f"{eye.NOISE_RMS * 1e3:g} mV rms noise, {eye.JITTER_RMS * 1e12:g} ps rms jitter", fontsize=8)
    axes.text(0.01, 0.02, f"python benches/blocks.py --corner {corner} --plot", transform=axes.transAxes, fontsize=6)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--wire", default="0.15f")
    parser.add_argument("--out", default=None)
    parser.add_argument("--plot", nargs="?", const=str(PLOT), default=None, help="also draw the 7 dB statistical eye")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    os.environ["SIGNOFF_CORNER"] = corner
    # A short bench takes its slots beside the lanes' plants, or it would wait out every lane run
    os.environ.setdefault("LANE_SIM_PRIORITY", str(slots.LANE_SETUP))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blocks_model" / corner)
    folder.mkdir(parents=True, exist_ok=True)

    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = measure_corner(corner, folder, args.wire, log=lambda line: print(line, flush=True))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    fitted = time.time()
    figures = model_figures(runs)
    figures["model_wall_s"] = time.time() - fitted
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures["wall_s"] = time.time() - started
    figures["bench_cpu_s"] = slots.cpu_seconds()
    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        raise ValueError("figures not finite: " + ", ".join(broken))
    print(f"Statistical eyes are estimates at {eye.BER:g}, assuming {eye.NOISE_RMS * 1e3:g} mV rms noise and "
          f"{eye.JITTER_RMS * 1e12:g} ps rms random jitter, with random data on both neighbour lines.")
    if "preamp_bw_above_ghz" in figures:
        print("The preamp's gain stays within 3 dB of its DC value up to the end of the AC sweep, so only a "
              "lower bound is given for its bandwidth.")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot_eye(runs, args.plot, corner)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        sys.exit(f"blocks bench failed: {error}")
