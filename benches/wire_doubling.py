#!/usr/bin/env python3
"""How every margin of the lane moves when the wire on every local net and every route estimate doubles."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
from block_figures import FIGURES, MA, MV, PS, Figure, judge, parse  # noqa: E402

LIMITS = ROOT / "signoff" / "lane.limits.toml"
DOC = ROOT / "doc" / "wire_doubling.rst"
PLOT = ROOT / "doc" / "plots" / "wire_doubling_margin.png"
BUILD = ROOT / "build" / "wire_doubling"
FINDINGS = "Findings"

SINGLE, DOUBLE = "0.15f", "0.30f"
CORNERS = ("tt", "ss", "ff")
PYTHON = sys.executable

# Block decks in run order, longest first, and the figures of the README's block table that the
# crossed-corner table does not hold
DECKS = ["clk_path", "clk_buf", "deskew_line", "cm_loop_hold", "tx_serializer", "cm_loop", "rx_deser", "trim_dac",
         "dff_static", "cml2cmos", "clk_park", "dff_tspc", "strongarm", "cml_driver", "cml_driver_dip", "preamp"]
EXTRA = {
    "cml_driver": [
        Figure("Driver tail current, tail gate at 0.412 V", ("itail_avg",), "mA", MA),
        Figure("Driver header drop", ("hdr_drop",), "mV", MV),
        Figure("Driver differential swing, peak to peak", ("swing_pp",), "mV", MV),
    ],
    "cm_loop": [
        Figure("Loop tail gate at the operating point", ("tailg_op",), "V"),
        Figure("Loop settling from a grounded tail gate, to 2 mV", ("settle_time",), "us", 1e6),
    ],
    "strongarm": [
        Figure("Differential kickback on the preamp outputs", ("kick_diff",), "mV", MV),
    ],
}

# Benches whose 1x figures come from the sign-off folder: (job name, bench, command, corners)
BENCHES = [
    ("lane_long", "lane", ["benches/lane.py", "--channel", "long"], CORNERS),
    ("lane_short", "lane_short", ["benches/lane.py", "--channel", "short", "--first-bits", "0"], CORNERS),
    ("slicer", "slicer", ["benches/slicer.py"], CORNERS),
    ("blocks", "blocks", ["benches/blocks.py"], CORNERS),
]

# Lane figures of the README with a target of the design, beside the specification's rows
LANE_TARGETS = [
    ("lane", "sampling_shift_ui", "Sampling shift of the first 32 UI, clock path's own part", "UI", None, 0.1, "abs"),
    ("lane", "pad_clock_shift_ui", "First forwarded edges at the receive pads", "UI", None, 0.05, "abs"),
    ("lane", "sampling_phase_error_ps", "Settled sampling instant against the eye's best phase", "ps", None, 3, "abs"),
    ("lane", "codes_eye_error_pct", "Model eye where the codes sample, against the lane's", "%", None, None, "max"),
    ("lane_short", "sampling_shift_ui", "Sampling shift of the first 32 UI, 2 dB channel", "UI", None, 0.1, "abs"),
    ("lane_short", "pad_clock_shift_ui", "First forwarded edges at the receive pads, 2 dB channel", "UI", None,
     0.05, "abs"),
]


# Limits and margins

@dataclass(frozen=True)
class Row:
    """One figure held to a limit: a row of the lock, a lane target or a block figure."""
    group: str
    name: str
    bench: str
    figure: str
    unit: str
    low: float = None
    high: float = None
    corners: tuple = CORNERS
    stretch: bool = False
    worst: str = "max"

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.high is not None:
            return f"at most {self.high:g}" if self.worst != "abs" else f"within +-{self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return "reported"


def margin(row, value):
    """Distance from the value to the nearer limit, positive while met, None without a limit."""
    if value is None or not math.isfinite(value):
        return None
    sides = []
    if row.high is not None:
        sides.append(row.high - (abs(value) if row.worst == "abs" else value))
    if row.low is not None:
        sides.append(value - row.low)
    return min(sides) if sides else None


def share(row, value):
    """The margin as a share of the limit's size, for the plot."""
    found = margin(row, value)
    size = max(abs(row.high or 0), abs(row.low or 0))
    return None if found is None or size == 0 else found / size


def lock_rows(path=LIMITS):
    """Every [[spec]] row of the locked limits as a Row."""
    data = tomllib.loads(Path(path).read_text())
    rows = []
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if not figure:
            raise ValueError(f"row {spec['name']}: figure {spec['figure']!r} names no bench")
        rows.append(Row("specification", spec["name"], bench, figure, spec.get("unit", ""), spec.get("min"),
                        spec.get("max"), tuple(spec.get("corners", CORNERS)), spec.get("stretch", False)))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def target_rows():
    return [Row("lane target", figure, bench, figure, unit, low, high, CORNERS if bench == "lane" else ("tt", "ss", "ff"),
                worst=worst) for bench, figure, _, unit, low, high, worst in LANE_TARGETS]


def target_title(row):
    return next(title for bench, figure, title, *_ in LANE_TARGETS if (bench, figure) == (row.bench, row.figure))


# Runs

def digest(paths):
    sha = hashlib.sha1()
    for path in sorted(paths):
        sha.update(str(path.relative_to(ROOT)).encode())
        sha.update(path.read_bytes())
    return sha.hexdigest()[:12]


def reachable_text(text):
    """The deck's own cards and the subcircuits its instances reach, which alone decide its result."""
    bodies, top, current = {}, [], None
    for line in spice.cards(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            bodies[current] = [line]
        elif word == ".ends":
            bodies[current].append(line)
            current = None
        elif current:
            bodies[current].append(line)
        else:
            top.append(line)
    wanted, queue = [], [line for line in top if line[0].lower() == "x"]
    while queue:
        words = [word for word in queue.pop().split() if "=" not in word]
        name = words[-1].lower()
        if name in bodies and name not in wanted:
            wanted.append(name)
            queue += [line for line in bodies[name] if line[0].lower() == "x"]
    return "\n".join(top + [line for name in sorted(wanted) for line in bodies[name]])


def deck_digest(deck, corner, wire):
    text = spice.deck((ROOT / "benches" / "blocks" / f"{deck}.sp").read_text(), corner, wire, title=deck)
    return hashlib.sha1(reachable_text(text).encode()).hexdigest()[:12]


def source_digest():
    """Every file that a bench run reads, for runs whose netlist can't be narrowed."""
    folders = ("analog", "benches", "channel", "model", "rtl", "tb")
    return digest([path for folder in folders for path in (ROOT / folder).rglob("*")
                   if path.is_file() and "__pycache__" not in path.parts and path.suffix != ".pyc"
                   and path != Path(__file__).resolve()])


def git_head():
    head = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "analog", "benches", "channel", "model", "rtl", "tb"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" (modified)" if dirty else "")


@dataclass(frozen=True)
class Job:
    name: str
    corner: str
    wire: str
    command: tuple
    deck: bool

    @property
    def folder(self):
        return f"{self.name}.{self.corner}.{'2x' if self.wire == DOUBLE else '1x'}"

    def netlist(self):
        """Digest of what the run reads, taken when it starts, so a later change shows."""
        return deck_digest(self.name, self.corner, self.wire) if self.deck else source_digest()


def deck_jobs(corners, wires, decks=DECKS):
    return [Job(deck, corner, wire, ("benches/run_block.py", f"benches/blocks/{deck}.sp", "--corner", corner,
                                     "--wire", wire), True)
            for deck in decks for corner in corners for wire in wires]


def bench_jobs(corners, out):
    jobs = []
    for name, _, command, bench_corners in BENCHES:
        for corner in corners:
            if corner in bench_corners:
                folder = out / f"{name}.{corner}.2x" / "run"
                jobs.append(Job(name, corner, DOUBLE, (*command, "--corner", corner, "--wire", DOUBLE, "--out",
                                                       str(folder)), False))
    return jobs


def done(job, out):
    record = out / job.folder / "run.json"
    if not record.exists():
        return False
    kept = json.loads(record.read_text())
    return kept["exit"] == 0 and kept["netlist"] == job.netlist()


def stale(record, deck):
    """True where what the run read has changed since it ran."""
    if record is None or "netlist" not in record:
        return False
    now = deck_digest(record["job"], record["corner"], record["wire"]) if deck else source_digest()
    return record["netlist"] != now


def run(job, out):
    folder = out / job.folder
    folder.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
    head = git_head()
    netlist = job.netlist()
    with open(folder / "figures.txt", "w") as stdout, open(folder / "errors.txt", "w") as stderr:
        process = subprocess.Popen([PYTHON, *job.command], cwd=ROOT, stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(process.pid, 0)
    record = {"job": job.name, "corner": job.corner, "wire": job.wire, "command": " ".join(["python3", *job.command]),
              "started": started, "ended": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
              "exit": os.waitstatus_to_exitcode(status), "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
              "head": head, "netlist": netlist, "error": last_error(folder)}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def last_error(folder):
    text = (folder / "errors.txt").read_text(errors="replace").strip() if (folder / "errors.txt").exists() else ""
    return text.splitlines()[-1][:200] if text else ""


def sweep(jobs, out, workers, resume):
    lock = threading.Lock()
    wanted = [job for job in jobs if not (resume and done(job, out))]

    def one(job):
        record = run(job, out)
        with lock:
            print(f"{job.folder}: exit {record['exit']}, {record['cpu_s']} CPU s", flush=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(one, wanted))
    return len(wanted)


# Results

def read_record(folder):
    path = folder / "run.json"
    return json.loads(path.read_text()) if path.exists() else None


def base_values(base):
    """{(row, corner): value} from a sign-off folder's spec/values.csv."""
    path = Path(base) / "spec" / "values.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path}: no sign-off values (give --base a sign-off folder such as build/signoff/lane)")
    values = {}
    with open(path, newline="") as handle:
        for item in csv.DictReader(handle):
            try:
                values[(item["row"], item["where"])] = float(item["value"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: unreadable line {item}") from None
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def base_printed(base, bench, corner):
    """Figures that a bench printed in the sign-off run at one corner, or None where it did not run there."""
    path = Path(base) / "spec" / bench / corner / "command.log"
    return parse(path.read_text(errors="replace")) if path.exists() else None


def double_printed(out, name, corner):
    folder = out / f"{name}.{corner}.2x"
    record = read_record(folder)
    values = parse((folder / "figures.txt").read_text(errors="replace")) if (folder / "figures.txt").exists() else {}
    return record, values


def bench_job(bench):
    return next(name for name, signoff_name, *_ in BENCHES if signoff_name == bench)


def figure_value(values, name):
    if values is None:
        return None, "not run"
    if name not in values:
        return None, f"{name} not printed"
    if values[name] is None or not math.isfinite(values[name]):
        return None, f"{name} = {values[name]}"
    return values[name], ""


def bench_results(rows, base, out):
    """(row, corner, 1x, 2x, note) for every row of a bench at every corner it is held at or run at."""
    lock_values = base_values(base)
    found = []
    for row in rows:
        if row.bench in ("logic", "flow"):
            found.append((row, "", None, None, "no circuit: wire does not enter"))
            continue
        for corner in CORNERS:
            held = corner in row.corners
            if row.group == "specification":
                single = lock_values.get((row.name, corner))
                single_note = "" if single is not None else ("not held here by the sign-off" if not held
                                                             else "missing from the sign-off")
                if single is None and not held:
                    single, _ = figure_value(base_printed(base, row.bench, corner), row.figure)
            else:
                single, single_note = figure_value(base_printed(base, row.bench, corner), row.figure)
            record, values = double_printed(out, bench_job(row.bench), corner)
            if record is None:
                double, note = None, "not run"
            elif stale(record, deck=False):
                double, note = None, "sources changed since the 2x run"
            elif record["exit"] != 0:
                double, note = None, f"bench stopped: {record['error'] or 'exit ' + str(record['exit'])}"
            else:
                double, note = figure_value(values, row.figure)
            found.append((row, corner, single, double, "; ".join(part for part in (single_note if single is None
                                                                                     else "", note) if part)))
    return found


def block_rows():
    rows = []
    for deck in DECKS:
        for figure in FIGURES.get(deck, []) + EXTRA.get(deck, []):
            rows.append((deck, figure))
    return rows


def block_results(out):
    """(deck, figure, corner, 1x, 2x, verdicts, note) for every block figure at every corner."""
    found = []
    for deck, figure in block_rows():
        for corner in CORNERS:
            pair, notes, verdicts = [], [], []
            for wire in ("1x", "2x"):
                folder = out / f"{deck}.{corner}.{wire}"
                record = read_record(folder)
                values = parse((folder / "figures.txt").read_text()) if (folder / "figures.txt").exists() else {}
                if record is None:
                    pair.append(None)
                    verdicts.append("failed")
                    notes.append(f"{wire} not run")
                    continue
                value, verdict, note = judge(block_limits(figure), values, corner)
                if stale(record, deck=True):
                    verdict, note = "failed", f"{wire} netlist changed since the run"
                elif record["exit"] != 0:
                    verdict = "failed"
                    note = f"{wire} deck stopped: {record['error'] or 'exit ' + str(record['exit'])}"
                pair.append(value)
                verdicts.append(verdict)
                if note:
                    notes.append(note if note.startswith(wire) else f"{wire}: {note}")
            found.append((deck, figure, corner, pair[0], pair[1], tuple(verdicts), "; ".join(notes)))
    return found


def block_limits(figure):
    """The block table's limits held at every locked corner of the device corners they name, tt with ss."""
    corners = tuple(figure.corners) + (("tt",) if figure.corners == ("ss", "ff") else ())
    return Figure(figure.row, figure.names, figure.unit, figure.scale, figure.low, figure.high, figure.worst, corners)


def block_row(figure, corner):
    limits = block_limits(figure)
    if limits.limit(corner) is None:
        return Row("block", figure.row, "", "", figure.unit)
    return Row("block", figure.row, "", "", figure.unit, limits.low, limits.high)


# Document

def number(value):
    return "" if value is None else f"{value:.4g}"


def change(single, double):
    return "" if single is None or double is None else f"{double - single:+.3g}"


def table(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines]
    return text + [rule, ""]


def verdict(row, value, held=True):
    if value is None:
        return "failed"
    found = margin(row, value)
    if found is None or not held:
        return "reported"
    if row.stretch:
        return "stretch, met" if found >= 0 else "stretch, not met"
    return "met" if found >= 0 else "missed"


def bench_lines(results):
    lines = []
    for row, corner, single, double, note in results:
        title = row.name if row.group == "specification" else target_title(row)
        held = corner in row.corners
        limit = row.limit_text() if held else "reported"
        unheld = Row(row.group, row.name, row.bench, row.figure, row.unit)
        judged = row if held else unheld
        lines.append((title, f"{row.bench}.{row.figure}" if corner else row.bench, corner, limit,
                      number(single), number(double), number(margin(judged, single)), number(margin(judged, double)),
                      change(single, double), verdict(judged, double) if corner else "not a circuit", note))
    return lines


def block_lines(results):
    lines = []
    for deck, figure, corner, single, double, verdicts, note in results:
        row = block_row(figure, corner)
        shown = verdicts[1] if verdicts[1] in ("failed", "miss") else verdicts[1]
        lines.append((deck, figure.row, corner, row.limit_text(), number(single), number(double),
                      number(margin(row, single)), number(margin(row, double)), change(single, double),
                      {"miss": "missed", "pass": "met"}.get(shown, shown), note))
    return lines


def worst_margins(results, blocks):
    """(share, title, corner) of the smallest margin at 2x among rows with a non-zero limit."""
    found = []
    for row, corner, _, double, _ in results:
        if corner and corner in row.corners and not row.stretch:
            value = share(row, double)
            if value is not None:
                found.append((value, row.name if row.group == "specification" else target_title(row), corner))
    for deck, figure, corner, _, double, _, _ in blocks:
        value = share(block_row(figure, corner), double)
        if value is not None:
            found.append((value, f"{deck}: {figure.row}", corner))
    return sorted(found)


def document(out, base, command, started, kept):
    results = bench_results(lock_rows() + target_rows(), base, out)
    blocks = block_results(out)
    records = [read_record(folder) for folder in sorted(out.iterdir()) if (folder / "run.json").exists()] \
        if out.exists() else []
    cpu = sum(record["cpu_s"] for record in records)
    worst = worst_margins(results, blocks)
    failed = [line for line in bench_lines(results) + block_lines(blocks) if line[9] in ("missed", "failed")]
    lines = [
        "..",
        "   Generated by benches/wire_doubling.py from the runs in build/wire_doubling/ and the sign-off folder",
        f"   {base}. The Findings section is written by hand and kept when the file is generated again.",
        "",
        "Doubled wire",
        "============",
        "",
        f"Run: ``{command}``, started {started}, {cpu / 60:.0f} CPU minutes in all. Generated "
        f"{datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}.",
        "",
        "Nothing analog is drawn, so doubled wire stands in for the layout. At 2x every local net carries "
        "0.30 fF in place of 0.15 fF and every route estimate twice its value (the route factor of "
        "``benches/spice.py``); gate loads are unchanged. The 1x figures of the specification's rows and "
        "the lane's targets come from the sign-off folder named above; the 1x block figures come from block "
        "decks run at 1x by the same command. Margin is the distance to the nearer limit, positive while met, in "
        "the row's unit. A figure that a run did not print, or a run that stopped, is a failed row.",
        "",
        "Specification rows and lane targets",
        "-----------------------------------",
        "",
    ]
    lines += table(["Row", "Figure", "Corner", "Limit", "1x", "2x", "Margin 1x", "Margin 2x", "Change", "At 2x",
                    "Note"], bench_lines(results))
    lines += ["Block figures", "-------------", ""]
    lines += table(["Deck", "Figure", "Corner", "Limit", "1x", "2x", "Margin 1x", "Margin 2x", "Change", "At 2x",
                    "Note"], block_lines(blocks))
    if worst:
        value, title, corner = worst[0]
        lines += [f"The smallest margin at 2x, as a share of its limit, is {100 * value:.0f}% ({title}, {corner}). "
                  f"{len(failed)} rows missed or failed at 2x.", ""]
    lines += ["Runs", "----", "", "Start times are UTC. The netlist column is the digest the run was made on "
              "(for a block deck, of its own cards and the subcircuits it reaches).", ""]
    lines += table(["Run", "Started", "Exit", "CPU s", "Commit", "Netlist", "Stopped by"],
                   [(f"{record['job']} {record['corner']} {'2x' if record['wire'] == DOUBLE else '1x'}",
                     record["started"][:16].replace("T", " "), record["exit"], record["cpu_s"], record["head"],
                     record["netlist"], record["error"] if record["exit"] else "") for record in records])
    lines += [FINDINGS, "-" * len(FINDINGS), ""]
    lines += kept or ["No findings written yet.", ""]
    return "\n".join(lines).rstrip() + "\n", worst, failed


def kept_findings(path):
    if not Path(path).exists():
        return []
    text = Path(path).read_text().splitlines()
    for index in range(len(text) - 1):
        if text[index] == FINDINGS and set(text[index + 1]) == {"-"}:
            return text[index + 2:]
    return []


def plot(worst, path):
    """Margins at 2x as a share of their limits, the smallest first."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = worst[:24]
    figure, axes = plt.subplots(figsize=(7, 0.28 * len(shown) + 1.2), dpi=90)
    labels = [f"{title[:48]} ({corner})" for _, title, corner in shown]
    values = [100 * value for value, _, _ in shown]
    axes.barh(range(len(shown)), values, color=["tab:red" if value < 0 else "tab:blue" for value in values])
    axes.set_yticks(range(len(shown)), labels, fontsize=6)
    axes.invert_yaxis()
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("margin at doubled wire, % of the limit")
    axes.set_title("Smallest margins at 2x wire", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--base", type=Path, required=True, help="sign-off folder of the same commit, for the 1x figures")
    parser.add_argument("--out", type=Path, default=BUILD)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--plot", type=Path, default=PLOT)
    parser.add_argument("--workers", type=int, default=12, help="runs started at once; the simulator slots bound ngspice")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--only", choices=("decks", "benches"), help="run only the block decks or only the benches")
    parser.add_argument("--deck", action="append", choices=DECKS, help="with --only decks: run only these decks")
    parser.add_argument("--resume", action="store_true", help="keep finished runs made on the same netlist")
    parser.add_argument("--document-only", action="store_true")
    args = parser.parse_args()

    base_values(args.base)
    corners = args.corner or list(CORNERS)
    command = "python3 benches/wire_doubling.py " + " ".join(sys.argv[1:])
    args.out.mkdir(parents=True, exist_ok=True)
    sweep_path = args.out / "sweep.json"
    if not args.document_only:
        jobs = []
        if args.only != "decks":
            jobs += bench_jobs(corners, args.out)
        if args.only != "benches":
            jobs += deck_jobs(corners, (SINGLE, DOUBLE), args.deck or DECKS)
        started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        count = sweep(jobs, args.out, args.workers, args.resume)
        earlier = json.loads(sweep_path.read_text()) if sweep_path.exists() and args.resume else {}
        sweep_path.write_text(json.dumps({"started": earlier.get("started", started),
                                          "command": earlier.get("command", command) if count == 0 else command}) + "\n")
    kept = json.loads(sweep_path.read_text()) if sweep_path.exists() else {}
    text, worst, failed = document(args.out, args.base, kept.get("command", command), kept.get("started", "unknown"),
                                   kept_findings(args.doc))
    args.doc.write_text(text)
    if worst:
        plot(worst, args.plot)
        value, title, corner = worst[0]
        print(f"worst_margin_2x_pct = {100 * value:.4g}")
        print(f"worst_margin_2x_row = {title} ({corner})")
    for line in failed:
        print(f"{line[9]} at 2x: {line[0]} {line[2]} {line[1]} {line[10]}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
