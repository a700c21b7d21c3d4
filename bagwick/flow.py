"""The sequencer through the kit's stock OpenROAD flow, with its worst slacks and routing violations.

Run by signoff as the command bench flow (work folder $SIGNOFF_DIR), or by `make flow` into build/flow/.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/sequencer.sdc"
SLACK_TCL = ROOT / "flow/slack.tcl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
GATE_CELL = "sky130_fd_sc_hd__and2b_"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
FLOW_VARIABLES = ("RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
THREADS = 2
# OpenSTA reports an unconstrained endpoint's slack as about 1e30
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def parse_slacks(text):
    """{corner: {"setup": ns, "hold": ns}} from the report that flow/slack.tcl writes."""
    slacks = {}
    counts = {}
    gate = None
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise FlowError(f"slack report line {number} unparsed: {line!r}")
        key, value = words
        if key in ("registers", "clocked_registers"):
            if not value.isdigit():
                raise FlowError(f"slack report line {number}: {key} is not a count: {value!r}")
            counts[key] = int(value)
        elif key == "clock_gate":
            gate = value
        elif key == "corner":
            if value not in CORNERS or value in slacks:
                raise FlowError(f"slack report line {number}: unexpected corner {value!r}")
            corner = value
            slacks[corner] = {}
        elif key in CHECKS:
            if corner is None or key in slacks[corner]:
                raise FlowError(f"slack report line {number}: {key} outside a corner or repeated")
            try:
                slack = float(value)
            except ValueError:
                raise FlowError(f"slack report line {number}: {key} slack is not a number: {value!r}") from None
            if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
                raise FlowError(f"{corner} {key} slack {value}: no constrained path")
            slacks[corner][key] = slack
        else:
            raise FlowError(f"slack report line {number} unparsed: {line!r}")

    for corner in CORNERS:
        for check in CHECKS:
            if check not in slacks.get(corner, {}):
                raise FlowError(f"slack report has no {check} slack at the {corner} corner")
    if "registers" not in counts or "clocked_registers" not in counts or counts["registers"] == 0:
        raise FlowError("slack report has no register count")
    if counts["clocked_registers"] != counts["registers"]:
        raise FlowError(f"only {counts['clocked_registers']} of {counts['registers']} registers see clk")
    if gate is None or not gate.startswith(GATE_CELL):
        raise FlowError(f"clock_gate is {gate or 'missing'}, not the kit's and2b cell")
    return slacks


def worst(slacks, check):
    return min(corner[check] for corner in slacks.values())


def parse_route_log(text):
    """The violation count that the detailed router reported last."""
    if "DRT-0198] Complete detail routing" not in text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("the routing log has no violation count")
    return int(counts[-1])


def parse_make_variables(text, names):
    """The values that `make print-NAME` shows as 'NAME: value' lines."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def flow_environment():
    # ORFS runs helper scripts by '/usr/bin/env python3' and they import yaml, which the project's virtual
    # environment lacks, so its bin folder is dropped from the flow's PATH.
    environment = dict(os.environ, TMPDIR="/tmp")
    if sys.prefix != sys.base_prefix:
        venv_bin = Path(sys.prefix, "bin").resolve()
        folders = environment.get("PATH", "").split(os.pathsep)
        environment["PATH"] = os.pathsep.join(f for f in folders if f and Path(f).resolve() != venv_bin)
    return environment


def tail(path, lines=30):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return ""


def run_logged(command, log, environment, what):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{what} failed (exit {result.returncode}), see {log}:\n{tail(log)}")


def run(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set: it must name the ORFS flow folder that holds its Makefile")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={flow_home} holds no Makefile")
    environment = flow_environment()
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool, path=environment["PATH"]) is None:
            raise FlowError(f"{tool} is not on PATH")

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    # A fresh run every time, so that no figure comes from an older one
    for folder in STAGE_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    query = subprocess.run([*make, "-s", *(f"print-{name}" for name in FLOW_VARIABLES)],
                           capture_output=True, text=True, env=environment)
    if query.returncode != 0:
        raise FlowError(f"the flow's configuration does not read:\n{query.stdout}{query.stderr}")
    variables = parse_make_variables(query.stdout, FLOW_VARIABLES)

    run_logged([*make, "finish"], work / "flow.log", environment, "the flow")

    results = Path(variables["RESULTS_DIR"])
    route_log = Path(variables["LOG_DIR"], "5_2_route.log")
    for path in (results / "6_final.odb", results / "6_final.spef", results / "6_final.gds", route_log):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    report = work / "slack.rpt"
    report.unlink(missing_ok=True)
    environment.update(
        SLACK_ODB=str(results / "6_final.odb"),
        SLACK_SPEF=str(results / "6_final.spef"),
        SLACK_SDC=str(SDC),
        SLACK_SLOW_LIB=variables["SLOW_LIB_FILES"],
        SLACK_FAST_LIB=variables["FAST_LIB_FILES"],
        SLACK_REPORT=str(report),
    )
    run_logged(["openroad", "-no_splash", "-threads", str(THREADS), "-exit", str(SLACK_TCL)],
               work / "slack.log", environment, "the timing session")
    if not report.is_file():
        raise FlowError(f"the timing session wrote no {report}")

    slacks = parse_slacks(report.read_text())
    violations = parse_route_log(route_log.read_text(errors="replace"))
    return {
        "setup_slack_ns": f"{worst(slacks, 'setup'):.4f}",
        "hold_slack_ns": f"{worst(slacks, 'hold'):.4f}",
        "route_violations": str(violations),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    options = parser.parse_args(arguments)
    work = options.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow"
    try:
        figures = run(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
