#!/usr/bin/env python3
"""Cuts a read.txt of the sense bench down to the rows near each clock edge and each sense enable edge,
with the column's inner nets in the schematic's names, for tests/cases/sense_read_macro.txt."""
import argparse
import re
from pathlib import Path

import numpy as np


def excerpt(text):
    lines = [line for line in text.splitlines() if line.strip()]
    header, rows = lines[0], lines[1:]
    names = header.split()
    data = np.array([[float(field) for field in row.split()] for row in rows])
    time, clock, enable = data[:, 0], data[:, names.index("v(clk)")], data[:, names.index("v(xdut.sae)")]
    half = data[0, names.index("v(vdd)")] / 2

    keep = np.zeros(len(time), bool)
    keep[[0, -1]] = True
    for values in (clock, enable):
        above = values >= half
        for index in np.flatnonzero(above[:-1] != above[1:]):
            keep |= np.abs(time - time[index]) <= 0.1e-9

    header = re.sub(r"\b(xdut\.xcol\d+)\.(x(?:sa|c\d+))_(\w+)", r"\1.\2.\3", header)
    return "\n".join([header] + [rows[index] for index in np.flatnonzero(keep)]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("read", type=Path, help="read.txt of a sense run folder")
    parser.add_argument("--out", type=Path, default=Path("tests/cases/sense_read_macro.txt"))
    options = parser.parse_args()
    options.out.write_text(excerpt(options.read.read_text()))


if __name__ == "__main__":
    main()
