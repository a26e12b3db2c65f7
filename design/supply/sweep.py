# ---------------------------------------------------------------------------
# sweep.py  Supply network sweep on the extracted core
# ---------------------------------------------------------------------------
import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "design/supply/sweep.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
PLATE = "cap_cmim w=74.5u l=74.5u"

# The kit's rppd at l = 0.5 um reads near 200 ohm um over its width.
RPPD_OHM_UM = 200.0


def netlist(hf, bulk, rf_plates, dump, rs, rd, rf, rdump):
    """The supply subcircuit with these plate counts and resistances."""
    def plates(name, net, count):
        return [f"X{name}{index} {net} vss {PLATE}" for index in range(1, count + 1)]

    def resistor(name, a, b, ohm):
        return f"X{name} {a} {b} vss rppd w={RPPD_OHM_UM / ohm:.2f}u l=0.5u"

    lines = [".subckt supply vdd vdd_chip vdd_rf dump vss",
             resistor("Rs", "vdd", "vdd_chip", rs),
             *plates("Chf", "vdd_chip", hf),
             resistor("Rd", "vdd_chip", "bulk", rd),
             *plates("Cbulk", "bulk", bulk),
             resistor("Rf", "vdd_chip", "vdd_rf", rf),
             *plates("Cf", "vdd_rf", rf_plates),
             resistor("Rdump", "vdd_chip", "dump", rdump),
             *plates("Cdump", "dump", dump),
             ".ends supply"]
    return "\n".join(lines) + "\n"


def figures(output, bench):
    """name=value pairs of the bench's printed line, or an error."""
    for line in output.splitlines():
        if line.startswith(bench + " "):
            return {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", line)}
    raise RuntimeError(f"{bench}: no figures in\n{output[-2000:]}")


def run_case(case, work):
    name = "_".join(f"{value:g}" for value in case)
    copy = work / name
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build"))
    (copy / "build").mkdir()
    for folder in ("gds", "venv"):
        (copy / "build" / folder).symlink_to(ROOT / "build" / folder)
    (copy / "netlists" / "supply.spice").write_text(netlist(*case))

    def sim(bench, corner, *extra):
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner,
                               "--out", f"build/{bench}.{corner}", *extra],
                              cwd=copy, capture_output=True, text=True)
        return figures(done.stdout + done.stderr, bench)

    supply = {corner: sim("supply", corner) for corner in CORNERS}
    margins = sim("margins", "ss_cold", "--schematic")
    return case, supply, margins


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the supply bench at four corners and the "
                                                 "margins at ss_cold for each supply network.")
    parser.add_argument("cases", nargs="+",
                        help="hf,bulk,f,dump,Rs,Rd,Rf,Rdump (plates and ohms)")
    parser.add_argument("--work", default="build/supply_sweep", help="run folders")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    cases = [tuple(float(value) if "." in value else int(value) for value in case.split(","))
             for case in arguments.cases]
    work = (ROOT / arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    print("plates hf,bulk,f,dump | Rs Rd Rf ohm | rejection dB tt ss_cold ss_hot ff_cold "
          "| worst peaking dB | drop Rs+Rf mV at ss_cold | M7 margin V")
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for case, supply, margins in pool.map(lambda case: run_case(case, work), cases):
            rejection = " ".join(f"{supply[corner]['rejection_db']:.2f}" for corner in CORNERS)
            peaking = max(supply[corner]["peaking_db"] for corner in CORNERS)
            drop = margins["drop_rs_mv"] + margins["drop_rf_mv"]
            print(f"{case[0]},{case[1]},{case[2]},{case[3]} | {case[4]:g} {case[5]:g} {case[6]:g} "
                  f"| {rejection} | {peaking:.2f} | {drop:.1f} | {margins['margin_m7']:.3f}",
                  flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
