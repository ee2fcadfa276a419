#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges and judges every figure."""

import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/pa_crossings.toml"
ROW_FILES = ["signoff/pa.limits.toml", "signoff/pa.toml"]
BENCHES = ["ac", "power", "trim", "cal_fast", "comparator_offset"]
MOST_AT_ONCE = 3

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SUMMARY_WORD = re.compile(r"\w+=\S+")


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def load_rows(root=ROOT):
    rows = []
    for name in ROW_FILES:
        rows += read_toml(root / name).get("spec", [])
    return rows


def load_extremes(root=ROOT):
    corners = read_toml(root / ROW_FILES[0]).get("corner", [])
    return [corner["name"] for corner in corners if corner["process"] != "tt"]


def load_crossings(root=ROOT):
    return read_toml(root / CONFIG).get("corner", [])


def parse_figures(text):
    """{name: [printed value, ...]} of the lines 'name = value'; a value that is no number is kept as printed."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        words = match[2].split()
        figures.setdefault(match[1].lower(), []).append(words[0] if words else "")
    return figures


def as_number(text):
    if not NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def applies(row, bench, extremes):
    """A row is judged at the crossings when it is binding at any locked extreme."""
    if row.get("stretch") or row.get("figure", "").split(".")[0] != bench:
        return False
    corners = row.get("corners")
    return not corners or bool(set(corners) & set(extremes))


def margin(row, value):
    """Distance inside the row's limits, negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def limits_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def judge(bench, figures, rows, extremes):
    """(failures, misses) of one run's figures against the rows that bind its bench."""
    failures, misses = [], []
    if not figures:
        failures.append("no line 'name = value' was printed")
    for name, printed in figures.items():
        if any(as_number(text) is None for text in printed):
            failures.append(f"{name} printed as {' '.join(repr(text) for text in printed)}")
    for row in rows:
        if not applies(row, bench, extremes):
            continue
        name = row["figure"].split(".", 1)[1].lower()
        values = [as_number(text) for text in figures.get(name, [])]
        if not values:
            failures.append(f"{name} missing (row {row['name']})")
            continue
        if None in values:
            continue
        value = worst(row, values)
        if margin(row, value) < 0:
            unit = f" {row['unit']}" if row.get("unit") else ""
            misses.append(f"{name} = {value:g}{unit}, {limits_text(row)} (row {row['name']})")
    return failures, misses


def summary_fault(stdout, bench, corner):
    """signoff sim's own word on the run: '' when it printed only figures, else its message."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in stdout.splitlines() if line.startswith(prefix)]
    if not lines:
        return "signoff sim printed no line for the run"
    said = lines[0][len(prefix):]
    if all(SUMMARY_WORD.fullmatch(word) for word in re.sub(r" and \d+ more$", "", said).split(", ")):
        return ""
    return said


def run_all(benches, corners, work, signoff, jobs):
    """One signoff sim over every bench and crossing, so the drawn cells are extracted and matched once."""
    command = [signoff, "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0", "-j", str(jobs),
               "--out", str(work)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        status, stdout = done.returncode, done.stdout + done.stderr
    except OSError as error:
        status, stdout = None, str(error)

    # exit 1 means a missed row somewhere, which the judging below finds for itself
    each = 0 if status in (0, 1) else status
    runs = {}
    for bench in benches:
        for corner in corners:
            log = work / "spec" / bench / corner / "run.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            runs[bench, corner] = {"bench": bench, "corner": corner, "status": each, "stdout": stdout, "log": text}
    return status, runs


def verdict(run, rows, extremes):
    """(result, findings, figures) of one run."""
    figures = parse_figures(run["log"])
    failures, misses = judge(run["bench"], figures, rows, extremes)
    if run["status"] not in (0, 1):
        failures.insert(0, f"signoff sim exited {run['status']}")
    if fault := summary_fault(run["stdout"], run["bench"], run["corner"]):
        failures.insert(0, fault)
    if not run["log"]:
        failures.insert(0, "no run log")
    if run["status"] == 1 and not (failures or misses):
        failures.append("signoff sim exited 1 with every row met here")
    result = "failed" if failures else "missed" if misses else "met"
    return result, failures + misses, figures


def write_csv(path, command, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by scripts/crossings.py, with: {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "corner", "process", "temp_c", "vdd_v", "vpa_v", "res_cap", "result", "findings", "figures"])
        writer.writerows(table)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas between them")
    parser.add_argument("--corners", help="crossing corners, with commas between them (default: every one)")
    parser.add_argument("--work", default="build/crossings", help="folder for the runs")
    parser.add_argument("--csv", default="doc/crossings.csv", help="table to write")
    parser.add_argument("-j", "--jobs", type=int, default=MOST_AT_ONCE, help=f"runs at once, at most {MOST_AT_ONCE}")
    args = parser.parse_args(argv)

    rows, extremes = load_rows(), load_extremes()
    crossings = {corner["name"]: corner for corner in load_crossings()}
    benches = args.benches.split(",")
    chosen = args.corners.split(",") if args.corners else list(crossings)
    if unknown := [name for name in chosen if name not in crossings] + [name for name in benches if name not in BENCHES]:
        parser.error(f"unknown bench or crossing: {', '.join(unknown)}")
    work = ROOT / args.work
    signoff = os.environ.get("SIGNOFF", "signoff")

    # run
    print(f"{len(benches)} benches at {len(chosen)} crossings, {max(1, min(args.jobs, MOST_AT_ONCE))} at once", flush=True)
    status, runs = run_all(benches, chosen, work, signoff, max(1, min(args.jobs, MOST_AT_ONCE)))

    # judge
    table, bad = [], []
    for bench in benches:
        for name in chosen:
            corner = crossings[name]
            result, findings, figures = verdict(runs[bench, name], rows, extremes)
            shown = " ".join(f"{figure}={','.join(values)}" for figure, values in figures.items())
            table.append([bench, name, corner["process"], corner["temp"], corner["vdd"], corner["params"]["vpa"],
                          corner["res"], result, "; ".join(findings), shown])
            if result != "met":
                bad.append(f"{bench} {name}: {result}: {'; '.join(findings)}")

    if status == 1 and not bad:
        bad.append("signoff sim exited 1 with every row met at every crossing")

    # the folders and the number of workers leave the table as it is
    narrowed = (["--benches", args.benches] if benches != BENCHES else []) + (["--corners", args.corners] if args.corners else [])
    command = shlex.join(["python3", "scripts/crossings.py", *narrowed])
    write_csv(ROOT / args.csv, command, table)
    print("\n".join(bad) or "every bench met its rows at every crossing")
    print(f"{len(table) - len(bad)} of {len(table)} runs met their rows; table in {args.csv}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
