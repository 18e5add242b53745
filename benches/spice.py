"""Corner headers, deck assembly and ngspice runs for every bench."""

import os
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

import slots

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"

# Locked corners (signoff/lane.limits.toml), used when a deck runs outside signoff
CORNERS = {
    "tt": {"process": "TT", "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss": {"process": "SS", "vdd": 0.665, "temp": 105, "rscale": 1.15, "cscale": 1.15},
    "ff": {"process": "FF", "vdd": 0.735, "temp": 0, "rscale": 0.85, "cscale": 0.85},
}

LEAVES = [
    "clk_gate", "mux2_latch", "predriver", "cml_driver", "cm_loop", "ref_gen",
    "rx_term", "preamp", "strongarm", "trim_dac", "cml2cmos", "clk_dist",
    "deskew_line", "clk_buf", "dff_static", "dff_tspc", "clk_park_gate", "clk_park_pair", "enable_buf",
]
LEVELS = ["tx_serializer", "rx_deser", "lane_tx", "lane_rx", "clock_tx", "clock_rx"]

# Device wrappers with junction geometry, cells of their own in signoff/lane.toml
DEVICES = ANALOG / "devices.sp"
WRAPPERS = frozenset(re.findall(r"(?im)^\.subckt\s+(\S+)", DEVICES.read_text()))

ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|transient solution failed|"
                   r"unable to open|no such command|undefined parameter|too (few|many) parameters")


class SimulationError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def header(corner=None):
    """Models, temperature and corner parameters, from signoff when it runs the bench."""
    corner = corner or corner_name()
    given = os.environ.get("SIGNOFF_HEADER")
    if given and corner == os.environ.get("SIGNOFF_CORNER"):
        text = Path(given).read_text()
    else:
        values = CORNERS[corner]
        pdk = os.environ["PDK_ROOT"]
        text = "\n".join([
            f".include {pdk}/asap7/models/ngspice/7nm_{values['process']}.pm",
            f".temp {values['temp']}",
            f".param vdd={values['vdd']}",
            f".param rscale={values['rscale']}",
            f".param cscale={values['cscale']}",
        ]) + "\n"
    return text


def vdd(corner=None):
    corner = corner or corner_name()
    if os.environ.get("SIGNOFF_VDD") and corner == os.environ.get("SIGNOFF_CORNER"):
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[corner]["vdd"]


def cells(names=None):
    """Leaf netlists (signoff's copy when it runs the bench) and the levels above them."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        text = Path(given).read_text()
    else:
        text = DEVICES.read_text() + "\n"
        text += "".join((ANALOG / f"{name}.sp").read_text() + "\n" for name in LEAVES if (ANALOG / f"{name}.sp").exists())
    for name in names if names is not None else LEVELS:
        path = ANALOG / f"{name}.sp"
        if path.exists():
            text += path.read_text() + "\n"
    return text


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)^\s*([-+]?\d+\.?\d*(?:e[-+]?\d+)?|[-+]?\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*$")

# Every local net's wire at the nominal setting; route estimates scale with the wire given
WIRE_NOMINAL = 0.15e-15


def number(text):
    """A plain SPICE number with its SI suffix, such as 0.15f or 2meg."""
    found = NUMBER.match(str(text))
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def route_factor(wire):
    """Multiplier of every route estimate: the wire against its nominal 0.15 fF."""
    factor = number(wire) / WIRE_NOMINAL
    if not factor > 0:
        raise ValueError(f"wire {wire!r} must be positive")
    return factor


def deck(body, corner=None, wire="0.15f", levels=None, title="deck"):
    return "\n".join([f"* {title}", header(corner), f".param wire={wire}", f".param route={route_factor(wire):.6g}",
                       cells(levels), body, ".end", ""])


def wire_caps(nets):
    """A wire capacitor on each local net of a bench deck."""
    return "\n".join(f"cw_{net} {net} 0 {{wire*cscale}}" for net in nets)


def init_dir():
    """A start-up folder that loads the BSIM-CMG model, unless signoff gave one."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    folder = Path(tempfile.gettempdir()) / "gated-burst-lane-spiceinit"
    folder.mkdir(exist_ok=True)
    text = f"set num_threads=1\nset ng_nomodcheck\nosdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n"
    path = folder / ".spiceinit"
    # Runs side by side, in processes or threads, read this file, so it is replaced whole and never
    # rewritten in place
    if not path.exists() or path.read_text() != text:
        partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        partial.write_text(text)
        os.replace(partial, path)
    return str(folder)


def run(text, folder, name="run", timeout=3600):
    """Run one deck in batch mode; raise on any error or an unfinished analysis."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=init_dir(), OMP_NUM_THREADS="1")
    try:
        with slots.simulator():
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                                  text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        raise SimulationError(f"{path}: {found.group(0) if found else 'exit ' + str(done.returncode)}")
    # An aborted BSIM-CMG run can exit 0, so every analysis must have written its rows
    asked = len(re.findall(r"(?im)^\s*\.?(tran|ac|dc|op|noise)\b", text))
    if asked and log.count("No. of Data Rows") < asked:
        raise SimulationError(f"{path}: {log.count('No. of Data Rows')} of {asked} analyses finished")
    return log


def measures(log):
    """Values printed as 'name = number' by .meas or print."""
    values = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?=\s*$|\s+(?:targ|trig|at|from|with)\b)", log):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            continue
    return values


def read_raw(path):
    """Vectors of an ngspice binary or ascii raw file as a dict of numpy arrays."""
    import numpy as np


    data = Path(path).read_bytes()
    head_end = data.find(b"Binary:\n")
    ascii_mode = head_end < 0
    if ascii_mode:
        head_end = data.find(b"Values:\n")
        if head_end < 0:
            raise SimulationError(f"{path}: not a raw file")
    head = data[:head_end].decode()
    count = int(re.search(r"No. Variables:\s*(\d+)", head).group(1))
    points = int(re.search(r"No. Points:\s*(\d+)", head).group(1))
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", head.split("Variables:")[-1])[:count]
    complex_data = "complex" in re.search(r"Flags:\s*(.*)", head).group(1)
    if ascii_mode:
        numbers = data[head_end + len("Values:\n"):].decode().split()
        table = []
        for index in range(points):
            row = numbers[index * (count + 1) + 1:(index + 1) * (count + 1)]
            table.append([float(value.split(",")[0]) for value in row])
        array = np.array(table)
    else:
        dtype = np.complex128 if complex_data else np.float64
        array = np.frombuffer(data[head_end + len("Binary:\n"):], dtype=dtype, count=points * count).reshape(points, count)
        if not complex_data:
            array = array.real
    if array.shape[0] != points:
        raise SimulationError(f"{path}: {array.shape[0]} of {points} points")
    return {name.lower(): array[:, index] for index, name in enumerate(names)}


def pwl(points):
    """PWL text from (time, volts) pairs, dropping repeats so ngspice gets no zero-length steps."""
    kept = []
    for moment, volts in points:
        if kept and moment <= kept[-1][0] + 1e-15:
            continue
        kept.append((moment, volts))
    return "pwl(" + " ".join(f"{moment:.6e} {volts:.5g}" for moment, volts in kept) + ")"


def clamp_step(now, proposed, windows, clamp):
    """Next step: at most clamp inside a window, and never past the start of the next window."""
    for start, stop in windows:
        if start <= now < stop:
            return min(proposed, clamp)
        if now < start < now + proposed:
            return max(start - now, 1e-15)
    return proposed


def run_timed(text, folder, name, marks, windows=(), clamp=None):
    """Run a transient deck in the shared ngspice library and note the CPU seconds spent up to each simulated mark.

    The batch program reports only its total, and the lane's segments differ a hundredfold in cost.
    Inside each window the step is clamped to `clamp` by ngspice's synchronisation callback, while
    outside them error control alone sets it up to the deck's maximum step.
    """
    import ctypes
    import threading

    # absolute, because the run changes into the folder and the callbacks write there
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)

    class Value(ctypes.Structure):
        _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                    ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]

    class Values(ctypes.Structure):
        _fields_ = [("veccount", ctypes.c_int), ("vecindex", ctypes.c_int), ("vecsa", ctypes.POINTER(ctypes.POINTER(Value)))]

    send_char = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    send_stat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    controlled_exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
    send_data = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(Values), ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
    send_init = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
    background = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
    sync = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                            ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)

    log, crossed, pending = [], [], sorted(marks)
    finished = threading.Event()
    running = {"flag": False}
    scale = {"index": None}
    progress = {"next": 0.0}

    def on_char(line, ident, user):
        log.append(line.decode(errors="replace").split(" ", 1)[-1])
        return 0

    def on_data(values, count, ident, user):
        vectors = values.contents
        if scale["index"] is None:
            scale["index"] = next((index for index in range(vectors.veccount) if vectors.vecsa[index].contents.is_scale), -1)
        if scale["index"] < 0:
            return 0
        moment = vectors.vecsa[scale["index"]].contents.creal
        while pending and moment >= pending[0]:
            crossed.append((pending.pop(0), time.process_time() - start_cpu))
        if moment >= progress["next"]:
            with open(folder / f"{name}.progress", "a") as handle:
                handle.write(f"{moment:.4e} s simulated, {time.process_time() - start_cpu:.1f} CPU s\n")
            progress["next"] = moment + 1e-9
        return 0

    def on_exit(status, unload, quit_request, ident, user):
        log.append(f"ngspice exit {status}")
        finished.set()
        return 0

    def on_background(is_running, ident, user):
        running["flag"] = not is_running
        if is_running:
            finished.set()
        return 0

    windows = sorted(windows)

    def on_sync(now, delta, old_delta, redo, ident, location, user):
        delta[0] = clamp_step(now, delta[0], windows, clamp)
        return 0

    callbacks = [send_char(on_char), send_stat(lambda text, ident, user: 0), controlled_exit(on_exit),
                 send_data(on_data), send_init(lambda data, ident, user: 0), background(on_background)]
    cwd = os.getcwd()
    with slots.simulator():
        start_cpu = time.process_time()
        library = ctypes.CDLL("libngspice.so.0")
        library.ngSpice_Init(*callbacks, None)
        if clamp:
            callbacks.append(sync(on_sync))
            ident = ctypes.c_int(0)
            library.ngSpice_Init_Sync(None, None, callbacks[-1], ctypes.byref(ident), None)
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        os.chdir(folder)
        try:
            # The shared library does not read the start-up file that the batch program reads, so the
            # model is loaded here whoever runs the bench.
            library.ngSpice_Command(f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi".encode())
            library.ngSpice_Command(b"set num_threads=1")
            library.ngSpice_Command(f"source {path.name}".encode())
        finally:
            os.chdir(cwd)
    total = time.process_time() - start_cpu
    text_log = "\n".join(log)
    (folder / f"{name}.log").write_text(text_log)
    found = ERROR.search(text_log)
    if found:
        raise SimulationError(f"{path}: {found.group(0)}")
    if "No. of Data Rows" not in text_log:
        raise SimulationError(f"{path}: the transient did not finish")
    del callbacks
    return text_log, crossed, total


def device_count(text):
    """BSIM-CMG devices in a flat count of a deck: N instances, expanded through every subcircuit call
    and through the project's own included files."""
    bodies, top, current = {}, [], None
    for line in cards(inlined(text)):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            bodies[current] = []
        elif word == ".ends":
            current = None
        else:
            (bodies[current] if current else top).append(line)

    def count(lines):
        total = 0
        for line in lines:
            kind = line[0].lower()
            if kind == "n":
                total += 1
            elif kind == "x":
                words = [word for word in line.split() if "=" not in word]
                total += count(bodies.get(words[-1].lower(), []))
        return total

    return count(top)


JUNCTION_GEOMETRY = ("asej", "adej", "psej", "pdej")


def cards(text):
    """Lines of a netlist with continuations joined, comments and inline comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def missing_junctions(text):
    """Kit devices (N lines) of a netlist that lack any of asej, adej, psej and pdej, by name."""
    missing = []
    for line in cards(text):
        words = line.split()
        if words[0][0] in "nN":
            given = {word.split("=", 1)[0].lower() for word in words if "=" in word}
            if not given.issuperset(JUNCTION_GEOMETRY):
                missing.append(words[0])
    return missing


def inlined(text):
    """The deck with every .include of a file inside the project replaced by the file's text."""
    def read(match):
        path = Path(match.group(1)).resolve()
        return path.read_text() if ROOT in path.parents else match.group(0)
    return re.sub(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$', read, text)
