#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_sim.py  Icarus runs of the beilna_ctrl benches
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "beilna_ctrl.sv"
BENCH_DIR = ROOT / "benches" / "logic"
TOOLS = ("iverilog", "vvp")

# name, top module, figures it reports
BENCHES = (
    ("bench", "beilna_ctrl_tb", ("failures",)),
    ("reset", "beilna_ctrl_reset_tb", ("unknown_outputs", "outputs_not_low_in_reset")),
)

COUNT = re.compile(r"\d+")


class SimError(Exception):
    pass


# ===========================================================================
# Log parsing
# ===========================================================================

def read_count(log, name):
    """The value of the single 'name = N' line of a log."""
    values = []
    for line in log.splitlines():
        head, equals, tail = line.partition("=")
        if equals and head.strip() == name:
            values.append(tail.strip())
    if not values:
        raise SimError(f"no '{name} = N' line in the log")
    if len(values) > 1:
        raise SimError(f"{len(values)} '{name}' lines in the log")
    if not COUNT.fullmatch(values[0]):
        raise SimError(f"garbled '{name}' line: '{name} = {values[0]}'")
    return int(values[0])


def read_result(log, name):
    """The bench's figure, refused unless the bench made some checks."""
    if read_count(log, "checks") == 0:
        raise SimError("the bench made no check")
    return read_count(log, name)


# ===========================================================================
# Runs
# ===========================================================================

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / "logic_sim"
    path.mkdir(parents=True, exist_ok=True)
    return path


def check_tools():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise SimError(f"{tool} is not on PATH")


def simulate(folder, name, top):
    """Compile and run one bench and return its log."""
    image = folder / f"{name}.vvp"
    bench = BENCH_DIR / f"{top}.sv"

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), str(RTL), str(bench)],
        cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        last = (compiled.stderr.strip().splitlines() or ["no message"])[-1]
        raise SimError(f"{name}: iverilog failed ({last})")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimError(f"{name}: vvp exited with {run.returncode}")
    return run.stdout


def main():
    try:
        check_tools()
        folder = run_folder()
        figures = []
        for name, top, names in BENCHES:
            log = simulate(folder, name, top)
            try:
                figures += [(figure, read_result(log, figure)) for figure in names]
            except SimError as error:
                raise SimError(f"{name}: {error}") from None
    except (SimError, OSError) as error:
        print(f"logic_sim: error: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
