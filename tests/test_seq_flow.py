import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "seq_flow.py"

spec = importlib.util.spec_from_file_location("seq_flow", BENCH)
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 17th stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

STA_LOG = """[INFO ORD-0030] Using 2 thread(s).
unannotated drivers 0
worst slack max 5.1583
worst slack min 0.3412
"""


# ROUTING LOG

def test_last_violation_count():
    assert seq_flow.route_violations(ROUTE_LOG) == 0
    assert seq_flow.route_violations(ROUTE_LOG.replace("= 0.", "= 2.")) == 2


def test_unfinished_routing():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# TIMING REPORT

def test_known_slack():
    assert seq_flow.worst_slack(STA_LOG, "max") == pytest.approx(5.1583)
    assert seq_flow.worst_slack(STA_LOG, "min") == pytest.approx(0.3412)
    assert seq_flow.worst_slack("worst slack min -0.0125\n", "min") == pytest.approx(-0.0125)
    assert seq_flow.unannotated_drivers(STA_LOG) == 0


def test_worst_of_two_corners():
    assert seq_flow.worst([0.3412, 0.1111]) == pytest.approx(0.1111)
    assert seq_flow.worst([0.1111, 0.3412]) == pytest.approx(0.1111)
    assert seq_flow.worst([-0.02, 5.5]) == pytest.approx(-0.02)
    assert seq_flow.worst([5.5, -0.02]) == pytest.approx(-0.02)


def test_garbled_slack():
    for text in ("worst slack max 5.1x83\n", "worst slack max INF\n", "worst slack max nan\n",
                 "worst slack max 1e30\n", "worst slack max\n", ""):
        with pytest.raises(seq_flow.FlowError):
            seq_flow.worst_slack(text, "max")


def test_repeated_slack():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slack(STA_LOG + "worst slack max 4.0\n", "max")


def test_annotation_count():
    assert seq_flow.unannotated_drivers(STA_LOG.replace("drivers 0", "drivers 141")) == 141
    with pytest.raises(seq_flow.FlowError):
        seq_flow.unannotated_drivers(STA_LOG.replace("unannotated drivers 0\n", ""))


def test_no_slack_to_judge():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst([])


# MISSING REPORTS

def test_missing_report(tmp_path):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_report(tmp_path / "5_2_route.log")


def test_flow_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seq_flow, "run_flow", lambda work: None)
    assert seq_flow.main() == 1
    assert " = " not in capsys.readouterr().out


def test_no_flow(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(tmp_path / "absent")}
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env=environment)
    assert result.returncode != 0
    assert " = " not in result.stdout
