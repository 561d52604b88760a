import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "standby_check.py"

END = 15e-3  # s
TENTH = END / 10
ONE, ZERO = (0.9, 0.25), (0.25, 0.9)  # V, Q and QB in standby
DATA = {row: ONE if row in (0, 3, 4, 9, 10, 15) else ZERO for row in range(16)}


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
    assert list(values) == ["leak_pa_per_bit", "vdda_pa_per_bit", "wlb_gate_pa_per_bit", "periphery_pa_per_bit",
                            "vddc", "vssc", "settle_error_mv", "drift_mv", "data_errors", "reference_rail_error_mv"]
    return values


def table(names, columns):
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    return "\n".join(lines) + "\n"


def write_run(folder, time=None, vddc=0.9, vssc=0.25, vdda=-25.6e-9, vdd=-5.12e-9,
              reference=(0.91, 0.25), start=None, end=None, reference_cells=None, wlb=0.0, ones=0):
    time = np.linspace(0, END, 3001) if time is None else np.asarray(time)
    level = lambda value: value(time) if callable(value) else np.full_like(time, value)
    (folder / "standby.txt").write_text(table(
        ["time", "vddc", "vssc", "vdda_current", "vdd_current"],
        [time, level(vddc), level(vssc), level(vdda), level(vdd)]))
    sweep = np.arange(0, 16.5, 0.5)
    (folder / "reference.txt").write_text(table(
        ["v-sweep", "vddc", "vssc", "wlb_current"],
        [sweep, np.linspace(1.2, reference[0], sweep.size), np.linspace(0.0, reference[1], sweep.size),
         np.linspace(-1e-6, wlb, sweep.size)]))
    (folder / "array.txt").write_text(f"ones {ones}\n")
    lines = []
    for state, rows in (("start", start or DATA), ("end", end or DATA), ("reference", reference_cells or DATA)):
        lines += [f"{state} {row} {q:g} {qb:g}" for row, (q, qb) in rows.items()]
    (folder / "cells.txt").write_text("\n".join(lines) + "\n")
    return folder


def flipped(*rows):
    cells = dict(DATA)
    for row in rows:
        cells[row] = cells[row][::-1]
    return cells


# KNOWN ANSWERS

def test_constant_standby(tmp_path):
    values = figures(run(write_run(tmp_path)))
    assert values["leak_pa_per_bit"] == pytest.approx(100, rel=1e-4)
    assert values["periphery_pa_per_bit"] == pytest.approx(20, rel=1e-4)
    assert values["vddc"] == pytest.approx(0.9, abs=1e-5)
    assert values["vssc"] == pytest.approx(0.25, abs=1e-5)
    assert values["settle_error_mv"] == pytest.approx(10, abs=1e-3)
    assert values["drift_mv"] == pytest.approx(0, abs=1e-3)
    assert values["data_errors"] == 0


def test_reads_signoff_dir(tmp_path):
    values = figures(run(environment={"SIGNOFF_DIR": str(write_run(tmp_path))}))
    assert values["leak_pa_per_bit"] == pytest.approx(100, rel=1e-4)


def test_sinking_current_reads_negative(tmp_path):
    values = figures(run(write_run(tmp_path, vdda=25.6e-9, vdd=5.12e-9)))
    assert values["leak_pa_per_bit"] == pytest.approx(-100, rel=1e-4)
    assert values["periphery_pa_per_bit"] == pytest.approx(-20, rel=1e-4)


def test_only_the_last_tenth_counts(tmp_path):
    # 1 uA until just before the window, and 25.6 nA then 51.2 nA in the two halves of the window
    current = lambda time: np.where(time < 0.99 * (END - TENTH), -1e-6,
                                    np.where(time < END - TENTH / 2, -25.6e-9, -51.2e-9))
    time = np.sort(np.concatenate((np.linspace(0, END, 3001), [END - TENTH / 2 - 1e-12])))
    values = figures(run(write_run(tmp_path, time=time, vdda=current)))
    assert values["leak_pa_per_bit"] == pytest.approx(150, rel=1e-3)


def test_uneven_steps_are_weighted_by_time(tmp_path):
    # a ramp from 0 to 51.2 nA over the window, sampled densely in its first half only
    start = END - TENTH
    time = np.concatenate((np.linspace(0, start, 100, endpoint=False), np.linspace(start, start + TENTH / 2, 400),
                           np.linspace(start + TENTH / 2, END, 11)[1:]))
    current = lambda time: -51.2e-9 * np.clip((time - start) / TENTH, 0, 1)
    values = figures(run(write_run(tmp_path, time=time, vdda=current)))
    assert values["leak_pa_per_bit"] == pytest.approx(100, rel=1e-3)


def test_final_rails(tmp_path):
    vddc = lambda time: 1.2 - 0.3 * time / END
    vssc = lambda time: 0.3 * time / END
    values = figures(run(write_run(tmp_path, vddc=vddc, vssc=vssc, reference=(0.9, 0.3))))
    assert values["vddc"] == pytest.approx(0.9, abs=1e-5)
    assert values["vssc"] == pytest.approx(0.3, abs=1e-5)
    assert values["settle_error_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("reference, error", [((0.93, 0.25), 30), ((0.9, 0.27), 20), ((0.88, 0.26), 30)])
def test_settle_error_in_both_directions(tmp_path, reference, error):
    values = figures(run(write_run(tmp_path, reference=reference)))
    assert values["settle_error_mv"] == pytest.approx(error, abs=1e-3)


def test_reference_is_its_last_sweep_point(tmp_path):
    values = figures(run(write_run(tmp_path, reference=(0.9, 0.25))))
    assert values["settle_error_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_over_the_last_tenth(tmp_path, sign):
    # 200 mV of settling before the window, then 3 mV within it
    start = END - TENTH
    vddc = lambda time: np.where(time < start, 1.1 - 0.2 * time / start, 0.9 + sign * 0.003 * (time - start) / TENTH)
    values = figures(run(write_run(tmp_path, vddc=vddc, reference=(0.9 + sign * 0.003, 0.25))))
    assert values["drift_mv"] == pytest.approx(3, abs=0.01)
    assert values["settle_error_mv"] == pytest.approx(0, abs=0.01)


def test_drift_is_peak_to_peak(tmp_path):
    start = END - TENTH
    bump = lambda time: 0.9 + 0.004 * np.sin(np.pi * np.clip((time - start) / TENTH, 0, 1))
    values = figures(run(write_run(tmp_path, vddc=bump, reference=(0.9, 0.25))))
    assert values["drift_mv"] == pytest.approx(4, abs=0.01)


# DATA

@pytest.mark.parametrize("rows", [(0,), (7,), (2, 3, 11)])
def test_bits_lost_in_standby(tmp_path, rows):
    values = figures(run(write_run(tmp_path, start=flipped(*rows), end=DATA)))
    assert values["data_errors"] == len(rows)
    assert values["settle_error_mv"] == pytest.approx(10, abs=1e-3)


def test_bits_lost_in_either_direction(tmp_path):
    # a one that falls and a zero that rises count alike
    values = figures(run(write_run(tmp_path, start=DATA, end=flipped(0, 1), reference_cells=flipped(0, 1))))
    assert values["data_errors"] == 2


def test_every_bit_lost(tmp_path):
    inverse = {row: (qb, q) for row, (q, qb) in DATA.items()}
    values = figures(run(write_run(tmp_path, start=inverse)))
    assert values["data_errors"] == 16


@pytest.mark.parametrize("row", [2, 13])
def test_reference_with_other_data(tmp_path, row):
    result = run(write_run(tmp_path, reference_cells=flipped(row)))
    values = figures(result)
    assert values["data_errors"] == 0
    assert math.isnan(values["settle_error_mv"])
    assert "reference column does not hold the data of column 0" in result.stderr


def test_reference_follows_the_end_state(tmp_path):
    values = figures(run(write_run(tmp_path, end=flipped(5), reference_cells=flipped(5))))
    assert values["data_errors"] == 1
    assert values["settle_error_mv"] == pytest.approx(10, abs=1e-3)


def test_rows_in_any_order(tmp_path):
    write_run(tmp_path, start=flipped(4))
    lines = (tmp_path / "cells.txt").read_text().splitlines()
    (tmp_path / "cells.txt").write_text("\n".join(reversed(lines)) + "\n")
    assert figures(run(tmp_path))["data_errors"] == 1


# BAD INPUT

def refused(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("name", ["standby.txt", "reference.txt", "cells.txt"])
def test_missing_file(tmp_path, name):
    (write_run(tmp_path) / name).unlink()
    refused(run(tmp_path), f"cannot read {tmp_path / name}")


def test_no_signoff_dir():
    refused(run(), "SIGNOFF_DIR is not set")


def test_empty_file(tmp_path):
    (write_run(tmp_path) / "standby.txt").write_text("\n\n")
    refused(run(tmp_path), "holds no data")


def test_header_only(tmp_path):
    path = write_run(tmp_path) / "reference.txt"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    refused(run(tmp_path), "holds a header and no data")


def test_missing_column(tmp_path):
    path = write_run(tmp_path) / "standby.txt"
    path.write_text(path.read_text().replace("vdda_current", "vdda", 1))
    refused(run(tmp_path), "has no column vdda_current")


def test_wrong_scale(tmp_path):
    path = write_run(tmp_path) / "reference.txt"
    path.write_text(path.read_text().replace("v-sweep", "time", 1))
    refused(run(tmp_path), "starts with time, not v-sweep")


@pytest.mark.parametrize("line, message", [
    ("", None),
    (" 1.0e-03  9.0e-01", "line 6: expected 5 numbers"),
    (" 1.0e-03  nan  2.5e-01 -2.56e-08 -5.12e-09", "line 6: expected 5 numbers"),
    (" 1.0e-03  0.9x  2.5e-01 -2.56e-08 -5.12e-09", "line 6: expected 5 numbers"),
])
def test_garbled_standby_line(tmp_path, line, message):
    path = write_run(tmp_path) / "standby.txt"
    lines = path.read_text().splitlines()
    lines[5] = line
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    if message is None:
        figures(result)  # a blank line is skipped
    else:
        refused(result, message)


def test_time_not_monotonic(tmp_path):
    time = np.linspace(0, END, 3001)
    time[[100, 101]] = time[[101, 100]]
    refused(run(write_run(tmp_path, time=time)), "time column is not monotonic")


def test_run_too_short_for_a_window(tmp_path):
    refused(run(write_run(tmp_path, time=np.linspace(0, END, 50))), "last tenth of the run holds 5 points")


@pytest.mark.parametrize("text, message", [
    ("end 3 0.9", "line 20: expected STATE ROW Q QB"),
    ("middle 3 0.9 0.25", "line 20: expected STATE ROW Q QB"),
    ("end 16 0.9 0.25", "line 20: expected STATE ROW Q QB"),
    ("end three 0.9 0.25", "line 20: expected STATE ROW Q QB"),
    ("end 3 nan 0.25", "line 20: expected STATE ROW Q QB"),
    ("end 3 0.9 0.25 0.1", "line 20: expected STATE ROW Q QB"),
])
def test_garbled_cell_line(tmp_path, text, message):
    path = write_run(tmp_path) / "cells.txt"
    lines = path.read_text().splitlines()
    lines[19] = text
    path.write_text("\n".join(lines) + "\n")
    refused(run(tmp_path), message)


def test_missing_cell_row(tmp_path):
    path = write_run(tmp_path) / "cells.txt"
    lines = [line for line in path.read_text().splitlines() if line != "reference 5 0.25 0.9"]
    path.write_text("\n".join(lines) + "\n")
    refused(run(tmp_path), "has no reference row 5")


def test_repeated_cell_row(tmp_path):
    path = write_run(tmp_path) / "cells.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[19]
    path.write_text("\n".join(lines) + "\n")
    refused(run(tmp_path), "line 21: end row 3 is given twice")


# NI GATE CURRENT, ARRAY DATA AND REFERENCE RAILS

def test_wlb_gate_current_moves_to_the_array(tmp_path):
    # 160 pA into the 16 NI gates of the reference column is 10 pA a bit, taken from the periphery
    values = figures(run(write_run(tmp_path, wlb=-160e-12)))
    assert values["wlb_gate_pa_per_bit"] == pytest.approx(10, rel=1e-3)
    assert values["vdda_pa_per_bit"] == pytest.approx(100, rel=1e-3)
    assert values["leak_pa_per_bit"] == pytest.approx(110, rel=1e-3)
    assert values["periphery_pa_per_bit"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("ones", [1, 256])
def test_array_not_all_zeros_fails(tmp_path, ones):
    refused(run(write_run(tmp_path, ones=ones)), f"the array holds {ones} ones")


@pytest.mark.parametrize("text", ["", "ones\n", "ones 1.5\n", "zeros 0\n", "ones 0\nones 0\n", "ones 300\n"])
def test_garbled_array_file(tmp_path, text):
    write_run(tmp_path)
    (tmp_path / "array.txt").write_text(text)
    result = run(tmp_path)
    assert result.returncode == 1 and "array.txt" in result.stderr


def test_missing_array_file(tmp_path):
    write_run(tmp_path)
    (tmp_path / "array.txt").unlink()
    refused(run(tmp_path), "cannot read")


def test_reference_rail_error(tmp_path):
    # reference rails end at 0.91 and 0.25 V, the cells sit at 0.9 and 0.25 V
    assert figures(run(write_run(tmp_path)))["reference_rail_error_mv"] == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("row, node, shift", [(0, "high", -0.041), (15, "low", 0.051), (7, "low", 0.051)])
def test_reference_cell_off_its_rail_fails(tmp_path, row, node, shift):
    # the high rail ends at 0.91 V, 10 mV above the cells, so both shifts leave a node 51 mV off
    cells = dict(DATA)
    levels = list(cells[row])
    index = levels.index(max(levels) if node == "high" else min(levels))
    levels[index] += shift
    cells[row] = tuple(levels)
    refused(run(write_run(tmp_path, reference_cells=cells)), f"reference row {row} ends 51 mV")


def test_metastable_reference_fails(tmp_path):
    cells = {row: (0.675, 0.675) for row in range(16)}
    refused(run(write_run(tmp_path, reference_cells=cells)), "reference row 0 ends")
