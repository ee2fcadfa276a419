#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
# both temperatures of each library, because the worst setup path is slower cold than hot at 1.60 V
CORNERS = {
    "slow_cold": "ss_n40C_1v60",
    "slow_hot": "ss_100C_1v60",
    "fast_cold": "ff_n40C_1v95",
    "fast_hot": "ff_100C_1v95",
}
TYPICAL = "tt_025C_1v80"
TYPICAL_VDD = 1.8
STAGE = "sky130hd/pa_cal/base"

# timing with one corner loaded, the routed database and its extracted wiring
TIMING_TCL = r"""
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set reports $::env(FLOW_REPORTS)
report_checks -path_delay max -group_path_count 5 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 > $reports/hold.rpt
report_power > $reports/power.rpt
report_power -format json > $reports/power.json
puts "figure setup_slack [worst_slack -max]"
puts "figure hold_slack [worst_slack -min]"

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set count 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP} || [string match *fill* [$master getName]]} {
        continue
    }
    incr count
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "figure cells $count"
puts "figure cell_area $area"
"""

FIGURE = re.compile(r"^figure (\w+) (\S+)$")
DRC_RECORD = re.compile(r"^\s*violation type:", re.M)
DRC_PLACE = re.compile(r"^\s*bbox = \(.*\) - \(.*\) on Layer \S+", re.M)
DRC_LOG = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", re.M)
ANTENNA_LOG = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", re.M)


class FlowFailure(Exception):
    pass


def routed_drc(report, log):
    """Violations left after detailed routing, from its report, checked against its log."""
    counted = len(DRC_RECORD.findall(report))
    if counted != len(DRC_PLACE.findall(report)) or (report.strip() and not counted):
        raise FlowFailure("the routed DRC report has lines that are not violation records")
    logged = DRC_LOG.findall(log)
    if not logged:
        raise FlowFailure("the routing log has no violation count")
    if int(logged[-1]) != counted:
        raise FlowFailure(f"the routing log counts {logged[-1]} violations and its report {counted}")
    return counted


def antenna_violations(report, log):
    """Nets that break the antenna rule after routing, from the last check of the routing log."""
    logged = ANTENNA_LOG.findall(log)
    if not logged:
        raise FlowFailure("the routing log has no antenna check")
    count = int(logged[-1])
    if count and not report.strip():
        raise FlowFailure(f"the routing log counts {count} antenna violations and its report is empty")
    return count


def corner_figures(text):
    figures = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise FlowFailure(f"unreadable figure: {line.strip()}") from None
            if not math.isfinite(figures[match[1]]):
                raise FlowFailure(f"the timing run printed {line.strip()}")
    missing = {"setup_slack", "hold_slack", "cells", "cell_area"} - figures.keys()
    if missing:
        raise FlowFailure(f"the timing run printed no {', '.join(sorted(missing))}")

    # opensta gives a huge slack where no path is timed, for example with the clock missing
    for name in ("setup_slack", "hold_slack"):
        if abs(figures[name]) > 1e3:
            raise FlowFailure(f"{name} of {figures[name]:g} ns, so no path was timed")
    return figures


def worst(by_corner):
    """The least value and its corner."""
    corner = min(by_corner, key=by_corner.get)
    return by_corner[corner], corner


def total_power(text):
    try:
        watts = float(json.loads(text)["Total"]["total"])
    except (ValueError, KeyError, TypeError):
        raise FlowFailure("the power report has no total") from None
    if not watts > 0:
        raise FlowFailure(f"the power report gives {watts} W")
    return watts


def leakage_current(text):
    """Leakage current in microamps from the typical supply, from the leakage power of the same report."""
    try:
        watts = float(json.loads(text)["Total"]["leakage"])
    except (ValueError, KeyError, TypeError):
        raise FlowFailure("the power report has no leakage total") from None
    if not (math.isfinite(watts) and watts > 0):
        raise FlowFailure(f"the power report gives a leakage of {watts} W")
    return watts / TYPICAL_VDD * 1e6


def read(path):
    if not path.is_file():
        raise FlowFailure(f"missing report {path}")
    return path.read_text(errors="replace")


def run(command, log, environment, minutes):
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                  cwd=log.parent, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowFailure(f"{command[0]} ran past {minutes} minutes; see {log}") from None
    if done.returncode:
        raise FlowFailure(f"{command[0]} stopped with exit code {done.returncode}; see {log}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"] if len(sys.argv) < 2 else sys.argv[1]).resolve()
    flow_home = Path(os.environ["FLOW_HOME"])
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(pdk))

    # stock flow up to the routed, filled database
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2",
         "route"], folder / "flow.log", environment, 20)
    results, reports, logs = (work / kind / STAGE for kind in ("results", "reports", "logs"))
    route_log = read(logs / "5_2_route.log")
    drc = routed_drc(read(reports / "5_route_drc.rpt"), route_log)
    antennas = antenna_violations(read(reports / "drt_antennas.log"), route_log)

    # each corner alone, then the typical library for power
    figures = {}
    for corner, library in [*CORNERS.items(), ("typical", TYPICAL)]:
        place = folder / corner
        place.mkdir(exist_ok=True)
        (place / "timing.tcl").write_text(TIMING_TCL)
        corner_environment = dict(environment, FLOW_LIBERTY=str(pdk / LIBRARY.format(library)),
                                  FLOW_ODB=str(results / "5_route.odb"), FLOW_SDC=str(results / "5_route.sdc"),
                                  FLOW_RCX_RULES=str(flow_home / "platforms/sky130hd/rcx_patterns.rules"),
                                  FLOW_REPORTS=str(place))
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", "timing.tcl"], place / "timing.log",
            corner_environment, 5)
        figures[corner] = corner_figures(read(place / "timing.log"))
    power_report = read(folder / "typical" / "power.json")
    power = total_power(power_report)
    leakage = leakage_current(power_report)

    setup = {corner: figures[corner]["setup_slack"] for corner in CORNERS}
    hold = {corner: figures[corner]["hold_slack"] for corner in CORNERS}
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst(setup)[0]:.4f}")
    print(f"hold_slack_ns = {worst(hold)[0]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"leakage_ua = {leakage:.5f}")
    print(f"cells = {figures['typical']['cells']:.0f}")
    print(f"cell_area_um2 = {figures['typical']['cell_area']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowFailure, KeyError) as failure:
        print(f"flow: {failure}", file=sys.stderr)
        sys.exit(1)
