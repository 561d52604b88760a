import math
import os
import sys

import numpy as np

BITS = 256
ROWS = 16
STATES = ("start", "end", "reference")
TENTH = 0.1
RAIL_TOLERANCE = 0.05  # V, a reference cell from its own rail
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
    return {state: {row: int(q > qb) for row, (q, qb) in rows.items()} for state, rows in read_levels(path).items()}


def read_levels(path):
    """{state: {row: (Q, QB)}} from lines 'STATE ROW Q QB'."""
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
        cells[state][row] = (q, qb)

    for state, rows in cells.items():
        if len(rows) != ROWS:
            absent = min(set(range(ROWS)) - set(rows))
            raise DataError(f"{path} has no {state} row {absent}")
    return cells


def read_array(path):
    """Number of ones held by the whole array at the end, from the line 'ones N'."""
    lines = numbered_lines(path)
    fields = lines[0][1].split() if len(lines) == 1 else []
    try:
        if len(fields) != 2 or fields[0] != "ones":
            raise ValueError
        ones = float(fields[1])
    except ValueError:
        raise DataError(f"{path}: expected one line 'ones N'") from None
    if not (ones.is_integer() and 0 <= ones <= BITS):
        raise DataError(f"{path}: {fields[1]} is no count of bits")
    return int(ones)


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


def rail_error(levels, vddc, vssc):
    """Largest distance of a reference storage node from its rail; over the tolerance the point is no held state."""
    worst = 0.0
    for row, (q, qb) in sorted(levels.items()):
        error = max(abs(max(q, qb) - vddc), abs(min(q, qb) - vssc))
        if error > RAIL_TOLERANCE:
            raise DataError(f"reference row {row} ends {1e3 * error:.0f} mV from its rail, so its operating point is not a held state")
        worst = max(worst, error)
    return worst


def figures(standby, reference, cells):
    time = standby["time"]
    window, (vdda, vdd, vddc, vssc) = last_tenth(
        time, standby["vdda_current"], standby["vdd_current"], standby["vddc"], standby["vssc"])
    cell = vddc - vssc
    reference_cell = reference["vddc"][-1] - reference["vssc"][-1]

    # A reference that holds other data than column 0 is no reference, so its comparison is nan.
    same = differences(cells["reference"], cells["end"]) == 0
    settle = abs(cell[-1] - reference_cell) * 1e3 if same else math.nan

    # the NI gates draw their current from VDD through the wordline drivers, so it moves from the
    # periphery's share to the array's
    array = -average(window, vdda) * 1e12 / BITS
    gates = -reference["wlb_current"][-1] * 1e12 / ROWS
    return {
        "leak_pa_per_bit": array + gates,
        "vdda_pa_per_bit": array,
        "wlb_gate_pa_per_bit": gates,
        "periphery_pa_per_bit": -average(window, vdd) * 1e12 / BITS - gates,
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
        reference = read_table(os.path.join(folder, "reference.txt"), "v-sweep", ("vddc", "vssc", "wlb_current"))
        levels = read_levels(os.path.join(folder, "cells.txt"))
        cells = read_cells(os.path.join(folder, "cells.txt"))
        ones = read_array(os.path.join(folder, "array.txt"))
        if ones:
            raise DataError(f"the array holds {ones} ones in standby, not all zeros, the leakiest data at ff_hot")
        reference_error = rail_error(levels["reference"], reference["vddc"][-1], reference["vssc"][-1])
        values = figures(standby, reference, cells)
    except DataError as error:
        print(f"standby_check: {error}", file=sys.stderr)
        return 1

    if math.isnan(values["settle_error_mv"]):
        print("standby_check: the reference column does not hold the data of column 0", file=sys.stderr)
    print(f"leak_pa_per_bit = {values['leak_pa_per_bit']:.4g}")
    print(f"vdda_pa_per_bit = {values['vdda_pa_per_bit']:.4g}")
    print(f"wlb_gate_pa_per_bit = {values['wlb_gate_pa_per_bit']:.4g}")
    print(f"periphery_pa_per_bit = {values['periphery_pa_per_bit']:.4g}")
    print(f"vddc = {values['vddc']:.5f}")
    print(f"vssc = {values['vssc']:.5f}")
    print(f"settle_error_mv = {values['settle_error_mv']:.3f}")
    print(f"drift_mv = {values['drift_mv']:.3f}")
    print(f"data_errors = {values['data_errors']}")
    print(f"reference_rail_error_mv = {1e3 * reference_error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
