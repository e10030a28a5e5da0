import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "pomtic_ctrl" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "pomtic_ctrl"
CORNERS = ("slow", "fast")
# the flow's own all-corner slack must agree with the corner run within this
AGREEMENT_NS = 0.1

# a plain read_spef gave the fast corner the slow corner's net capacitance, so each corner reads the SPEF
CORNER_TCL = """\
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env(POMTIC_[string toupper $corner]_LIBS) { read_liberty -corner $corner $lib }
}
read_db $::env(POMTIC_RESULTS)/6_final.odb
read_sdc $::env(POMTIC_RESULTS)/6_final.sdc
foreach corner {slow fast} { read_spef -corner $corner $::env(POMTIC_RESULTS)/6_final.spef }
set_propagated_clock [all_clocks]
set report [open $::env(POMTIC_REPORT) w]
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set path [lindex [find_timing_paths -scenes $corner -path_delay $side -sort_by_slack] 0]
    if {$path eq ""} { error "no $check path at $corner" }
    puts $report "$check $corner [sta::format_time [$path slack] 4]"
  }
}
set unrouted 0
foreach net [[[[ord::get_db] getChip] getBlock] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts $report "unrouted $unrouted"
close $report
"""

ROUTE_KEYS = {
    "drc_violations": "detailedroute__route__drc_errors",
    "antenna_nets": "detailedroute__antenna__violating__nets",
}
FINAL_KEYS = {
    "flow_setup_slack_ns": "finish__timing__setup__ws",
    "flow_hold_slack_ns": "finish__timing__hold__ws",
    "cells": "finish__design__instance__count__stdcell",
    "flip_flops": "finish__design__instance__count__class:sequential_cell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "core_area_um2": "finish__design__core__area",
    "die_area_um2": "finish__design__die__area",
    "utilization": "finish__design__instance__utilization",
}
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class FlowError(Exception):
    pass


def parse_corners(text):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 3 and words[0] in ("setup", "hold") and words[1] in CORNERS:
            key = (words[0], words[1])
            value = words[2]
        elif len(words) == 2 and words[0] == "unrouted":
            key = "unrouted"
            value = words[1]
        else:
            raise FlowError(f"corner report line {number} unparsed: {line!r}")
        if key in found:
            raise FlowError(f"corner report names {key} twice")
        try:
            found[key] = int(value) if key == "unrouted" else float(value)
        except ValueError:
            raise FlowError(f"corner report line {number} has no number: {line!r}") from None
    wanted = [(check, corner) for check in ("setup", "hold") for corner in CORNERS] + ["unrouted"]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise FlowError(f"corner report lacks {missing}")
    return found


def parse_metrics(text, keys, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not JSON: {error}") from None
    values = {}
    for figure, key in keys.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{name} lacks a number for {key}")
        values[figure] = value
    return values


def check_derate(sdc):
    missing = [line for line in DERATES if line not in sdc]
    if missing:
        raise FlowError(f"final SDC lacks {missing}")


def worst(corners, check):
    return min(corners[(check, corner)] for corner in CORNERS)


def summarise(corners, route, final):
    setup = worst(corners, "setup")
    hold = worst(corners, "hold")
    for figure, ours in (("flow_setup_slack_ns", setup), ("flow_hold_slack_ns", hold)):
        if abs(final[figure] - ours) > AGREEMENT_NS:
            raise FlowError(f"the flow's {figure} {final[figure]:.4f} disagrees with the corner run's {ours:.4f}")
    figures = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": route["drc_violations"] + route["antenna_nets"] + corners["unrouted"],
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = corners[("setup", corner)]
        figures[f"hold_slack_{corner}_ns"] = corners[("hold", corner)]
    figures.update(route)
    figures["unrouted_nets"] = corners["unrouted"]
    figures.update(final)
    figures["cells"] = int(final["cells"])
    figures["flip_flops"] = int(final["flip_flops"])
    return figures


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


def flow_variables(make, names):
    result = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            found[name] = value.split()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow configuration gives no {missing}")
    return found


def run(out):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    out.mkdir(parents=True, exist_ok=True)
    # a rerun in the same folder starts clean, so an old result can't pass
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / folder, ignore_errors=True)
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}", "NUM_CORES=2"]
    variables = flow_variables(make, ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    if tuple(variables["CORNERS"]) != CORNERS:
        raise FlowError(f"the flow's CORNERS are {variables['CORNERS']}, not {list(CORNERS)}")

    start = time.monotonic()
    with open(out / "flow.log", "w") as log:
        status = subprocess.run(make + ["finish"], cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - start) / 60
    if status:
        raise FlowError(f"the flow failed (make exit {status}), see {out / 'flow.log'}")

    results = out / "results" / PLATFORM / DESIGN / "base"
    logs = out / "logs" / PLATFORM / DESIGN / "base"
    check_derate(read(results / "6_final.sdc"))
    report = out / "corners.rpt"
    report.unlink(missing_ok=True)
    (out / "corners.tcl").write_text(CORNER_TCL)
    env.update(
        POMTIC_RESULTS=str(results),
        POMTIC_REPORT=str(report),
        POMTIC_SLOW_LIBS=" ".join(variables["SLOW_LIB_FILES"]),
        POMTIC_FAST_LIBS=" ".join(variables["FAST_LIB_FILES"]),
    )
    with open(out / "corners.log", "w") as log:
        status = subprocess.run(
            ["openroad", "-no_init", "-threads", "2", "-exit", str(out / "corners.tcl")],
            cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT,
        ).returncode
    if status:
        raise FlowError(f"the corner run failed (exit {status}), see {out / 'corners.log'}")

    figures = summarise(
        parse_corners(read(report)),
        parse_metrics(read(logs / "5_2_route.json"), ROUTE_KEYS, "5_2_route.json"),
        parse_metrics(read(logs / "6_report.json"), FINAL_KEYS, "6_report.json"),
    )
    figures["flow_minutes"] = minutes
    return figures


def main():
    parser = argparse.ArgumentParser(description="OpenROAD flow of pomtic_ctrl on sg13g2_stdcell")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    out = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if out is None:
        sys.exit("flow: give --out or run under signoff ($SIGNOFF_DIR)")
    try:
        figures = run(out.resolve())
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
