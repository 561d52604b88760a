#!/usr/bin/env python3
"""Hold times of D and A from the captured words that benches/d_hold.sp writes."""
import os
import sys
from pathlib import Path

BITS = {"d": 16, "a": 4}
FIGURES = {"d": "hold_ns", "a": "address_hold_ns"}
RUNS = (1, 2)
RESOLUTION_NS = 0.010
UNMEASURED_NS = 100.0  # the deck starts each delay at 1 s
HIGH, LOW = 0.7, 0.3   # register level over the supply


class BenchError(Exception):
    pass


def read_samples(path):
    """(kind, run, cycle, bit) -> (delay in ns, bit held before the edge, level over the supply)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")

    samples = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 7 or fields[0] not in BITS:
                raise ValueError
            key = (fields[0], int(fields[1]), int(fields[2]), int(fields[3]))
            delay, held, level = float(fields[4]), int(fields[5]), float(fields[6])
            if held not in (0, 1) or not 0 <= key[3] < BITS[key[0]]:
                raise ValueError
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled line {line!r}")
        if key in samples:
            raise BenchError(f"{path}:{number}: {key} written twice")
        if abs(delay) >= UNMEASURED_NS:
            raise BenchError(f"{path}:{number}: no input edge found for {key}")
        if level < -0.05:
            raise BenchError(f"{path}:{number}: no register level found for {key}")
        samples[key] = (delay, held, level)
    return samples


def check_complete(samples):
    for kind, bits in BITS.items():
        for run in RUNS:
            cycles = {cycle for (name, number, cycle, _) in samples if (name, number) == (kind, run)}
            if not cycles:
                raise BenchError(f"no samples of {kind.upper()} in run {run}")
            for cycle in range(max(cycles) + 1):
                missing = [bit for bit in range(bits) if (kind, run, cycle, bit) not in samples]
                if missing:
                    raise BenchError(f"run {run}, cycle {cycle}: no sample of {kind.upper()} bits {missing}")


def captured(held, level):
    """A level between the thresholds is neither bit, so it counts as a failure."""
    return level > HIGH if held else level < LOW


def hold_time(points):
    """Smallest delay from which every later delay captures, from (delay, captured) pairs.

    The figure is a passing delay no more than one step above the latest failing one, so a sweep
    that does not bracket the edge at the bench's resolution is an error.
    """
    failing = [delay for delay, good in points if not good]
    if not failing:
        raise BenchError("every delay captured, the sweep starts too late")
    latest_failure = max(failing)
    passing = [delay for delay, good in points if good and delay > latest_failure]
    if not passing:
        raise BenchError(f"no delay captured after {latest_failure:.3f} ns, the sweep ends too early")
    hold = min(passing)
    if hold - latest_failure > 1.5 * RESOLUTION_NS:
        raise BenchError(f"gap from {latest_failure:.3f} to {hold:.3f} ns is wider than the resolution")
    return hold


def figures(samples):
    check_complete(samples)
    values = {}
    for kind, name in FIGURES.items():
        points = [(delay, captured(held, level))
                  for (sample_kind, *_), (delay, held, level) in samples.items() if sample_kind == kind]
        try:
            values[name] = hold_time(points)
        except BenchError as error:
            raise BenchError(f"{kind.upper()}: {error}")
    return values


def main(arguments):
    if len(arguments) > 2:
        print("usage: d_hold_check.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    if len(arguments) == 2:
        folder = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("d_hold_check: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2

    try:
        values = figures(read_samples(os.path.join(folder, "samples.txt")))
    except BenchError as error:
        print(f"d_hold_check: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
