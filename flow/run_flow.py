#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_flow.py  Stock OpenROAD flow, routing and slack of beilna_ctrl
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from verilog_to_spice import NetlistError, convert, kit_cells  # noqa: E402

DESIGN = ROOT / "flow" / "beilna_ctrl"
WORK = ROOT / "build" / "flow"
NETLIST = ROOT / "netlists" / "beilna_ctrl.spice"
PLATFORM = "ihp-sg13g2"
TOP = "beilna_ctrl"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad")
TAIL_LINES = 5

# Routing violations are the DRC markers that detailed routing leaves. The
# antenna count is the number of nets that the router's own antenna check
# still flags after diode repair, added when the flow reports it.
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"


class FlowError(Exception):
    pass


# ===========================================================================
# Report parsing
# ===========================================================================

def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: the flow wrote no metrics") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: garbled metrics ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: the metrics are not a table")
    return metrics


def count_metric(metrics, key, path):
    value = metrics.get(key)
    if value is None:
        raise FlowError(f"{path}: no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or value < 0 or value != int(value):
        raise FlowError(f"{path}: {key} is not a count ({value!r})")
    return int(value)


def read_violations(path):
    """Routing DRC violations plus antenna nets, from the route step's metrics."""
    metrics = read_metrics(path)
    violations = count_metric(metrics, DRC_METRIC, path)
    if ANTENNA_METRIC in metrics:
        violations += count_metric(metrics, ANTENNA_METRIC, path)
    return violations


def read_slack(log, name):
    """The single 'name = X' line of a timing log, as a finite number."""
    values = []
    for line in log.splitlines():
        head, equals, tail = line.partition("=")
        if equals and head.strip() == name:
            values.append(tail.strip())
    if len(values) != 1:
        raise FlowError(f"{len(values)} '{name}' lines in the timing log")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"garbled '{name}' line: '{name} = {values[0]}'") from None
    # OpenSTA gives a huge slack when nothing is constrained
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"'{name} = {values[0]}': no constrained path")
    return value


# ===========================================================================
# Flow
# ===========================================================================

def environment():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(flow_home)


def tail(text):
    return " | ".join(text.strip().splitlines()[-TAIL_LINES:]) or "no output"


def make(flow_home, *targets):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
               f"WORK_HOME={WORK / 'work'}", *targets]
    return subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def run_flow(flow_home):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    result = make(flow_home)
    (WORK / "make.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the flow failed, see build/flow/make.log ({tail(result.stdout + result.stderr)})")


def corner_libraries(flow_home):
    """Liberty files of each corner, as the flow's own configuration lists them."""
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = make(flow_home, *(f"print-{name}" for name in names))
    if result.returncode != 0:
        raise FlowError(f"cannot print the corners' Liberty lists ({tail(result.stderr)})")
    libraries = {}
    for line in result.stdout.splitlines():
        name, colon, files = line.partition(":")
        if colon and name.strip() in names:
            libraries[name.strip()] = files.split()
    for corner, name in zip(CORNERS, names):
        if not libraries.get(name):
            raise FlowError(f"the flow lists no {name}")
    return {corner: libraries[name] for corner, name in zip(CORNERS, names)}


def corner_slack(results, corner, libraries):
    """Setup and hold slack with one corner loaded, as sign-off times it."""
    environment_vars = dict(
        os.environ,
        CTRL_ODB=str(results / "6_final.odb"),
        CTRL_SPEF=str(results / "6_final.spef"),
        CTRL_SDC=str(DESIGN / "constraint.sdc"),
        CTRL_LIBS=" ".join(libraries))
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
         str(DESIGN / "corner_slack.tcl")],
        cwd=WORK, env=environment_vars, capture_output=True, text=True,
        stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (WORK / f"timing_{corner}.log").write_text(log)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed ({tail(log)})")
    try:
        return read_slack(log, "setup_slack_ns"), read_slack(log, "hold_slack_ns")
    except FlowError as error:
        raise FlowError(f"{corner}: {error}") from None


def check_netlist(results, update):
    """Type out the routed netlist and compare it with the committed one."""
    text = convert((results / "6_final.v").read_text(), kit_cells().read_text(), TOP)
    (WORK / f"{TOP}.spice").write_text(text)
    if update:
        NETLIST.write_text(text)
    elif not NETLIST.is_file() or NETLIST.read_text() != text:
        raise FlowError(f"{NETLIST.relative_to(ROOT)} differs from the routed netlist "
                        f"(build/flow/{TOP}.spice); it is stale")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the stock flow on beilna_ctrl.")
    parser.add_argument("--update-netlist", action="store_true",
                        help="rewrite netlists/beilna_ctrl.spice from this run")
    options = parser.parse_args(arguments)

    try:
        flow_home = environment()
        run_flow(flow_home)

        results = WORK / "work" / "results" / PLATFORM / TOP / "base"
        logs = WORK / "work" / "logs" / PLATFORM / TOP / "base"
        for name in ("6_final.odb", "6_final.spef", "6_final.v"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {name}")

        violations = read_violations(logs / "5_2_route.json")

        setup, hold = [], []
        for corner, libraries in corner_libraries(flow_home).items():
            corner_setup, corner_hold = corner_slack(results, corner, libraries)
            setup.append(corner_setup)
            hold.append(corner_hold)

        check_netlist(results, options.update_netlist)
    except (FlowError, NetlistError, OSError) as error:
        print(f"run_flow: error: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
