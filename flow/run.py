#!/usr/bin/env python3
"""pll_ctrl through the stock OpenROAD flow"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "pll_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
THREADS = 2
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"(-?\d+(?:\.\d+)?)"
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
CELL_COUNT = re.compile(r"^cell count (\d+)$", re.MULTILINE)
CORE_AREA = re.compile(r"^core area " + NUMBER + r"$", re.MULTILINE)
SLACK_BOUND_NS = 1000.0
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


class ReportError(RuntimeError):
    pass


def single(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def route_violations(log_text, report_text):
    """Violations left by detailed routing, from its log and its DRC report, which must agree."""
    counts = ROUTE_VIOLATIONS.findall(log_text)
    if not counts:
        raise ReportError("detailed route log: no violation count")
    last = int(counts[-1])
    entries = len(DRC_ENTRY.findall(report_text))
    if entries != last:
        raise ReportError(f"detailed route: the log counts {last} violations and the DRC report {entries}")
    return last


def antenna_violations(text):
    return int(single(ANTENNA_NETS, text, "antenna check"))


def worst_slacks(text):
    """Setup and hold slack in ns from one corner's timing session."""
    slacks = {}
    for side, value in WORST_SLACK.findall(text):
        if side in slacks:
            raise ReportError(f"worst {side} slack printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"worst {side} slack unreadable: '{value}'") from None
        if not abs(slack) < SLACK_BOUND_NS:
            raise ReportError(f"worst {side} slack {value} ns: no constrained path")
        slacks[side] = slack
    for side in ("max", "min"):
        if side not in slacks:
            raise ReportError(f"no worst {side} slack")
    return slacks["max"], slacks["min"]


def worst_of_corners(results):
    """Smallest setup and hold slack over the corners, each with the corner that gave it."""
    if not results:
        raise ReportError("no corner was timed")
    setup = min(results, key=lambda corner: results[corner][0])
    hold = min(results, key=lambda corner: results[corner][1])
    return (results[setup][0], setup), (results[hold][1], hold)


def design_size(text):
    return int(single(CELL_COUNT, text, "cell count")), float(single(CORE_AREA, text, "core area"))


def folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {name: work / name / tail for name in ("logs", "reports", "results")}


def run_flow(work):
    if not (FLOW_HOME / "Makefile").is_file():
        raise ReportError(f"no flow in {FLOW_HOME}")

    # Stop at finish, because the flow's lvs target fails as installed.
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", "finish"]
    log = work / "flow.log"
    print(f"running the flow, log in {log}", flush=True)

    # Drop a calling make's job server: the flow's targets run out of order under -j.
    env = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    with open(log, "w") as handle:
        status = subprocess.run(command, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise ReportError(f"the flow stopped with status {status}")


def time_corner(corner, results, work):
    env = dict(os.environ)
    env.update({
        "CORNER_LIB": str(FLOW_HOME / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]),
        "FINAL_ODB": str(results / "6_final.odb"),
        "FINAL_SPEF": str(results / "6_final.spef"),
        "FLOW_SDC": str(FLOW / "constraint.sdc"),
    })
    for name in ("FINAL_ODB", "FINAL_SPEF"):
        if not Path(env[name]).is_file():
            raise ReportError(f"missing {env[name]}")
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(FLOW / "timing.tcl")]
    print(f"timing the routed block at the {corner} corner", flush=True)
    done = subprocess.run(command, env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (work / f"timing_{corner}.log").write_text(text)
    if done.returncode:
        raise ReportError(f"openroad stopped with status {done.returncode} at the {corner} corner")
    if "[ERROR" in text:
        raise ReportError(f"openroad reported an error at the {corner} corner")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK, help="flow work folder")
    parser.add_argument("--reuse", action="store_true", help="read the last run again instead of running the flow")
    args = parser.parse_args()
    work = args.work.resolve()

    try:
        # run the flow afresh
        if not args.reuse:
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            run_flow(work)
        paths = folders(work)

        # read the router's and the antenna checker's counts
        route_log = (paths["logs"] / "5_2_route.log").read_text()
        drc_report = (paths["reports"] / "5_route_drc.rpt").read_text()
        drc = route_violations(route_log, drc_report)

        # time each corner alone
        texts = {corner: time_corner(corner, paths["results"], work) for corner in CORNER_LIBS}
        antennas = max(antenna_violations(text) for text in texts.values())
        slacks = {corner: worst_slacks(text) for corner, text in texts.items()}
        (setup, setup_corner), (hold, hold_corner) = worst_of_corners(slacks)
        cells, core = design_size(texts["slow"])
    except (OSError, ReportError) as error:
        print(f"flow failed: {error}")
        return 1

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner} corner: setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns")
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"violations = {drc + antennas}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {core:.1f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
