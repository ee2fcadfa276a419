#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "pa_cal.sv"
BENCHES = {"cases": ROOT / "rtl" / "pa_cal_tb.sv", "reset": ROOT / "rtl" / "pa_cal_reset_tb.sv"}

CASE = re.compile(r"case (\d+) (.+): code (\d+) ideal (\d+) done (\d+) pulses (\d+) (pass|FAIL (\d+) \((.*)\))")
UNCOVERED = re.compile(r"target code (\d+) has no case FAIL")
SUMMARY = re.compile(r"summary cases (\d+) failures (\d+)")
UNKNOWN = re.compile(r"unknown output bit \d .*")
RESET_SUMMARY = re.compile(r"summary samples (\d+) unknowns (\d+)")
FINISH = re.compile(r".+: \$finish called at \d+ \(\w+\)")


class BenchFailure(Exception):
    pass


def parse_cases(text):
    """(cases, failures, misses) of the self-checking bench; any line it does not expect voids the run."""
    numbers, misses, uncovered, summaries = [], [], 0, []
    for line in filter(None, map(str.strip, text.splitlines())):
        if match := CASE.fullmatch(line):
            numbers.append(int(match[1]))
            if match[8]:
                misses.append(f"case {match[1]} {match[2]}: {match[9]}")
        elif match := UNCOVERED.fullmatch(line):
            uncovered += 1
            misses.append(f"target code {match[1]} has no case")
        elif match := SUMMARY.fullmatch(line):
            summaries.append((int(match[1]), int(match[2])))
        elif not FINISH.fullmatch(line):
            raise BenchFailure(f"unexpected line from the logic bench: {line[:120]}")
    if len(summaries) != 1:
        raise BenchFailure("the logic bench did not finish with one summary")
    cases, failures = summaries[0]
    if numbers != list(range(1, cases + 1)):
        raise BenchFailure(f"the logic bench reports {cases} cases and printed {len(numbers)}")
    if failures != len(misses):
        raise BenchFailure(f"the logic bench reports {failures} failures and printed {len(misses)}")
    return cases, failures, misses


def parse_reset(text):
    """Unknown output bits of the reset test."""
    summaries, listed = [], 0
    for line in filter(None, map(str.strip, text.splitlines())):
        if match := RESET_SUMMARY.fullmatch(line):
            summaries.append((int(match[1]), int(match[2])))
        elif UNKNOWN.fullmatch(line):
            listed += 1
        elif not FINISH.fullmatch(line):
            raise BenchFailure(f"unexpected line from the reset test: {line[:120]}")
    if len(summaries) != 1:
        raise BenchFailure("the reset test did not finish with one summary")
    samples, unknowns = summaries[0]
    if samples == 0 or unknowns != listed:
        raise BenchFailure(f"the reset test reports {unknowns} unknowns over {samples} samples and listed {listed}")
    return unknowns


def simulate(name, bench, folder):
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(DESIGN)],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchFailure(f"iverilog failed on {bench.name}; see {log}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise BenchFailure(f"vvp stopped with exit code {ran.returncode}; see {log}")
    return ran.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"] if len(sys.argv) < 2 else sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases, failures, misses = parse_cases(simulate("cases", BENCHES["cases"], folder))
    unknowns = parse_reset(simulate("reset", BENCHES["reset"], folder))
    for miss in misses:
        print(f"miss: {miss}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, KeyError, subprocess.TimeoutExpired) as failure:
        print(f"logic bench: {failure}", file=sys.stderr)
        sys.exit(1)
