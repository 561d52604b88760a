#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import failure  # noqa: E402

CORNER_TEMPS = {"tt": 27, "ss_cold": -20, "ff_hot": 85, "sf_cold": -20, "fs_hot": 85}
SENSE = ("split_one_mv", "split_zero_mv", "offset_one_mv", "offset_zero_mv")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)
BITS = 256


class ReportError(Exception):
    pass


def read_csv(path):
    try:
        with open(path, newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def hold_margins(rows):
    """HoldMargin of each corner from the rows of runs/hold_sweep.csv where every cell held."""
    points = {}
    for row in rows:
        if int(row["not_held"]) == 0:
            points.setdefault(row["corner"], []).append(
                (float(row["cell_v"]), float(row["snm_mean_mv"]), float(row["snm_sigma_mv"])))
    return {corner: failure.HoldMargin(samples) for corner, samples in points.items()}


def sense_samples(spec, corner):
    """Split and offset figures (mV) of every mismatch sample of the sense bench at one corner."""
    samples = []
    for folder in sorted((spec / "sense").glob(f"{corner}_sample_*")):
        log = folder / "command.log"
        if not log.is_file():
            raise ReportError(f"{log} is missing")
        found = dict(FIGURE.findall(log.read_text()))
        if any(name not in found for name in SENSE):
            raise ReportError(f"{log} lacks a split or an offset")
        samples.append({name: float(found[name]) for name in SENSE})
    if len(samples) < 2:
        raise ReportError(f"{len(samples)} sense samples at {corner}")
    return samples


def mean_sigma(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def report(hold_rows, model_rows, spec):
    margins = hold_margins(hold_rows)
    lines = []
    for corner, temp in CORNER_TEMPS.items():
        model = [row for row in model_rows if row["corner"] == corner and float(row["temp"]) == temp]
        if len(model) != 1:
            raise ReportError(f"{len(model)} model rows at {corner}, {temp} C")
        model = model[0]
        cell_volts = float(model["vddc"]) - float(model["vssc"])
        hold_cell = margins[corner].cell_failure(cell_volts) if corner in margins else math.nan
        samples = sense_samples(spec, corner)
        reads = {}
        for data, name in ((1, "one"), (0, "zero")):
            split, split_sigma = mean_sigma([sample[f"split_{name}_mv"] for sample in samples])
            offset, sigma = mean_sigma([sample[f"offset_{name}_mv"] for sample in samples])
            reads[name] = (split, split_sigma, offset, sigma,
                           failure.read_failure(split, offset, sigma, data, split_sigma))
        lines.append({
            "corner": corner, "temp": temp, "cell_v": cell_volts,
            "hold_cell_failure": hold_cell,
            "hold_array_failure": failure.any_fails(hold_cell, BITS) if not math.isnan(hold_cell) else math.nan,
            **{f"{key}_{name}": value for name, values in reads.items()
               for key, value in zip(("split_mv", "split_sigma_mv", "offset_mv", "offset_sigma_mv", "read_failure"),
                                     values)},
            "leak_pa_per_bit": float(model["leak_pa_per_bit"]),
            "wake_energy_pj": float(model["wake_energy_pj"]), "access_pj": float(model["wake_access_pj"]),
            "awake_pa_per_bit": float(model["awake_pa_per_bit"]),
            "transistor_awake_pa_per_bit": float(model["transistor_awake_pa_per_bit"]),
            "break_even_us": float(model["break_even_us"]),
        })
    return lines


def rst(lines, run):
    def cell(value, digits=3):
        if math.isnan(value):
            return "not swept"
        return "below 1e-100" if value < 1e-100 else f"{value:.{digits}g}"

    rows = [["Corner", "Cell voltage (V)", "Hold failure, one cell", "Hold failure, 256 bits",
             "Split one, mean / sigma (mV)", "Split zero, mean / sigma (mV)", "Offset one, mean / sigma (mV)",
             "Offset zero, mean / sigma (mV)",
             "Read failure one / zero", "Wake (pJ)", "of which first access, scaled from tt (pJ)",
             "Awake current, model / transistors (pA/bit)", "Break-even sleep (us)"]]
    for line in lines:
        rows.append([line["corner"], cell(line["cell_v"]), cell(line["hold_cell_failure"], 2),
                     cell(line["hold_array_failure"], 2),
                     f"{line['split_mv_one']:.1f} / {line['split_sigma_mv_one']:.1f}",
                     f"{line['split_mv_zero']:.1f} / {line['split_sigma_mv_zero']:.1f}",
                     f"{line['offset_mv_one']:.1f} / {line['offset_sigma_mv_one']:.1f}",
                     f"{line['offset_mv_zero']:.1f} / {line['offset_sigma_mv_zero']:.1f}",
                     f"{cell(line['read_failure_one'], 2)} / {cell(line['read_failure_zero'], 2)}",
                     cell(line["wake_energy_pj"]), cell(line["access_pj"]),
                     f"{cell(line['awake_pa_per_bit'])} / {cell(line['transistor_awake_pa_per_bit'])}",
                     cell(line["break_even_us"])])
    text = [".. Generated by tools/model_report.py.", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        text.append(f"   * - {row[0]}")
        text += [f"     - {value}" for value in row[1:]]
    text += ["", "Source: the model, at each corner's own temperature, from runs/hold_sweep.csv (hold runs at forced",
             f"rails, extracted column), runs/model_sweep.csv (model bench) and the sense samples of {run}."]
    return "\n".join(text)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--hold", type=Path, default=ROOT / "runs" / "hold_sweep.csv")
    parser.add_argument("--model", type=Path, default=ROOT / "runs" / "model_sweep.csv")
    parser.add_argument("--spec", type=Path, default=ROOT / "build" / "signoff" / "pirstandbyram" / "spec")
    parser.add_argument("--rst", metavar="RUN", help="write an RST table for the datasheet, naming this run")
    options = parser.parse_args(arguments)
    try:
        lines = report(read_csv(options.hold), read_csv(options.model), options.spec)
    except (ReportError, ValueError, KeyError) as error:
        print(f"model_report: {error}", file=sys.stderr)
        return 1
    if options.rst:
        print(rst(lines, options.rst))
        return 0
    names = list(lines[0])
    print(",".join(names))
    for line in lines:
        print(",".join(f"{line[name]:.4g}" if isinstance(line[name], float) else str(line[name]) for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
