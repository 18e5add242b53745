"""The slicer's aperture: how far ahead of its clock's rising crossing the StrongARM takes its input,
from the strongarm deck's sweep."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "blocks" / "strongarm.sp"
RAW = "aperture.raw"
SWEEP_MARK = "* aperture sweep"
T8 = 125e-12

# The sweep's first two cycles lead in, so its edges are read from 300 ps
SWEEP_FROM = 300e-12


def sweep_deck(text=None):
    """The strongarm deck's netlist with only its aperture sweep in the control block."""
    text = DECK.read_text() if text is None else text
    netlist, found, control = text.partition(".control")
    if not found or SWEEP_MARK not in control:
        raise ValueError(f"the strongarm deck has no control block with '{SWEEP_MARK}'")
    return netlist + ".control\n" + control[control.index(SWEEP_MARK):]


def figures(wave, vdd):
    """Aperture of the deck's even and odd slicers and their mean, in ps."""
    missing = [name for name in ("time", "v(ck_e)", "v(ck_o)", "v(inp)", "v(inn)", "v(outp)", "v(oddp)") if name not in wave]
    if missing:
        raise ValueError(f"aperture sweep: the raw file has no {', '.join(missing)}")
    times = wave["time"]
    mean, (even, odd) = measure.aperture(times, wave["v(inp)"] - wave["v(inn)"], [wave["v(ck_e)"], wave["v(ck_o)"]],
                                         [wave["v(outp)"], wave["v(oddp)"]], vdd, T8, SWEEP_FROM, times[-1])
    return {"aperture_ps": 1e12 * mean, "aperture_even_ps": 1e12 * even, "aperture_odd_ps": 1e12 * odd}


def read(folder, corner):
    """Figures from the sweep that a strongarm run wrote in its folder."""
    path = Path(folder) / RAW
    if not path.exists():
        raise spice.SimulationError(f"{path}: the strongarm deck wrote no aperture sweep")
    return figures(spice.read_raw(path), spice.vdd(corner))


def measure_aperture(corner, folder, wire="0.15f"):
    """The strongarm deck's aperture sweep alone at a corner: its figures in ps and its log."""
    folder = Path(folder)
    log = spice.run(spice.deck(sweep_deck(), corner, wire, title="strongarm aperture sweep"), folder, "aperture")
    return read(folder, corner), log


def cpu_seconds(log):
    """The CPU seconds that ngspice's rusage printed, or the analysis time where it printed none."""
    found = re.findall(r"(?m)^\s*Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise ValueError("no analysis time in the ngspice log")
    return sum(float(value) for value in found)
