import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "seq.py"

spec = importlib.util.spec_from_file_location("seq", BENCH)
seq = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq)

GOOD = """tb_seq: RANDOM done at 42370.0 ns, 0 failures so far
tb_seq: 8374 compares
seq.failures = 3
benches/seq/tb_seq.sv:460: $finish called at 42370000 (1ps)
"""


def run_bench(folder, environment=None):
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), **(environment or {})})


# PARSING

def test_known_output():
    assert seq.read_count(GOOD, "seq.failures") == 3
    assert seq.read_count("seq.unknown_outputs = 0\r\n", "seq.unknown_outputs") == 0


def test_missing_line():
    with pytest.raises(seq.BenchError):
        seq.read_count(GOOD, "seq.unknown_outputs")
    with pytest.raises(seq.BenchError):
        seq.read_count("", "seq.failures")


@pytest.mark.parametrize("value", ["x", "-1", "1.5", "3 4", "", "0x10", "nan"])
def test_garbled_value(value):
    with pytest.raises(seq.BenchError):
        seq.read_count(GOOD.replace("seq.failures = 3", f"seq.failures = {value}"), "seq.failures")


@pytest.mark.parametrize("line", ["seq.failures=3", "seq.failures: 3", "seq.failures_total = 3"])
def test_garbled_line(line):
    with pytest.raises(seq.BenchError):
        seq.read_count(GOOD.replace("seq.failures = 3", line), "seq.failures")


def test_duplicated_line():
    with pytest.raises(seq.BenchError):
        seq.read_count(GOOD + "seq.failures = 3\n", "seq.failures")
    with pytest.raises(seq.BenchError):
        seq.read_count(GOOD + "seq.failures = 0\n", "seq.failures")


# BENCH

def test_bench_passes(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    for model in ("rtl", "gates"):
        assert (tmp_path / "seq" / f"{model}_tb_seq" / "run.log").exists()


# stand-ins for iverilog and vvp
@pytest.mark.parametrize("iverilog, vvp", [
    ("exit 1", "echo 'seq.failures = 0'; echo 'seq.unknown_outputs = 0'"),
    ("echo 'x.sv:1: sorry: constant selects are not supported' >&2", "echo 'seq.failures = 0'"),
    ("exit 0", "echo 'seq.failures = 0'; echo 'seq.unknown_outputs = 0'; exit 1"),
    ("exit 0", "echo 'tb_seq: time limit reached'"),
    ("exit 0", "echo 'seq.failures = 0'; echo 'seq.failures = 0'; echo 'seq.unknown_outputs = 0'"),
    ("exit 0", "exec sleep 5"),
])
def test_bench_fails_without_figures(tmp_path, monkeypatch, capsys, iverilog, vvp):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, body in (("iverilog", iverilog), ("vvp", vvp)):
        (tools / name).write_text(f"#!/bin/sh\n{body}\n")
        (tools / name).chmod(0o755)
    monkeypatch.setattr(seq, "TIMEOUT", 2)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))

    assert seq.main() != 0
    assert " = " not in capsys.readouterr().out
