# ---------------------------------------------------------------------------
# make_variants.py  Types out the regular package variants
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# beilna's pads in the README's order. The digital pads of beilna_top lie
# beyond the first VSS and are left out, because no sensitivity bench has them.
PAD_ORDER = ("VSS", "VDD", "VSS", "EN", "GAIN_HI", "IBIAS", "VSS", "RFIN", "VSS",
             "LS_RTN", "VSS", "VSS")
RFIN_BESIDE_LS = ("VSS", "VDD", "VSS", "EN", "GAIN_HI", "IBIAS", "VSS", "RFIN", "LS_RTN",
                  "VSS", "VSS", "VSS")
VDD_NEAR_LS = ("VSS", "EN", "GAIN_HI", "IBIAS", "VSS", "RFIN", "VSS", "LS_RTN", "VSS",
               "VDD", "VSS", "VSS")

# board end, die end and instance suffix of each signal pad
SIGNAL_WIRES = {
    "VDD":     ("vsupply",     "VDD",      "vdd"),
    "LS_RTN":  ("0",           "LS_RTN",   "ls"),
    "RFIN":    ("RFIN",        "RFIN_PAD", "rfin"),
    "IBIAS":   ("ibias_board", "IBIAS",    "ibias"),
    "GAIN_HI": ("gain_board",  "GAIN_HI",  "gain"),
    "EN":      ("en_board",    "EN",       "en"),
}

COUPLING = 0.3
LENGTH = 1e-9
RESISTANCE = 0.5

RULE = "* " + "-" * 75
HEADING = "* " + "=" * 75

# description, VDD wire scale, VSS wire scale, order of the coupled pads
FLAT_VARIANTS = {
    "wires_shorter":          ("Every bond wire 20 percent shorter",
                               0.8, 0.8, None),
    "wires_longer":           ("Every bond wire 20 percent longer",
                               1.2, 1.2, None),
    "vdd_shorter_vss_longer": ("VDD wire shorter, VSS wires longer",
                               0.8, 1.2, None),
    "vdd_longer_vss_shorter": ("VDD wire longer, VSS wires shorter",
                               1.2, 0.8, None),
    "coupled_pad_order":      ("Neighbouring wires coupled, README pad order",
                               1.0, 1.0, PAD_ORDER),
    "coupled_rfin_beside_ls": ("Neighbouring wires coupled, RFIN beside LS_RTN",
                               1.0, 1.0, RFIN_BESIDE_LS),
    "coupled_vdd_near_ls":    ("Neighbouring wires coupled, VDD two pads from LS_RTN",
                               1.0, 1.0, VDD_NEAR_LS),
}

COUNT_VARIANTS = {"three_wires": 3, "four_wires": 4, "five_wires": 5, "six_wires": 6}


def henry(value):
    return f"{value * 1e9:.4g}n"


def ohm(value):
    return f"{value:.4g}"


def header(description, scale):
    return [
        RULE,
        f"* surroundings.spice  {description}, generated",
        RULE,
        "* Typed out by design/package/make_variants.py, which is edited instead.",
        "* The including deck sets vsupply and the parameters gain_hi (starting level",
        "* of GAIN_HI), gain_flip (its change), en (starting level of EN) and en_rise",
        "* (the time at which EN rises from 0). Board nodes are lower case and return",
        "* to node 0; the die's ground is VSS.",
        "",
        ".subckt bond_wire board die",
        f"Lwire    board    wire     {henry(LENGTH * scale)}",
        f"Rwire    wire     die      {ohm(RESISTANCE * scale)}",
        ".ends bond_wire",
        "",
        HEADING,
        "* Package",
        HEADING,
        "",
    ]


def footer():
    return [
        "",
        HEADING,
        "* Board sources",
        HEADING,
        "",
        ".include board.spice",
    ]


def die_attach():
    return [
        "* die attach over the package's paddle",
        "Cattach  VSS      0        1p",
    ]


def flat_wires(order):
    """(inductor, board, die, scale group) of every wire, in pad order."""
    wires = []
    count = 0
    for pad in order:
        if pad == "VSS":
            count += 1
            wires.append((f"vss{count}", "0", "VSS", "vss"))
        else:
            board, die, name = SIGNAL_WIRES[pad]
            wires.append((name, board, die, "vdd" if pad == "VDD" else "other"))
    return wires


def flat_variant(description, vdd_scale, vss_scale, coupled_order):
    # Where VDD and VSS are scaled apart, the other wires keep their length,
    # LS_RTN's included, because it is part of Ls.
    other_scale = vdd_scale if vdd_scale == vss_scale else 1.0
    scales = {"vdd": vdd_scale, "vss": vss_scale, "other": other_scale}
    order = coupled_order or PAD_ORDER
    wires = flat_wires(order)

    lines = header(description, other_scale)
    lines += [
        "* Each wire is typed out flat, so that a K line can reach its inductor.",
        "* Every inductor runs from the board to the die.",
    ]
    for name, board, die, group in wires:
        node = f"{name}_bond"
        scale = scales[group]
        lines.append(f"Lwire_{name:<8} {board:<12} {node:<12} {henry(LENGTH * scale)}")
        lines.append(f"Rwire_{name:<8} {node:<12} {die:<12} {ohm(RESISTANCE * scale)}")
    lines.append("")
    lines += die_attach()

    if coupled_order:
        lines += [
            "",
            f"* coupling of {COUPLING} between neighbours, pads in order:",
            "* " + " ".join(coupled_order),
        ]
        for (first, *_), (second, *_) in zip(wires, wires[1:]):
            element = f"K{first}_{second}"
            lines.append(f"{element:<14} Lwire_{first:<8} Lwire_{second:<8} {COUPLING}")

    return lines + footer()


def count_variant(count):
    lines = header(f"Package with {count} VSS wires", 1.0)
    lines.append("Xwire_vdd    vsupply  VDD      bond_wire")
    lines.append("")
    for index in range(1, count + 1):
        lines.append(f"Xwire_vss{index}   0        VSS      bond_wire")
    lines.append("")
    lines += die_attach()
    lines += [
        "Xwire_ls     0        LS_RTN   bond_wire",
        "Xwire_rfin   RFIN     RFIN_PAD bond_wire",
        "Xwire_ibias  ibias_board IBIAS bond_wire",
        "Xwire_gain   gain_board GAIN_HI bond_wire",
        "Xwire_en     en_board EN       bond_wire",
    ]
    return lines + footer()


def variants():
    for name, (description, vdd_scale, vss_scale, order) in FLAT_VARIANTS.items():
        yield name, flat_variant(description, vdd_scale, vss_scale, order)
    for name, count in COUNT_VARIANTS.items():
        yield name, count_variant(count)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write design/package/VARIANT/surroundings.spice.")
    parser.add_argument("--check", action="store_true",
                        help="write nothing, fail if a committed variant differs")
    arguments = parser.parse_args(argv)

    stale = []
    for name, lines in variants():
        path = HERE / name / "surroundings.spice"
        text = "\n".join(lines) + "\n"
        if arguments.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(str(path))
            continue
        path.parent.mkdir(exist_ok=True)
        path.write_text(text)

    if stale:
        print("out of date, rerun design/package/make_variants.py:", *stale, sep="\n  ")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
