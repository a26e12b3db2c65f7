# ---------------------------------------------------------------------------
# test_flow_reports.py  Route metrics and slack lines of the flow
# ---------------------------------------------------------------------------
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.py"
if str(SCRIPT.parent) not in sys.path:
    sys.path.insert(0, str(SCRIPT.parent))

from run_flow import FlowError, read_slack, read_violations  # noqa: E402

ROUTE = {
    "detailedroute__route__wirelength": 812,
    "detailedroute__route__drc_errors__iter:0": 14,
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna_diodes_count": 0,
    "detailedroute__antenna__violating__nets": 3,
    "detailedroute__antenna__violating__pins": 5,
}

TIMING = """\
max_delay/setup group path delay
GAIN_Q (output)                         2.00    0.44    1.56 (MET)
setup_slack_ns = 1.5595
hold_slack_ns = -0.0420
"""


def write(folder, metrics):
    path = folder / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return path


# ---------------------------------------------------------------------------
# Route metrics
# ---------------------------------------------------------------------------

def test_good_metrics(tmp_path):
    assert read_violations(write(tmp_path, ROUTE)) == 5


def test_metrics_without_antenna_count(tmp_path):
    metrics = {key: value for key, value in ROUTE.items() if "antenna__violating" not in key}
    assert read_violations(write(tmp_path, metrics)) == 2


def test_missing_metrics(tmp_path):
    with pytest.raises(FlowError, match="wrote no metrics"):
        read_violations(tmp_path / "5_2_route.json")


def test_missing_drc_count(tmp_path):
    metrics = dict(ROUTE)
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(FlowError, match="no detailedroute__route__drc_errors"):
        read_violations(write(tmp_path, metrics))


def test_garbled_metrics(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(ROUTE)[:40])
    with pytest.raises(FlowError, match="garbled"):
        read_violations(path)


@pytest.mark.parametrize("value", ["2", 2.5, -1, None, True])
def test_garbled_count(tmp_path, value):
    metrics = dict(ROUTE, **{"detailedroute__antenna__violating__nets": value})
    with pytest.raises(FlowError):
        read_violations(write(tmp_path, metrics))


# ---------------------------------------------------------------------------
# Slack lines
# ---------------------------------------------------------------------------

def test_good_timing_log():
    assert read_slack(TIMING, "setup_slack_ns") == pytest.approx(1.5595)
    assert read_slack(TIMING, "hold_slack_ns") == pytest.approx(-0.042)


def test_missing_slack_line():
    with pytest.raises(FlowError, match="0 'hold_slack_ns' lines"):
        read_slack(TIMING.replace("hold_slack_ns = -0.0420\n", ""), "hold_slack_ns")


@pytest.mark.parametrize("value", ["", "MET", "1.2.3", "nan"])
def test_garbled_slack_line(value):
    with pytest.raises(FlowError):
        read_slack(TIMING.replace("1.5595", value), "setup_slack_ns")


def test_unconstrained_slack():
    with pytest.raises(FlowError, match="no constrained path"):
        read_slack(TIMING.replace("1.5595", "100000000000000000000.0000"), "setup_slack_ns")


def test_missing_tool(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == "run_flow: error: make is not on PATH"
