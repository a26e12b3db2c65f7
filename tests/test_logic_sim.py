# ---------------------------------------------------------------------------
# test_logic_sim.py  Result lines of the beilna_ctrl benches
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "logic" / "logic_sim.py"
if str(SCRIPT.parent) not in sys.path:
    sys.path.insert(0, str(SCRIPT.parent))

import logic_sim  # noqa: E402
from logic_sim import SimError, read_count, read_result  # noqa: E402

GOOD = """\
mismatch at 2091.966 ns (after edge): GAIN_Q = 1, model = 0
resets = 284
checks = 40286
failures = 3
beilna_ctrl_tb.sv:173: $finish called at 325538115 (1ps)
"""


def test_good_log():
    assert read_result(GOOD, "failures") == 3
    assert read_count(GOOD, "checks") == 40286


def test_missing_line():
    log = GOOD.replace("failures = 3\n", "")
    with pytest.raises(SimError, match="no 'failures = N' line"):
        read_result(log, "failures")


@pytest.mark.parametrize("value", ["", "x", "-1", "3.5", "3 of 40286", "0x3"])
def test_garbled_line(value):
    log = GOOD.replace("failures = 3", f"failures = {value}")
    with pytest.raises(SimError, match="garbled"):
        read_result(log, "failures")


def test_repeated_line():
    with pytest.raises(SimError, match="2 'failures' lines"):
        read_result(GOOD + "failures = 0\n", "failures")


def test_bench_without_checks():
    log = GOOD.replace("checks = 40286", "checks = 0")
    with pytest.raises(SimError, match="no check"):
        read_result(log, "failures")


def test_missing_tool(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == "logic_sim: error: iverilog is not on PATH"


def test_benches_report_their_figures():
    figures = [figure for _, _, names in logic_sim.BENCHES for figure in names]
    assert figures == ["failures", "unknown_outputs", "outputs_not_low_in_reset"]
