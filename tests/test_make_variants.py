# ---------------------------------------------------------------------------
# test_make_variants.py  Pad orders and the package variants they type out
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "design" / "package"
if str(PACKAGE) not in sys.path:
    sys.path.insert(0, str(PACKAGE))

import make_variants  # noqa: E402

ORDERS = {
    "pad_order": make_variants.PAD_ORDER,
    "rfin_beside_ls": make_variants.RFIN_BESIDE_LS,
    "vdd_near_ls": make_variants.VDD_NEAR_LS,
}
VSS_WIRES = 6


@pytest.mark.parametrize("name", ORDERS)
def test_every_pad_once(name):
    order = ORDERS[name]
    assert order.count("VSS") == VSS_WIRES
    for pad in make_variants.SIGNAL_WIRES:
        assert order.count(pad) == 1, pad


@pytest.mark.parametrize("name", ORDERS)
def test_enable_beside_gain_pin(name):
    order = ORDERS[name]
    assert abs(order.index("EN") - order.index("GAIN_HI")) == 1


@pytest.mark.parametrize("name, lines", list(make_variants.variants()))
def test_one_wire_to_each_signal_pin(name, lines):
    # The die end is the third field of a flat wire's resistor and of a
    # bond_wire instance's line.
    ends = [line.split()[2] for line in lines
            if re.match(r"^(Rwire_\w+|Xwire_\w+)\s", line) and not line.startswith("Xwire_vss")
            and not line.startswith("Rwire_vss")]
    for pad in ("VDD", "LS_RTN", "RFIN", "IBIAS", "GAIN_HI", "EN"):
        die = make_variants.SIGNAL_WIRES[pad][1]
        assert ends.count(die) == 1, (name, pad)


def test_committed_variants_are_current():
    assert make_variants.main(["--check"]) == 0
