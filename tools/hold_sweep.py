#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

FOLDER = re.compile(r"^(?P<corner>\w+?)_vcell_(?P<volts>[0-9.]+)_sample_(?P<sample>\d+)$")
SNM = re.compile(r"^snm_mv = ([-+0-9.eE]+)$", re.M)
NOT_HELD = "is not a held state"  # snm.py's words for a cell that left its rail


class SweepError(Exception):
    pass


def read_snm(text):
    """SNM in mV, or None for a cell that did not hold its data at the forced rails."""
    if NOT_HELD in text:
        return None
    found = SNM.findall(text)
    if len(found) != 1:
        raise SweepError(f"{len(found)} lines of snm_mv, expected one")
    return float(found[0])


def collect(folders):
    """SNM samples by (corner, cell voltage) from the run folders of `signoff sim hold_at`."""
    groups = {}
    for folder in folders:
        match = FOLDER.match(folder.name)
        if not match:
            continue
        log = folder / "post.log"
        if not log.is_file():
            raise SweepError(f"{log} is missing")
        try:
            value = read_snm(log.read_text())
        except SweepError as error:
            raise SweepError(f"{log}: {error}") from None
        groups.setdefault((match["corner"], float(match["volts"])), []).append(value)
    if not groups:
        raise SweepError("no run folder of hold_at was found")
    return groups


def statistics(values):
    if len(values) < 2:
        raise SweepError("a sigma needs two samples at least")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="+", type=Path, help="spec folders of signoff sim runs")
    options = parser.parse_args(arguments)
    folders = [folder for spec in options.spec for folder in sorted((spec / "hold_at").glob("*"))]
    try:
        groups = collect(folders)
    except SweepError as error:
        print(f"hold_sweep: {error}", file=sys.stderr)
        return 1
    # a voltage at which some cells lost their data has no Gaussian SNM, and is written with its count
    print("corner,cell_v,samples,not_held,snm_mean_mv,snm_sigma_mv")
    for (corner, volts), values in sorted(groups.items()):
        held = [value for value in values if value is not None]
        lost = len(values) - len(held)
        mean, sigma = statistics(held) if not lost else (math.nan, math.nan)
        print(f"{corner},{volts:g},{len(values)},{lost},{mean:.2f},{sigma:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
