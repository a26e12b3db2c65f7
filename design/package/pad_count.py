# ---------------------------------------------------------------------------
# pad_count.py  Fewest VSS wires that hold the supply budget
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# package budget of the lean macro, tighter than the locked rows
REJECTION_MIN = 18.0
PEAKING_MAX = 0.5

ROW = re.compile(r"^row (supply_rejection|decap_peaking),[^:]*: (\S+) dB", re.MULTILINE)


def wire_count(variant):
    text = (HERE / variant / "surroundings.spice").read_text()
    return len(re.findall(r"^Xwire_vss\d+\s", text, re.MULTILINE))


def figures(log):
    if not log.is_file():
        raise SystemExit(f"{log}: no such run")
    found = dict(ROW.findall(log.read_text()))
    if set(found) != {"supply_rejection", "decap_peaking"}:
        raise SystemExit(f"{log}: supply rejection or decap peaking missing")
    return float(found["supply_rejection"]), float(found["decap_peaking"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the VSS wire counts from their supply runs.")
    parser.add_argument("runs", type=Path, help="folder holding VARIANT/supply.CORNER.log")
    parser.add_argument("variants", nargs="+")
    arguments = parser.parse_args(argv)

    print(f"{'VSS wires':<10}" + "".join(f"{corner:>16}" for corner in CORNERS) + "  budget")
    holding = []
    for variant in arguments.variants:
        count = wire_count(variant)
        cells = []
        holds = True
        for corner in CORNERS:
            rejection, peaking = figures(arguments.runs / variant / f"supply.{corner}.log")
            holds &= rejection >= REJECTION_MIN and peaking <= PEAKING_MAX
            cells.append(f"{rejection:6.2f} / {peaking:4.2f}")
        holding += [count] if holds else []
        print(f"{count:<10}" + "".join(f"{cell:>16}" for cell in cells)
              + ("  held" if holds else "  missed"))

    print(f"dB of rejection / dB of peaking; budget at least {REJECTION_MIN} dB and at most "
          f"{PEAKING_MAX} dB at every corner")
    if holding:
        print(f"fewest VSS wires that hold the budget: {min(holding)}")
    else:
        print("no count run holds the budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
