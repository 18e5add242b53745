#!/usr/bin/env python3
"""Every block's shortest deck at the crossed corners, judged against the block table's limits."""

import argparse
import datetime
import hashlib
import json
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
from block_figures import FIGURES, judge, parse  # noqa: E402
from run_block import CASES  # noqa: E402

DOC = ROOT / "doc" / "crossed_corners.rst"
BUILD = ROOT / "build" / "crossed"
FINDINGS = "Findings"

# Decks in run order. cm_loop_hold runs last because its cell may change while the sweep runs.
DECKS = [
    ("tx_serializer", "tx_serializer"),
    ("cml_driver", "cml_driver_dip"),
    ("clk_park", "clk_park"),
    ("preamp", "preamp"),
    ("strongarm", "strongarm"),
    ("trim_dac", "trim_dac"),
    ("cml2cmos", "cml2cmos"),
    ("clk_buf", "clk_buf"),
    ("deskew_line", "deskew_line"),
    ("clk_path", "clk_path"),
    ("dff_static", "dff_static"),
    ("dff_tspc", "dff_tspc"),
    ("rx_deser", "rx_deser"),
    ("cm_loop", "cm_loop_hold"),
]

CHOICE = {
    "cml_driver_dip": "The tail current dip is the driver's only row with a limit, and cml_driver_dip prints it "
                      "with the swing in 4.6 ns instead of 24.6 ns.",
    "cm_loop_hold": "The tail gate error after the fourth wake is the loop's only row with a limit, and only "
                    "cm_loop_hold prints it.",
    "clk_path": "The clock path's own rows (D, sampling shift, supply move) come from clk_path alone, while "
                "cml2cmos, deskew_line and clk_buf each judge their own rows, so all four run.",
}

NOT_RUN = [
    ("cml_driver", "Its rows (tail current at a 0.412 V tail gate, header drop, swing) carry no limit, and "
                   "cml_driver_dip judges the driver's limited row."),
    ("cm_loop", "Its rows (tail gate at the operating point, settling to 2 mV) carry no limit, and "
                "cm_loop_hold judges the loop's limited row."),
    ("dff_tspc_park", "It came after the table. It was run by hand at the four crossed cases and at ff_hot with "
                      "run_block.py: q moved at most 0.037 mV through the park, within the 35 mV limit."),
    ("tx_clock_skew", "Its clock lags are read by benches/tx_skew.py, not by the block runner, and carry no "
                      "limit of their own; the lane's sampling phase at each corner shows them."),
]


# Runs

def git_state(deck):
    head = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "analog", f"benches/blocks/{deck}.sp"], cwd=ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    # a modified file is named with the start of its content's hash, so a run can be matched to its netlist
    modified = []
    for name in sorted(line[3:] for line in changed if line.strip()):
        path = ROOT / name
        digest = hashlib.sha1(path.read_bytes()).hexdigest()[:8] if path.exists() else "deleted"
        modified.append(f"{name} {digest}")
    return {"head": head, "modified": modified}


def first_error(folder, deck):
    """The simulator's first error line, else what run_block reported."""
    log = folder / f"{deck}.log"
    if log.exists():
        text = log.read_text(errors="replace")
        found = spice.ERROR.search(text)
        if found:
            start = text.rfind("\n", 0, found.start()) + 1
            end = text.find("\n", found.end())
            return text[start:end if end >= 0 else None].strip()
    errors = folder / "errors.txt"
    return errors.read_text().strip() if errors.exists() else ""


def run(deck, case, out):
    folder = out / f"{deck}.{case}"
    folder.mkdir(parents=True, exist_ok=True)
    state = git_state(deck)
    started = datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
    command = [sys.executable, str(ROOT / "benches" / "run_block.py"), str(ROOT / "benches" / "blocks" / f"{deck}.sp"),
               "--case", case, "--out", str(folder)]
    with open(folder / "figures.txt", "w") as stdout, open(folder / "errors.txt", "w") as stderr:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stdout, stderr=stderr)
        # wait4 gives the CPU of run_block and of the ngspice process it waited for
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {"deck": deck, "case": case, "started": started, "exit": process.returncode,
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "error": first_error(folder, deck), **state}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def sweep(decks, cases, out, jobs, resume=False):
    lock = threading.Lock()

    def one(job):
        record = run(*job, out)
        with lock:
            print(f"{record['deck']} {record['case']}: exit {record['exit']}, {record['cpu_s']} CPU s", flush=True)
        return record

    # cm_loop_hold waits until every other deck has finished
    def wanted(deck, case):
        return not (resume and (out / f"{deck}.{case}" / "run.json").exists())

    first = [(deck, case) for deck in decks if deck != "cm_loop_hold" for case in cases if wanted(deck, case)]
    last = [(deck, case) for deck in decks if deck == "cm_loop_hold" for case in cases if wanted(deck, case)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, first))
        list(pool.map(one, last))


# Document

def results(out, decks, cases):
    rows, runs = [], []
    for block, deck in DECKS:
        if deck not in decks:
            continue
        for case in cases:
            folder = out / f"{deck}.{case}"
            record_path = folder / "run.json"
            record = json.loads(record_path.read_text()) if record_path.exists() else None
            if record and record["exit"] != 0:
                record["error"] = first_error(folder, deck)
            values = parse((folder / "figures.txt").read_text()) if (folder / "figures.txt").exists() else {}
            runs.append((block, deck, case, record))
            corner = CASES[case]["corner"]
            for figure in FIGURES[deck]:
                if record is None:
                    value, verdict, note = None, "failed", "not run"
                elif record["exit"] != 0:
                    # figures printed before the deck stopped are shown, but the row fails with the deck
                    value, verdict, note = judge(figure, values, corner)
                    verdict, note = "failed", "deck stopped"
                else:
                    value, verdict, note = judge(figure, values, corner)
                rows.append((block, deck, case, figure, value, verdict, note))
    return rows, runs


def table(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines]
    return text + [rule, ""]


def number(value):
    return "" if value is None else f"{value:.4g}"


def state_text(record):
    if record is None:
        return ""
    modified = ", ".join(record["modified"]) if record["modified"] else "clean"
    return f"{record['head']} ({modified})"


def stop_reason(record):
    if not record or record["exit"] == 0:
        return ""
    return record["error"].splitlines()[-1].strip() if record["error"] else "no message"


def document(out, decks, cases, command, kept):
    sweep_record = json.loads((out / "sweep.json").read_text()) if (out / "sweep.json").exists() else {}
    rows, runs = results(out, decks, cases)
    cpu = sum(record["cpu_s"] for *_, record in runs if record)
    lines = [
        "..",
        "   Generated by benches/crossed_corners.py from the runs in build/crossed/. The Findings section",
        "   is written by hand and kept when the file is generated again.",
        "",
        "Block decks at crossed corners",
        "==============================",
        "",
        f"Run: ``{command}``, started {sweep_record.get('started', 'unknown')} and ended "
        f"{sweep_record.get('ended', 'unknown')}, {cpu:.0f} CPU s in all ({sweep_record.get('jobs', '?')} ngspice "
        "processes at a time).",
        "",
        "The locked corners pair slow devices with a low supply, heat and high passives, and fast devices "
        "with the opposite. The specification allows any supply from 0.665 to 0.735 V, any temperature "
        "from 0 to 105 C and passives 15% either way, so each block's shortest deck is also run at four "
        "crossings of them. Each case keeps its device corner's own values except those it names.",
        "",
    ]
    lines += table(["Case", "Devices", "Supply", "Temperature", "rscale, cscale"],
                   [(case, CASES[case]["corner"], f"{CASES[case]['vdd']:g} V", f"{CASES[case]['temp']:g} C",
                     f"{CASES[case]['rscale']:g}") for case in cases])
    lines += [
        "One case of one deck runs as ``python3 benches/run_block.py benches/blocks/DECK.sp --case CASE``, "
        "in its own folder ``build/crossed/DECK.CASE``.",
        "",
        "Decks",
        "-----",
        "",
        "Where a block has several decks, the shortest one that prints its rows with a limit is run.",
        "",
    ]
    lines += [f"- ``{deck}``: {text}" for deck, text in CHOICE.items() if deck in decks]
    lines += [f"- ``{deck}`` is not run. {text}" for deck, text in NOT_RUN]
    lines += [f"- ``{deck}`` is not run, because this sweep was limited to other decks."
              for _, deck in DECKS if deck not in decks]
    lines += [
        "",
        "Limits",
        "------",
        "",
        "Each limit is the one the README's block table gives for the row, or the limit named in "
        "the row itself. A limit the table states for one device corner only (the clock path's D "
        "and the duty trim span, both plans at ss) is held at the crossed cases of that device "
        "corner and only reported at the others. The trim DAC's range (stated at ss) and largest step "
        "(stated at ff) are held at every case, because the offset they must cover does not follow the "
        "corner. Targets and plan figures are held like limits. A row without a limit is reported. A figure that "
        "is missing, not a number or NaN fails, and so does every row of a deck whose simulation "
        "failed. Where a row takes several figures, the worst is shown.",
        "",
        "Results",
        "-------",
        "",
    ]
    body = []
    for block, deck, case, figure, value, verdict, note in rows:
        shown = f"{number(value)} {figure.unit}".strip() if value is not None else note
        body.append((block, deck, case, figure.row, shown, figure.limit(CASES[case]["corner"]) or "", verdict))
    lines += table(["Block", "Deck", "Case", "Figure", "Value", "Limit", "Verdict"], body)
    lines += [
        "Runs",
        "----",
        "",
        "Each run's git state is the commit and the analog or deck files modified in the tree at its start, "
        "with the first eight digits of the content's SHA-1 where the run recorded it. Start times are UTC.",
        "",
    ]
    lines += table(["Deck", "Case", "Started", "Exit", "CPU s", "Git state", "Stopped by"],
                   [(deck, case, record["started"][11:16] if record else "", record["exit"] if record else "not run",
                     record["cpu_s"] if record else "", state_text(record), stop_reason(record))
                    for _, deck, case, record in runs])
    failed = [row for row in rows if row[5] in ("miss", "failed")]
    lines += [f"{len(failed)} of {sum(1 for row in rows if row[5] != 'reported')} judged rows missed or failed.", ""]
    lines += [FINDINGS, "-" * len(FINDINGS), ""]
    lines += kept or ["No findings written yet.", ""]
    return "\n".join(lines).rstrip() + "\n"


def kept_findings(path):
    if not path.exists():
        return []
    text = path.read_text().splitlines()
    for index in range(len(text) - 1):
        if text[index] == FINDINGS and set(text[index + 1]) == {"-"}:
            return text[index + 2:]
    return []


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--deck", action="append", choices=[deck for _, deck in DECKS], help="run only these decks")
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run only these cases")
    parser.add_argument("--out", type=Path, default=BUILD)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--resume", action="store_true", help="keep the runs that --out already holds")
    parser.add_argument("--document-only", action="store_true", help="write the document from the runs in --out")
    args = parser.parse_args()

    decks = args.deck or [deck for _, deck in DECKS]
    cases = args.case or list(CASES)
    command = "python3 benches/crossed_corners.py " + " ".join(sys.argv[1:])
    args.out.mkdir(parents=True, exist_ok=True)

    if not args.document_only:
        started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        sweep(decks, cases, args.out, args.jobs, args.resume)
        ended = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        record = {"started": started, "ended": ended, "jobs": args.jobs, "command": command}
        previous = args.out / "sweep.json"
        if args.resume and previous.exists():
            earlier = json.loads(previous.read_text())
            record["started"] = earlier["started"]
            record["command"] = f"{earlier['command']}`` and then ``{command}"
        (args.out / "sweep.json").write_text(json.dumps(record) + "\n")
    record = json.loads((args.out / "sweep.json").read_text()) if (args.out / "sweep.json").exists() else {}
    args.doc.write_text(document(args.out, decks, cases, record.get("command", command), kept_findings(args.doc)))

    rows, _ = results(args.out, decks, cases)
    failed = [row for row in rows if row[5] in ("miss", "failed")]
    for block, deck, case, figure, value, verdict, note in failed:
        print(f"{verdict}: {deck} {case} {figure.row} {number(value)} {note}".rstrip())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
