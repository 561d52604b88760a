import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "snm.py"
CASES = Path(__file__).resolve().parent / "cases"

LOW = 0.25  # V, standby VSSC
HIGH = 0.95  # V, standby VDDC


# HELPERS

def run(*arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    values = {name: float(value) for name, value in pairs}
    assert sorted(values) == ["rail_error_mv", "snm_lobe1_mv", "snm_lobe2_mv", "snm_mv"]
    assert len(pairs) == 4
    return values


def write_rails(folder, offsets=None, high=HIGH, low=LOW):
    """rails.txt of a column whose rows hold alternate data, each node `offsets[row]` V inside its rail."""
    offsets = offsets or {}
    lines = [f"rails {high} {low}"]
    for row in range(16):
        inside = offsets.get(row, 0.0)
        q, qb = (high - inside, low + inside) if row % 2 else (low + inside, high - inside)
        lines.append(f"cell {row} {q} {qb}")
    (Path(folder) / "rails.txt").write_text("\n".join(lines) + "\n")


def write(path, x, out_left, out_right):
    with open(path, "w") as handle:
        for sweep, left, right in zip(x, out_left, out_right):
            handle.write(f" {sweep:.8e}  {left:.8e}  {sweep:.8e}  {right:.8e} \n")
    write_rails(Path(path).parent)
    return path


def swapped(source, target):
    rows = [line.split() for line in source.read_text().splitlines() if line.strip()]
    target.write_text("".join(f" {x}  {right}  {x}  {left} \n" for x, left, _, right in rows))
    write_rails(target.parent)
    return target


def tanh_inverter(threshold, steepness=15.0, low=LOW, high=HIGH):
    middle, half = (low + high) / 2, (high - low) / 2
    return lambda voltage: middle - half * np.tanh(steepness * (voltage - threshold))


def sweep(low=LOW, high=HIGH, step=0.002):
    return np.linspace(low, high, int(round((high - low) / step)) + 1)


# BRUTE FORCE

def largest_square(corner_x, corner_y, limit):
    """Largest side s with (corner_x + s, corner_y + s) still inside limit(s) >= 0, per corner."""
    inside = limit(np.zeros_like(corner_x)) >= 0
    short, long = np.zeros_like(corner_x), np.full_like(corner_x, HIGH - LOW + 1.0)
    for _ in range(60):
        side = (short + long) / 2
        fits = limit(side) >= 0
        short, long = np.where(fits, side, short), np.where(fits, long, side)
    return np.where(inside, short, 0.0).max()


def brute_force(left, right, low=LOW, high=HIGH):
    levels = np.linspace(low, high, 20001)

    # lobe 1: lower-left corner on the right inverter, upper-right corner under the left one
    corner_x, corner_y = right(levels), levels
    lobe1 = largest_square(corner_x, corner_y,
                           lambda side: left(corner_x + side) - (corner_y + side))

    # lobe 2: lower-left corner on the left inverter, upper-right corner left of the right one
    corner_x, corner_y = levels, left(levels)
    lobe2 = largest_square(corner_x, corner_y,
                           lambda side: right(corner_y + side) - (corner_x + side))
    return 1e3 * lobe1, 1e3 * lobe2


def test_brute_force_on_step_inverters():
    step = lambda voltage: np.where(voltage < 0.6, HIGH, LOW)
    lobe1, lobe2 = brute_force(step, step)
    assert lobe1 == pytest.approx(350, abs=0.1)
    assert lobe2 == pytest.approx(350, abs=0.1)


# HAND-COMPUTED CURVES

def test_symmetric_pwl_pair():
    # rails 0.2 V and 1.0 V, transitions from 0.5 V to 0.7 V, square [0.2, 0.5] x [0.7, 1.0]
    values = figures(run(CASES / "snm_pwl_symmetric.txt"))
    assert values["snm_mv"] == pytest.approx(300, rel=0.01)
    assert values["snm_lobe1_mv"] == pytest.approx(300, rel=0.01)
    assert values["snm_lobe2_mv"] == pytest.approx(300, rel=0.01)


def test_unequal_pwl_lobes():
    # left inverter switches over 0.45 V to 0.55 V and the right one over 0.65 V to 0.75 V
    values = figures(run(CASES / "snm_pwl_unequal.txt"))
    assert values["snm_lobe1_mv"] == pytest.approx(250, rel=0.01)
    assert values["snm_lobe2_mv"] == pytest.approx(450, rel=0.01)
    assert values["snm_mv"] == pytest.approx(250, rel=0.01)


def test_unequal_pwl_lobes_swapped(tmp_path):
    path = swapped(CASES / "snm_pwl_unequal.txt", tmp_path / "butterfly.txt")
    values = figures(run(path))
    assert values["snm_lobe1_mv"] == pytest.approx(450, rel=0.01)
    assert values["snm_lobe2_mv"] == pytest.approx(250, rel=0.01)
    assert values["snm_mv"] == pytest.approx(250, rel=0.01)


def test_descending_sweep(tmp_path):
    rows = (CASES / "snm_pwl_unequal.txt").read_text().splitlines()
    path = tmp_path / "butterfly.txt"
    path.write_text("\n".join(reversed(rows)) + "\n")
    write_rails(tmp_path)
    values = figures(run(path))
    assert values["snm_lobe1_mv"] == pytest.approx(250, rel=0.01)
    assert values["snm_lobe2_mv"] == pytest.approx(450, rel=0.01)


def test_reads_signoff_dir(tmp_path):
    (tmp_path / "butterfly.txt").write_text((CASES / "snm_pwl_unequal.txt").read_text())
    write_rails(tmp_path)
    values = figures(run(environment={"SIGNOFF_DIR": str(tmp_path)}))
    assert values["snm_mv"] == pytest.approx(250, rel=0.01)


# TANH CURVES AGAINST BRUTE FORCE

@pytest.mark.parametrize("left_threshold, right_threshold", [
    (0.60, 0.60),
    (0.52, 0.64),
    (0.64, 0.52),
    (0.45, 0.60),
    (0.34, 0.60),
])
def test_tanh_pair(tmp_path, left_threshold, right_threshold):
    left, right = tanh_inverter(left_threshold), tanh_inverter(right_threshold)
    x = sweep()
    values = figures(run(write(tmp_path / "butterfly.txt", x, left(x), right(x))))
    lobe1, lobe2 = brute_force(left, right)
    assert min(lobe1, lobe2) > 20
    assert values["snm_lobe1_mv"] == pytest.approx(lobe1, rel=0.01)
    assert values["snm_lobe2_mv"] == pytest.approx(lobe2, rel=0.01)
    assert values["snm_mv"] == pytest.approx(min(lobe1, lobe2), rel=0.01)


def test_tanh_unequal_lobes_in_both_orders(tmp_path):
    left, right = tanh_inverter(0.47), tanh_inverter(0.62)
    x = sweep()
    forward = figures(run(write(tmp_path / "forward.txt", x, left(x), right(x))))
    backward = figures(run(write(tmp_path / "backward.txt", x, right(x), left(x))))
    assert forward["snm_lobe1_mv"] < 0.7 * forward["snm_lobe2_mv"]
    assert backward["snm_lobe1_mv"] == pytest.approx(forward["snm_lobe2_mv"], rel=0.005)
    assert backward["snm_lobe2_mv"] == pytest.approx(forward["snm_lobe1_mv"], rel=0.005)
    assert backward["snm_mv"] == pytest.approx(forward["snm_mv"], rel=0.005)


def test_rails_offset_and_scale(tmp_path):
    left, right = tanh_inverter(0.52), tanh_inverter(0.64)
    x = sweep()
    base = figures(run(write(tmp_path / "base.txt", x, left(x), right(x))))
    raised = figures(run(write(tmp_path / "raised.txt", x + 0.2, left(x) + 0.2, right(x) + 0.2)))
    doubled = figures(run(write(tmp_path / "doubled.txt", 2 * x, 2 * left(x), 2 * right(x))))
    for name in base:
        assert raised[name] == pytest.approx(base[name], rel=0.002)
        assert doubled[name] == pytest.approx(2 * base[name], rel=0.002)


# MONOSTABLE CELLS

def test_monostable_pwl_pair():
    # the left inverter is already at 0.6 V with its input on VSSC, so lobe 1 never forms
    values = figures(run(CASES / "snm_pwl_monostable.txt"))
    assert values["snm_mv"] == 0
    assert values["snm_lobe1_mv"] == 0
    assert values["snm_lobe2_mv"] == pytest.approx(380, rel=0.01)


def test_monostable_pwl_pair_swapped(tmp_path):
    path = swapped(CASES / "snm_pwl_monostable.txt", tmp_path / "butterfly.txt")
    values = figures(run(path))
    assert values["snm_mv"] == 0
    assert values["snm_lobe1_mv"] == pytest.approx(380, rel=0.01)
    assert values["snm_lobe2_mv"] == 0


@pytest.mark.parametrize("order", ["forward", "swapped"])
def test_monostable_tanh_pair(tmp_path, order):
    left, right = tanh_inverter(0.22), tanh_inverter(0.60)
    if order == "swapped":
        left, right = right, left
    x = sweep()
    values = figures(run(write(tmp_path / "butterfly.txt", x, left(x), right(x))))
    open_lobe = brute_force(left, right)[1 if order == "forward" else 0]
    assert values["snm_mv"] == 0
    if order == "forward":
        assert values["snm_lobe1_mv"] == 0
        assert values["snm_lobe2_mv"] == pytest.approx(open_lobe, rel=0.01)
    else:
        assert values["snm_lobe1_mv"] == pytest.approx(open_lobe, rel=0.01)
        assert values["snm_lobe2_mv"] == 0


def test_low_gain_pair_has_no_lobe(tmp_path):
    inverter = tanh_inverter(0.60, steepness=2.5)
    x = sweep()
    values = figures(run(write(tmp_path / "butterfly.txt", x, inverter(x), inverter(x))))
    assert values == {"snm_mv": 0, "snm_lobe1_mv": 0, "snm_lobe2_mv": 0, "rail_error_mv": 0}


def test_nearly_closed_lobe_stays_positive(tmp_path):
    left, right = tanh_inverter(0.30), tanh_inverter(0.60)
    x = sweep(step=0.001)
    values = figures(run(write(tmp_path / "butterfly.txt", x, left(x), right(x))))
    lobe1, lobe2 = brute_force(left, right)
    assert 5 < lobe1 < 15
    assert values["snm_mv"] == pytest.approx(lobe1, rel=0.02)


# BAD INPUT

def refused(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("case, message", [
    ("snm_empty.txt", "holds no data"),
    ("snm_garbled.txt", "line 12: expected four numbers"),
    ("snm_x_mismatch.txt", "line 16: columns 1 and 3 differ"),
    ("snm_short.txt", "17 points"),
    ("snm_nonmonotonic.txt", "line 22: the swept voltage is not monotonic"),
])
def test_bad_case_files(case, message):
    refused(run(CASES / case), message)


def test_missing_file(tmp_path):
    refused(run(tmp_path / "butterfly.txt"), "cannot read")


def test_missing_file_in_signoff_dir(tmp_path):
    refused(run(environment={"SIGNOFF_DIR": str(tmp_path)}), "cannot read")


def test_no_signoff_dir():
    refused(run(), "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("line, message", [
    ("", "line 5: expected four numbers"),
    (" 3.00000000e-01  1.00000000e+00  3.00000000e-01", "line 5: expected four numbers"),
    (" 3.00000000e-01  nan  3.00000000e-01  1.00000000e+00", "line 5: expected four numbers"),
])
def test_bad_line(tmp_path, line, message):
    rows = (CASES / "snm_pwl_symmetric.txt").read_text().splitlines()
    rows[4] = line
    path = tmp_path / "butterfly.txt"
    path.write_text("\n".join(rows) + "\n")
    write_rails(tmp_path)
    refused(run(path), message)


def test_blank_file(tmp_path):
    path = tmp_path / "butterfly.txt"
    path.write_text("\n \n\n")
    write_rails(tmp_path)
    refused(run(path), "holds no data")


def test_buffer_is_not_an_inverter(tmp_path):
    x = sweep()
    buffer = LOW + (HIGH - LOW) * (x > 0.6)
    refused(run(write(tmp_path / "butterfly.txt", x, buffer, tanh_inverter(0.6)(x))), "v(outl) does not fall")


def test_curve_steeper_than_diagonal_upward(tmp_path):
    x = sweep()
    bumped = tanh_inverter(0.6)(x)
    bumped[100] += 0.05
    refused(run(write(tmp_path / "butterfly.txt", x, tanh_inverter(0.6)(x), bumped)), "v(outr) rises")


def test_sweep_narrower_than_lobes(tmp_path):
    left = right = tanh_inverter(0.60)
    x = sweep(0.55, 0.65)
    refused(run(write(tmp_path / "butterfly.txt", x, left(x), right(x))), "runs off the end of the sweep")


# CELLS AT THEIR RAILS

def test_rail_error_reported(tmp_path):
    path = (tmp_path / "butterfly.txt")
    path.write_text((CASES / "snm_pwl_unequal.txt").read_text())
    write_rails(tmp_path, {3: 0.012, 9: 0.030})
    assert figures(run(path))["rail_error_mv"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("row", [0, 15])
def test_cell_off_its_rail_fails(tmp_path, row):
    path = (tmp_path / "butterfly.txt")
    path.write_text((CASES / "snm_pwl_unequal.txt").read_text())
    write_rails(tmp_path, {row: 0.051})
    refused(run(path), f"row {row} ends 51 mV from its rail")


def test_metastable_column_fails(tmp_path):
    path = (tmp_path / "butterfly.txt")
    path.write_text((CASES / "snm_pwl_unequal.txt").read_text())
    write_rails(tmp_path, {row: 0.22 for row in range(16)}, high=0.916, low=0.453)
    refused(run(path), "row 0 ends 220 mV from its rail")


def test_missing_rails_file(tmp_path):
    path = (tmp_path / "butterfly.txt")
    path.write_text((CASES / "snm_pwl_unequal.txt").read_text())
    refused(run(path), "cannot read")


@pytest.mark.parametrize("text", ["rails 0.95\n", "rails 0.95 0.25\ncell 0 0.25\n", "rails 0.95 0.25\n"])
def test_garbled_rails_file(tmp_path, text):
    path = (tmp_path / "butterfly.txt")
    path.write_text((CASES / "snm_pwl_unequal.txt").read_text())
    (tmp_path / "rails.txt").write_text(text)
    result = run(path)
    assert result.returncode == 1 and "rails" in result.stderr
