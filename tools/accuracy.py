#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan)$", re.M)
NAMES = ("access_ns", "wwl_to_precharge_ns", "go_to_ckd_ns")
UNMEASURED = 1000.0


class RecordError(Exception):
    pass


def read_figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise RecordError(f"{name} printed twice")
        found[name] = float(value)
    for name in NAMES + ("errors",):
        if name not in found:
            raise RecordError(f"{name} not printed")
    if found["errors"] != 0 or found["access_ns"] >= UNMEASURED:
        raise RecordError(f"{found['errors']:g} wrong bits, so the run has no access time")
    return {name: found[name] for name in NAMES}


def post_log(folder, bench, corner):
    log = folder / "spec" / bench / corner / "post.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing")
    try:
        return read_figures(log.read_text())
    except RecordError as error:
        raise RecordError(f"{log}: {error}") from None


def rows(ci, reference):
    """corner, figure, CI's value, the reference, and CI's error against it in ps and percent."""
    table = []
    for corner in sorted(ci):
        if corner not in reference:
            raise RecordError(f"no reference run at {corner}")
        for name in NAMES:
            coarse, fine = ci[corner][name], reference[corner][name]
            error_ps = (coarse - fine) * 1e3
            error_pct = 100 * (coarse - fine) / fine if fine else float("nan")
            table.append((corner, name, coarse, fine, error_ps, error_pct))
    return table


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ci", nargs="+", type=Path, required=True, help="signoff sim folders of the accuracy bench")
    parser.add_argument("--reference", nargs="+", type=Path, required=True,
                        help="signoff sim folders of the accuracy_fine bench")
    parser.add_argument("--corners", nargs="+", required=True)
    options = parser.parse_args(arguments)
    try:
        if len(options.ci) != len(options.corners) or len(options.reference) != len(options.corners):
            raise RecordError("give one CI folder and one reference folder for each corner")
        ci = {corner: post_log(folder, "accuracy", corner) for folder, corner in zip(options.ci, options.corners)}
        reference = {corner: post_log(folder, "accuracy_fine", corner)
                     for folder, corner in zip(options.reference, options.corners)}
        table = rows(ci, reference)
    except RecordError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    print("corner,figure,ci_reltol_1e-3,reference_reltol_1e-4,error_ps,error_pct")
    for corner, name, coarse, fine, error_ps, error_pct in table:
        print(f"{corner},{name},{coarse:.4f},{fine:.4f},{error_ps:.1f},{error_pct:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
