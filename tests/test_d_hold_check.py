import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "d_hold_check.py"

D_HOLD = 0.214  # ns
A_HOLD = -0.056


# HELPERS

def sweep(kind, bits, first, step, cycles, hold, run, spread=0.0):
    """Lines of one run, each bit failing below the hold and capturing from it on."""
    lines = []
    for cycle in range(cycles):
        for bit in range(bits):
            delay = first + cycle * step + (bit // 2 if kind == "d" else bit) * spread
            held = (bit + cycle) % 2
            good = delay >= hold - 1e-9
            level = 1.0 if held == good else 0.0
            lines.append(f"{kind} {run} {cycle} {bit} {delay:.6f} {held} {level}")
    return lines


def samples_text(d_hold=D_HOLD, a_hold=A_HOLD):
    lines = sweep("d", 16, 0.004, 0.16, 7, d_hold, 1)
    lines += sweep("a", 4, -0.326, 0.08, 7, a_hold, 1)
    lines += sweep("d", 16, 0.164, 0.08, 2, d_hold, 2, spread=0.01)
    lines += sweep("a", 4, -0.076, 0.04, 2, a_hold, 2, spread=0.01)
    return "\n" + "\n".join(lines) + "\n"


def run(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True,
                          env=env, cwd=ROOT, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    values = {name: float(value) for name, value in pairs}
    assert list(values) == ["hold_ns", "address_hold_ns"]
    return values


def write(tmp_path, text):
    (tmp_path / "samples.txt").write_text(text)
    return tmp_path


# KNOWN ANSWERS

def test_known_answer(tmp_path):
    values = figures(run(write(tmp_path, samples_text())))
    assert values["hold_ns"] == pytest.approx(D_HOLD, abs=1e-4)
    assert values["address_hold_ns"] == pytest.approx(A_HOLD, abs=1e-4)


def test_order_of_lines_does_not_matter(tmp_path):
    lines = samples_text().splitlines()
    forward = figures(run(write(tmp_path, "\n".join(lines) + "\n")))
    backward = figures(run(write(tmp_path, "\n".join(reversed(lines)) + "\n")))
    assert forward == backward


@pytest.mark.parametrize("direction", [0, 1])
def test_worse_direction_sets_the_hold(tmp_path, direction):
    """One direction failing one step later raises the figure, whichever it is."""
    lines = []
    for line in samples_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "d" and int(fields[5]) == direction and abs(float(fields[4]) - D_HOLD) < 1e-6:
            fields[6] = str(1 - int(fields[5]))
            line = " ".join(fields)
        lines.append(line)
    values = figures(run(write(tmp_path, "\n".join(lines) + "\n")))
    assert values["hold_ns"] == pytest.approx(D_HOLD + 0.01, abs=1e-4)


def test_late_failure_counts(tmp_path):
    """A failure above passing delays leaves a gap wider than a step, which is an error."""
    lines = []
    for line in samples_text().splitlines():
        fields = line.split()
        if fields and fields[:4] == ["d", "1", "3", "5"]:
            fields[6] = str(1 - int(fields[5]))
            late = float(fields[4])
            line = " ".join(fields)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    result = run(write(tmp_path, text))
    assert result.returncode == 1
    assert f"from {late:.3f}" in result.stderr


def test_undecided_level_fails(tmp_path):
    lines = []
    for line in samples_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "d" and abs(float(fields[4]) - D_HOLD) < 1e-6:
            fields[6] = "0.5"
            line = " ".join(fields)
        lines.append(line)
    values = figures(run(write(tmp_path, "\n".join(lines) + "\n")))
    assert values["hold_ns"] == pytest.approx(D_HOLD + 0.01, abs=1e-4)


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT,
                            timeout=60)
    assert result.returncode == 2


@pytest.mark.parametrize("line", [
    "d 1 0 0 0.1 1",
    "d 1 0 0 0.1 1 1.0 extra",
    "q 1 0 0 0.1 1 1.0",
    "d 1 0 16 0.1 1 1.0",
    "d 1 0 0 0.1 2 1.0",
    "d 1 0 0 nan? 1 1.0",
])
def test_garbled_line_fails(tmp_path, line):
    result = run(write(tmp_path, samples_text() + line + "\n"))
    assert result.returncode == 1
    assert "garbled" in result.stderr


def test_repeated_sample_fails(tmp_path):
    text = samples_text()
    first = text.split("\n")[1]
    result = run(write(tmp_path, text + first + "\n"))
    assert result.returncode == 1
    assert "twice" in result.stderr


def test_unmeasured_edge_fails(tmp_path):
    lines = []
    for line in samples_text().splitlines():
        fields = line.split()
        if fields[:4] == ["d", "2", "0", "3"]:
            fields[4] = "1000000000.0"
            line = " ".join(fields)
        lines.append(line)
    result = run(write(tmp_path, "\n".join(lines) + "\n"))
    assert result.returncode == 1
    assert "no input edge" in result.stderr


def test_unmeasured_level_fails(tmp_path):
    lines = []
    for line in samples_text().splitlines():
        fields = line.split()
        if fields[:4] == ["a", "2", "1", "2"]:
            fields[6] = "-0.833333"
            line = " ".join(fields)
        lines.append(line)
    result = run(write(tmp_path, "\n".join(lines) + "\n"))
    assert result.returncode == 1
    assert "no register level" in result.stderr


def test_missing_bit_fails(tmp_path):
    lines = [line for line in samples_text().splitlines() if not line.startswith("d 2 1 7 ")]
    result = run(write(tmp_path, "\n".join(lines) + "\n"))
    assert result.returncode == 1
    assert "bits [7]" in result.stderr


def test_missing_run_fails(tmp_path):
    lines = [line for line in samples_text().splitlines() if not line.startswith("a 2 ")]
    result = run(write(tmp_path, "\n".join(lines) + "\n"))
    assert result.returncode == 1
    assert "run 2" in result.stderr


def test_sweep_without_failure_fails(tmp_path):
    result = run(write(tmp_path, samples_text(d_hold=-1.0)))
    assert result.returncode == 1
    assert "starts too late" in result.stderr


def test_sweep_without_capture_fails(tmp_path):
    result = run(write(tmp_path, samples_text(a_hold=5.0)))
    assert result.returncode == 1
    assert "ends too early" in result.stderr
