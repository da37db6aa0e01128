#!/usr/bin/env python3
"""nevbuf_seq place and route"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RTL = ROOT / "rtl" / "nevbuf_seq.sv"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "nevbuf_seq.sdc"
SYNTH_SCRIPT = FLOW / "synth_seq.tcl"
TIMING_SCRIPT = FLOW / "seq_timing.tcl"
DESIGN = "nevbuf_seq"
PLATFORM = "sky130hd"
TIMING_KINDS = [
    "register_setup", "register_hold", "latch_setup", "latch_hold", "recovery", "removal",
    "gating_setup", "gating_hold", "output_setup", "output_hold", "reset_bound",
]
CORNER_VARS = ["LIB_FILES", "RCX_RULES"]


class FlowError(Exception):
    pass


def progress(message):
    print(f"seq_flow: {message}", flush=True)


def parse_make_vars(text, names):
    """Read the NAME: value lines that ORFS's print-NAME targets write."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([A-Z_]+): (.*)", line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not printed: {' '.join(missing)}")
    return values


def parse_timing(text):
    """Return the worst slack of each kind of check and over all checks, in ns."""
    kinds = {}
    worst = {}
    for line in text.splitlines():
        line = line.strip()
        match = re.fullmatch(r"seq_timing (\w+) (\S+)", line)
        if match:
            kind, value = match.groups()
            if kind not in TIMING_KINDS:
                raise FlowError(f"unknown check kind in timing report: {line}")
            if kind in kinds:
                raise FlowError(f"check kind {kind} reported twice")
            if value == "none":
                raise FlowError(f"no path was timed for {kind}")
            kinds[kind] = to_number(value, line)
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if match:
            if match.group(1) in worst:
                raise FlowError(f"worst {match.group(1)} slack reported twice")
            worst[match.group(1)] = to_number(match.group(2), line)
    missing = [kind for kind in TIMING_KINDS if kind not in kinds]
    missing += [f"worst {min_max}" for min_max in ("max", "min") if min_max not in worst]
    if missing:
        raise FlowError(f"timing report lacks {', '.join(missing)}")
    return kinds, worst["max"], worst["min"]


def to_number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unreadable number in line: {line}") from None
    if not math.isfinite(value):
        raise FlowError(f"number is not finite in line: {line}")
    return value


def route_violations(text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError("route metrics lack detailedroute__route__drc_errors")
    return value


def klayout_violations(text):
    """Violations in a KLayout report database, each item counted with its multiplicity."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout report is not XML: {error}") from None
    if database.tag != "report-database":
        raise FlowError(f"KLayout report has root {database.tag}, not report-database")
    items = database.find("items")
    if items is None:
        raise FlowError("KLayout report has no items section")
    count = 0
    for item in items.findall("item"):
        text = item.findtext("multiplicity", "1").strip()
        if not text.isdigit() or int(text) < 1:
            raise FlowError(f"KLayout report item has multiplicity {text!r}")
        count += int(text)
    return count


def run(command, log, cwd=None, env=None):
    """Run a command into a log file, failing with the log's tail."""
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def synthesise(work):
    """Synthesise the RTL with the project's script in a folder of its own."""
    synth = work / "synth"
    (synth / "rtl").mkdir(parents=True)
    shutil.copy(RTL, synth / "rtl" / RTL.name)
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    run(["yosys", "-q", "-l", "synth_seq.log", "-c", str(SYNTH_SCRIPT)], synth / "yosys.log", cwd=synth, env=env)
    netlist = synth / "build" / f"{DESIGN}_synth.v"
    if not netlist.is_file():
        raise FlowError(f"synthesis wrote no {netlist}")
    return netlist


def flow_make(work, netlist, targets, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work / 'orfs'}", f"SEQ_NETLIST={netlist}", "NUM_CORES=2", *targets]
    run(command, log)
    return Path(log).read_text(errors="replace")


def time_corner(work, corner, odb, variables):
    lib_files = variables[f"{corner.upper()}_LIB_FILES"]
    rules = variables[f"{corner.upper()}_RCX_RULES"]
    if len(lib_files) != 1 or len(rules) != 1:
        raise FlowError(f"corner {corner} needs one Liberty file and one extraction rule file")
    env = dict(os.environ, SEQ_ODB=str(odb), SEQ_LIB=lib_files[0], SEQ_RCX_RULES=rules[0],
               SEQ_SDC=str(SDC), SEQ_SPEF=str(work / f"timing_{corner}.spef"))
    log = work / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-exit", str(TIMING_SCRIPT)], log, env=env)
    return parse_timing(log.read_text(errors="replace"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    try:
        if args.work is None:
            raise FlowError("give --work or set SIGNOFF_DIR")
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        for tool in ("yosys", "make", "openroad", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH")

        # Start from an empty run folder
        work = args.work.resolve() / "seq_flow"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        progress(f"synthesising {RTL.relative_to(ROOT)} in {work / 'synth'}")
        netlist = synthesise(work)

        progress("running the OpenROAD flow to the final layout and its DRC")
        flow_make(work, netlist, ["finish", "drc"], work / "orfs.log")
        names = ["CORNERS"] + [f"{corner}_{name}" for corner in ("SLOW", "FAST") for name in CORNER_VARS]
        text = flow_make(work, netlist, [f"print-{name}" for name in names], work / "orfs_vars.log")
        variables = parse_make_vars(text, names)
        if variables["CORNERS"] != ["slow", "fast"]:
            raise FlowError(f"flow corners are {' '.join(variables['CORNERS'])}, not slow fast")

        # Count the violations left after routing
        logs = work / "orfs" / "logs" / PLATFORM / DESIGN / "base"
        reports = work / "orfs" / "reports" / PLATFORM / DESIGN / "base"
        results = work / "orfs" / "results" / PLATFORM / DESIGN / "base"
        routed = route_violations((logs / "5_2_route.json").read_text())
        deck = klayout_violations((reports / "6_drc.lyrdb").read_text())
        progress(f"{routed} violations left by the router, {deck} from the KLayout deck on the GDS")

        # Time each corner on its own
        setup = {}
        hold = {}
        for corner in variables["CORNERS"]:
            kinds, setup[corner], hold[corner] = time_corner(work, corner, results / "6_final.odb", variables)
            for kind in TIMING_KINDS:
                progress(f"{corner} {kind} slack {kinds[kind]:.3f} ns")

        print(f"route_violations = {routed}")
        print(f"klayout_violations = {deck}")
        print(f"drc_violations = {routed + deck}")
        for corner in variables["CORNERS"]:
            print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
            print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
        print(f"setup_slack_ns = {min(setup.values()):.4f}")
        print(f"hold_slack_ns = {min(hold.values()):.4f}")
    except (FlowError, OSError) as error:
        print(f"seq_flow: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
