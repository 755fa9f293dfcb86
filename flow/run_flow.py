#!/usr/bin/env python3
# ============================================================================
# run_flow.py  --  route the trim logic, print its slack and violations
# ============================================================================

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
CONFIG        = ROOT / "flow" / "config.mk"
CORNER_SCRIPT = ROOT / "flow" / "corner_slack.tcl"
WORK          = ROOT / "build" / "flow"
RESULTS       = WORK / "results" / "ihp-sg13g2" / "trim_sar" / "base"
LOGS          = WORK / "logs" / "ihp-sg13g2" / "trim_sar" / "base"
CORNERS       = ("slow", "fast")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Logs and reports
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def last_count(text, marker, pattern, what):
    counts = []
    for line in text.splitlines():
        if marker not in line:
            continue
        match = re.search(pattern, line)
        if not match:
            raise FlowError(f"unreadable {what} line: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"no {what} line")
    return counts[-1]


def route_violations(text):
    return last_count(text, "Number of violations", r"Number of violations = (\d+)\.\s*$",
                      "'Number of violations'")


def antenna_violations(text):
    pins = last_count(text, "ANT-0001", r"\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", "ANT-0001")
    nets = last_count(text, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "ANT-0002")
    return pins + nets


def corner_slacks(text):
    """Setup and hold slack in ns from report_worst_slack at one corner."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)\s*", line)
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        kind, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack line: {line.strip()}") from None
        if not math.isfinite(slack):
            raise FlowError(f"no constrained path behind: {line.strip()}")
        if kind in found:
            raise FlowError(f"two 'worst slack {kind}' lines")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no 'worst slack {kind}' line")
    return found["max"], found["min"]


def worst_slacks(by_corner):
    """Worst setup and worst hold over {corner: (setup, hold)}."""
    if not by_corner:
        raise FlowError("no corner was timed")
    return (min(setup for setup, _ in by_corner.values()),
            min(hold for _, hold in by_corner.values()))


def format_slack(value):
    """ns, rounded down to the picosecond, so a negative slack never prints as zero."""
    return f"{math.floor(value * 1000.0) / 1000.0:.3f}"


def setup_problems(text):
    """Every line that check_setup printed; a clean design prints none."""
    return [line.strip() for line in text.splitlines() if line.strip()]


def printed_variables(text):
    """NAME: VALUE lines of the flow's print-NAME targets."""
    variables = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([A-Z_]+): (.*)", line.strip())
        if match:
            variables[match.group(1)] = match.group(2).split()
    return variables


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def flow_environment():
    # Temporary and per-user files of Yosys, OpenROAD's GUI and KLayout are
    # kept in the run's own folder, so the flow writes nothing elsewhere.
    environment = dict(os.environ)
    scratch = WORK / "scratch"
    folders = {"TMPDIR": "tmp", "XDG_RUNTIME_DIR": "runtime", "XDG_STATE_HOME": "state",
               "XDG_CONFIG_HOME": "config", "XDG_CACHE_HOME": "cache", "XDG_DATA_HOME": "data",
               "KLAYOUT_HOME": "klayout"}
    for name, folder in folders.items():
        path = scratch / folder
        path.mkdir(parents=True, mode=0o700)
        environment[name] = str(path)
    return environment


def make_command(flow_home, *targets):
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", "NUM_CORES=1", *targets]


def run_logged(command, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=WORK, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"'{' '.join(command[:3])} ...' failed with exit code {result.returncode}, "
                        f"see {log.relative_to(ROOT)}")


def time_corner(corner, liberty, environment):
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"missing {(RESULTS / name).relative_to(ROOT)}")
    log = WORK / f"timing_{corner}.log"
    check = WORK / f"check_setup_{corner}.rpt"
    environment = dict(environment, CORNER_LIBERTY=" ".join(liberty), FLOW_RESULTS=str(RESULTS),
                       CHECK_REPORT=str(check))
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(CORNER_SCRIPT)], log, environment)
    problems = setup_problems(read_text(check))
    if problems:
        raise FlowError(f"check_setup at the {corner} corner: " + "; ".join(problems[:5]))
    return corner_slacks(read_text(log))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = flow_environment()

    # Place and route
    run_logged(make_command(flow_home), WORK / "make.log", environment)

    # Liberty of each corner, as the flow read it
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    run_logged(make_command(flow_home, *(f"print-{name}" for name in names)), WORK / "variables.log",
               environment)
    variables = printed_variables(read_text(WORK / "variables.log"))

    # Each corner in its own session
    by_corner = {}
    for corner, name in zip(CORNERS, names):
        if not variables.get(name):
            raise FlowError(f"the flow printed no {name}")
        by_corner[corner] = time_corner(corner, variables[name], environment)
    setup, hold = worst_slacks(by_corner)

    route_log = read_text(LOGS / "5_2_route.log")
    violations = route_violations(route_log) + antenna_violations(route_log)

    stock = json.loads(read_text(LOGS / "6_report.json"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, (corner_setup, corner_hold) in by_corner.items():
        print(f"{corner} corner: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns",
              file=sys.stderr)
    print(f"flow's own report: setup slack {stock.get('finish__timing__setup__ws')} ns, "
          f"hold slack {stock.get('finish__timing__hold__ws')} ns", file=sys.stderr)
    print(f"flow CPU time: {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)

    print(f"setup_slack_ns = {format_slack(setup)}")
    print(f"hold_slack_ns = {format_slack(hold)}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
