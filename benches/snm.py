import math
import os
import sys

import numpy as np

MIN_POINTS = 20
X_TOLERANCE = 1e-6  # V, columns 1 and 3
CONTACT = 1e-5  # V, diagonal gap read as touching
ROOT2 = math.sqrt(2.0)


class DataError(Exception):
    pass


# INPUT

def read_butterfly(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise DataError(f"{path} holds no data")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number}: expected four numbers, read {line.strip()!r}")
        rows.append(values)
    data = np.array(rows)

    if len(data) < MIN_POINTS:
        raise DataError(f"{path} has {len(data)} points, at least {MIN_POINTS} are needed")

    x, out_left, x_again, out_right = data.T
    apart = np.flatnonzero(np.abs(x - x_again) > X_TOLERANCE)
    if apart.size:
        line = apart[0] + 1
        raise DataError(f"{path} line {line}: columns 1 and 3 differ ({x[line - 1]:g} V against {x_again[line - 1]:g} V)")

    steps = np.diff(x)
    direction = 1.0 if steps[0] > 0 else -1.0
    reversal = np.flatnonzero(steps * direction <= 0)
    if reversal.size:
        raise DataError(f"{path} line {reversal[0] + 2}: the swept voltage is not monotonic")

    if direction < 0:
        return x[::-1], out_left[::-1], out_right[::-1]
    return x, out_left, out_right


RAIL_TOLERANCE = 0.05  # V, every cell of the column from its own rail at the operating point
ROWS = 16


def check_rails(path):
    """Largest distance of a storage node from its rail, from lines 'rails VDDC VSSC' and 'cell ROW Q QB'."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    rails, cells = None, {}
    for number, fields in enumerate(lines, start=1):
        try:
            if fields[0] == "rails" and len(fields) == 3 and rails is None:
                rails = float(fields[1]), float(fields[2])
            elif fields[0] == "cell" and len(fields) == 4 and int(fields[1]) not in cells:
                cells[int(fields[1])] = float(fields[2]), float(fields[3])
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise DataError(f"{path} line {number}: expected 'rails H L' once or 'cell ROW Q QB', read {' '.join(fields)!r}") from None
    if rails is None or sorted(cells) != list(range(ROWS)):
        raise DataError(f"{path} lacks the rails or a row of the column")
    high, low = rails
    worst = 0.0
    for row, nodes in sorted(cells.items()):
        error = max(abs(max(nodes) - high), abs(min(nodes) - low))
        if not math.isfinite(error):
            raise DataError(f"{path}: row {row} is not a number")
        if error > RAIL_TOLERANCE:
            raise DataError(f"row {row} ends {1e3 * error:.0f} mV from its rail, so the operating point is not a held state")
        worst = max(worst, error)
    return worst


# ROTATED CURVES

def rotate(across, up):
    return (across - up) / ROOT2, (across + up) / ROOT2


def check_inverter(name, x, out):
    if not out[0] > out[-1]:
        raise DataError(f"{name} does not fall across the sweep, so it is not an inverter curve")
    rising = np.flatnonzero(np.diff(out) >= np.diff(x))
    if rising.size:
        raise DataError(f"{name} rises with a slope of one or more near {x[rising[0]]:g} V")


# LOBES

def lobes(x, out_left, out_right):
    check_inverter("v(outl)", x, out_left)
    check_inverter("v(outr)", x, out_right)

    # curve 1 is y = fL(x) and curve 2 is x = fR(y), each taken along u = (x - y) / sqrt 2
    u_first, v_first = rotate(x, out_left)
    u_second, v_second = rotate(out_right, x)
    u_second, v_second = u_second[::-1], v_second[::-1]

    start = max(u_first[0], u_second[0])
    stop = min(u_first[-1], u_second[-1])
    if not start < stop:
        raise DataError("the two curves do not overlap along the diagonal")
    u = np.union1d(u_first, u_second)
    u = u[(u >= start) & (u <= stop)]
    gap = np.interp(u, u_first, v_first) - np.interp(u, u_second, v_second)

    # Both curves are piecewise linear in u, so the largest gap sits on a breakpoint.
    # A square of side s spans a diagonal gap of s * sqrt 2.
    sign = np.where(gap > CONTACT, 1, np.where(gap < -CONTACT, -1, 0))
    marked = np.flatnonzero(sign)
    before, after = marked[:-1], marked[1:]
    middles = before[(sign[before] > 0) & (sign[after] < 0)]

    # lobe 1 holds outl high and lies where curve 1 passes above curve 2
    upper = np.maximum.accumulate(gap)
    lower = np.maximum.accumulate(-gap[::-1])[::-1]
    if middles.size:
        # solver noise near a rail can add crossings, so split where the worse lobe is largest
        middle = max(middles, key=lambda index: min(upper[index], lower[index + 1]))
        if gap[0] > upper[middle] - CONTACT or -gap[-1] > lower[middle + 1] - CONTACT:
            raise DataError("a lobe runs off the end of the sweep, so the sweep is too narrow")
        return upper[middle] / ROOT2, lower[middle + 1] / ROOT2

    # Without a middle crossing the cell is monostable, and a closed lobe reads 0 rather than a
    # negative margin. A peak at either end of the sweep is the open wedge of an inverter pair
    # with a gain below one, not a lobe, and reads 0 as well.
    rise = isolated_peak(gap)
    fall = isolated_peak(-gap)
    if rise >= fall:
        return rise / ROOT2, 0.0
    return 0.0, fall / ROOT2


def isolated_peak(values):
    peak = values.max()
    if peak <= CONTACT or max(values[0], values[-1]) > peak - CONTACT:
        return 0.0
    return peak


# MAIN

def main(arguments):
    if len(arguments) > 2:
        print("usage: snm.py [butterfly.txt]", file=sys.stderr)
        return 2
    if len(arguments) == 2:
        path = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "butterfly.txt")
    else:
        print("snm: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
        return 2
    if os.path.isdir(path):
        path = os.path.join(path, "butterfly.txt")

    try:
        rail_error = check_rails(os.path.join(os.path.dirname(path), "rails.txt"))
        x, out_left, out_right = read_butterfly(path)
        lobe1, lobe2 = lobes(x, out_left, out_right)
    except DataError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(f"snm_mv = {1e3 * min(lobe1, lobe2):.2f}")
    print(f"snm_lobe1_mv = {1e3 * lobe1:.2f}")
    print(f"snm_lobe2_mv = {1e3 * lobe2:.2f}")
    print(f"rail_error_mv = {1e3 * rail_error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
