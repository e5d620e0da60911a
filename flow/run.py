"""Control logic through the kit's stock OpenROAD flow, with its figures from OpenSTA after routing."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "hemtrip_ctrl"
CORNERS = ("slow", "fast")
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
THREADS = 2

NUMBER = r"-?\d+(?:\.\d+)?"


class ReportError(ValueError):
    pass


def slack_table(text, name):
    """{group: slack} of report_checks -format slack_only."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or not set(lines[1]) == {"-"}:
        raise ReportError(f"{name}: no slack table")
    slacks = {}
    for line in lines[2:]:
        row = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", line)
        if not row or row[1] in slacks:
            raise ReportError(f"{name}: unreadable line '{line}'")
        slacks[row[1]] = float(row[2])
    return slacks


def worst_slack(text, name):
    """Worst slack over the path groups of report_checks -format slack_only."""
    return min(slack_table(text, name).values())


def group_slack(text, name, group):
    """Slack of one path group, which must be in the report."""
    slacks = slack_table(text, name)
    if group not in slacks:
        raise ReportError(f"{name}: no group {group}")
    return slacks[group]


RULE_HEADINGS = ("max slew", "max capacitance", "max fanout")


def rule_violations(text, name):
    """Violators of report_check_types -max_slew -max_capacitance -max_fanout -violators."""
    count, heading = 0, None
    for line in filter(None, map(str.strip, text.splitlines())):
        if line in RULE_HEADINGS:
            heading = line
        elif heading and (line.startswith("Pin ") or set(line) == {"-"}):
            continue
        elif heading and re.fullmatch(rf"\S+(\s+{NUMBER}){{3}} \(VIOLATED\)", line):
            count += 1
        else:
            raise ReportError(f"{name}: unreadable line '{line}'")
    return count


def routing_violations(text, name):
    """Entries of the detailed router's DRC report, each a type, its nets and a box."""
    count, expected = 0, "violation type"
    for line in filter(None, map(str.strip, text.splitlines())):
        if expected == "violation type" and line.startswith("violation type: "):
            count, expected = count + 1, "srcs"
        elif expected == "srcs" and line.startswith("srcs:"):
            expected = "bbox"
        elif expected == "bbox" and re.match(rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+", line):
            expected = "violation type"
        else:
            raise ReportError(f"{name}: unreadable line '{line}'")
    if expected != "violation type":
        raise ReportError(f"{name}: ends inside an entry")
    return count


def antenna_violations(log, name):
    """Nets that break the antenna rule, from check_antennas' summary."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not found:
        raise ReportError(f"{name}: check_antennas printed no summary")
    return int(found[-1])


def unconstrained_endpoints(text, name):
    """Endpoints that check_setup -unconstrained_endpoints lists; an empty report has none."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        return 0
    head = re.fullmatch(r"Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", lines[0])
    if not head or len(lines) != 1 + int(head[1]):
        raise ReportError(f"{name}: unreadable report")
    return int(head[1])


def unconstrained_paths(text, name):
    """Lines 'from START to OUTPUT' of the report's own search for paths with no constraint."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if not re.fullmatch(r"from \S+ to \S+", line):
            raise ReportError(f"{name}: unreadable line '{line}'")
    return len(lines)


def cell_count(text, name):
    row = re.fullmatch(r"\s*cells (\d+)\s*", text)
    if not row:
        raise ReportError(f"{name}: no cell count")
    return int(row[1])


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# Recovery and removal checks of the clears form this path group of OpenSTA
ASYNCHRONOUS = "asynchronous"


def figures(reports, drc_report, report_log):
    """The flow's figures, worst over both corners. Setup and hold cover the
    clock gate's enable checks and the recovery and removal checks too."""
    def table(kind, corner, reader, *group):
        report = f"{kind}_{corner}.rpt"
        return reader(read(reports / report), report, *group)

    checks = {
        "gating_setup": {corner: table("gating_setup", corner, worst_slack) for corner in CORNERS},
        "gating_hold": {corner: table("gating_hold", corner, worst_slack) for corner in CORNERS},
        "recovery": {corner: table("setup", corner, group_slack, ASYNCHRONOUS) for corner in CORNERS},
        "removal": {corner: table("hold", corner, group_slack, ASYNCHRONOUS) for corner in CORNERS},
    }
    setup = {corner: min(table("setup", corner, worst_slack), checks["gating_setup"][corner]) for corner in CORNERS}
    hold = {corner: min(table("hold", corner, worst_slack), checks["gating_hold"][corner]) for corner in CORNERS}
    rules = sum(rule_violations(read(reports / f"rules_{corner}.rpt"), f"rules_{corner}.rpt") for corner in CORNERS)
    routing = routing_violations(read(drc_report), drc_report.name)
    antenna = antenna_violations(read(report_log), report_log.name)
    found = {
        "violations": routing + antenna + rules,
        "routing_violations": routing,
        "antenna_violations": antenna,
        "slew_cap_fanout_violations": rules,
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "unconstrained_endpoints": unconstrained_endpoints(read(reports / "unconstrained.rpt"), "unconstrained.rpt"),
        "unconstrained_paths": unconstrained_paths(read(reports / "unconstrained_paths.rpt"), "unconstrained_paths.rpt"),
        "cells": cell_count(read(reports / "cells.rpt"), "cells.rpt"),
    }
    found["unconstrained"] = found["unconstrained_endpoints"] + found["unconstrained_paths"]
    found |= {f"setup_slack_{corner}_ns": setup[corner] for corner in CORNERS}
    found |= {f"hold_slack_{corner}_ns": hold[corner] for corner in CORNERS}
    for check, slacks in checks.items():
        found[f"{check}_slack_ns"] = min(slacks.values())
        found |= {f"{check}_slack_{corner}_ns": slacks[corner] for corner in CORNERS}
    return found


def run(command, log, environment):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=log.parent)
    if done.returncode:
        raise RuntimeError(f"{command[0]} exited with {done.returncode}; see {log}")


def main(arguments):
    work = Path(arguments[0] if arguments else ROOT / "build" / "flow").resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not hold the OpenROAD flow")
    platform = Path(flow_home) / "platforms" / PLATFORM

    # Stale results would let make skip a stage
    for folder in ("results", "logs", "reports", "objects", "sta"):
        shutil.rmtree(work / folder, ignore_errors=True)
    reports = work / "sta"
    reports.mkdir(parents=True)

    environment = dict(os.environ)
    environment.pop("MAKEFLAGS", None)
    start = time.monotonic()
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}", "finish"], work / "flow.log", environment)

    results = work / "results" / PLATFORM / DESIGN / "base"
    environment |= {"RESULTS_DIR": str(results), "HEMTRIP_REPORTS": str(reports), "HEMTRIP_SDC": str(FLOW / f"{DESIGN}.sdc"),
                    "SLOW_LIB": str(platform / "lib" / LIBERTY["slow"]), "FAST_LIB": str(platform / "lib" / LIBERTY["fast"])}
    report_log = reports / "report.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(FLOW / "report.tcl")], report_log, environment)
    seconds = time.monotonic() - start

    found = figures(reports, work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt", report_log)
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow and reports took {seconds:.0f} s on {THREADS} threads")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ReportError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
