import math
import os
import sys

import numpy as np

BITS = 256
ROWS = 16
STATES = ("start", "end", "reference")
TENTH = 0.1
MIN_WINDOW_POINTS = 10


class DataError(Exception):
    pass


# INPUT

def numbered_lines(path):
    """(line number, text) of every line that is not blank."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    return [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]


def read_table(path, scale, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = numbered_lines(path)
    if not lines:
        raise DataError(f"{path} holds no data")

    header = lines[0][1].split()
    if header[0] != scale:
        raise DataError(f"{path} starts with {header[0]}, not {scale}")
    missing = [name for name in names if name not in header]
    if missing:
        raise DataError(f"{path} has no column {missing[0]} (header {' '.join(header)})")

    rows = []
    for number, line in lines[1:]:
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number}: expected {len(header)} numbers, read {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise DataError(f"{path} holds a header and no data")

    data = np.array(rows)
    table = {name: data[:, header.index(name)] for name in names}
    table[scale] = data[:, 0]
    return table


def read_cells(path):
    """{state: {row: bit}} from lines 'STATE ROW Q QB', where a bit is one when Q is above QB."""
    cells = {state: {} for state in STATES}
    for number, line in numbered_lines(path):
        fields = line.split()
        try:
            state, row, q, qb = fields[0], int(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise DataError(f"{path} line {number}: expected STATE ROW Q QB, read {line.strip()!r}") from None
        if len(fields) != 4 or state not in cells or not 0 <= row < ROWS or not (math.isfinite(q) and math.isfinite(qb)):
            raise DataError(f"{path} line {number}: expected STATE ROW Q QB, read {line.strip()!r}")
        if row in cells[state]:
            raise DataError(f"{path} line {number}: {state} row {row} is given twice")
        cells[state][row] = int(q > qb)

    for state, rows in cells.items():
        if len(rows) != ROWS:
            absent = min(set(range(ROWS)) - set(rows))
            raise DataError(f"{path} has no {state} row {absent}")
    return cells


# FIGURES

def last_tenth(time, *signals):
    """The signals over the last tenth of the run, starting with a point interpolated at its start."""
    if not np.all(np.diff(time) >= 0):
        raise DataError("the time column is not monotonic")
    end = time[-1]
    start = end - TENTH * (end - time[0])
    inside = time > start
    if np.count_nonzero(inside) < MIN_WINDOW_POINTS:
        raise DataError(f"the last tenth of the run holds {np.count_nonzero(inside)} points, "
                        f"at least {MIN_WINDOW_POINTS} are needed")
    window = np.concatenate(([start], time[inside]))
    return window, [np.concatenate(([np.interp(start, time, signal)], signal[inside])) for signal in signals]


def average(time, signal):
    return np.sum((signal[1:] + signal[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0])


def differences(first, second):
    return sum(first[row] != second[row] for row in range(ROWS))


def figures(standby, reference, cells):
    time = standby["time"]
    window, (vdda, vdd, vddc, vssc) = last_tenth(
        time, standby["vdda_current"], standby["vdd_current"], standby["vddc"], standby["vssc"])
    cell = vddc - vssc
    reference_cell = reference["vddc"][-1] - reference["vssc"][-1]

    # A reference that holds other data than column 0 is no reference, so its comparison is nan.
    same = differences(cells["reference"], cells["end"]) == 0
    settle = abs(cell[-1] - reference_cell) * 1e3 if same else math.nan

    return {
        "leak_pa_per_bit": -average(window, vdda) * 1e12 / BITS,
        "periphery_pa_per_bit": -average(window, vdd) * 1e12 / BITS,
        "vddc": vddc[-1],
        "vssc": vssc[-1],
        "settle_error_mv": settle,
        "drift_mv": (cell.max() - cell.min()) * 1e3,
        "data_errors": differences(cells["start"], cells["end"]),
    }


# MAIN

def main(arguments):
    if len(arguments) > 2:
        print("usage: standby_check.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    if len(arguments) == 2:
        folder = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("standby_check: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2

    try:
        standby = read_table(os.path.join(folder, "standby.txt"), "time", ("vddc", "vssc", "vdda_current", "vdd_current"))
        reference = read_table(os.path.join(folder, "reference.txt"), "v-sweep", ("vddc", "vssc"))
        cells = read_cells(os.path.join(folder, "cells.txt"))
        values = figures(standby, reference, cells)
    except DataError as error:
        print(f"standby_check: {error}", file=sys.stderr)
        return 1

    if math.isnan(values["settle_error_mv"]):
        print("standby_check: the reference column does not hold the data of column 0", file=sys.stderr)
    print(f"leak_pa_per_bit = {values['leak_pa_per_bit']:.4g}")
    print(f"periphery_pa_per_bit = {values['periphery_pa_per_bit']:.4g}")
    print(f"vddc = {values['vddc']:.5f}")
    print(f"vssc = {values['vssc']:.5f}")
    print(f"settle_error_mv = {values['settle_error_mv']:.3f}")
    print(f"drift_mv = {values['drift_mv']:.3f}")
    print(f"data_errors = {values['data_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
