#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan)\s*$", re.M)
LOGS = ("run.log", "post.log", "command.log")


class TableError(Exception):
    pass


# RUN FOLDERS

def figures(folder):
    """Every 'name = number' line that a run printed, from its deck log and its script's log."""
    found = {}
    for name in LOGS:
        path = folder / name
        if path.is_file():
            for key, value in FIGURE.findall(path.read_text(errors="replace")):
                found[key] = float(value)
    if not found:
        raise TableError(f"{folder} holds no figure")
    return found


def nominal(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise TableError(f"{folder} is missing")
    return figures(folder)


def samples(spec, bench, corner, name):
    folders = sorted((spec / bench).glob(f"{corner}_sample_*"))
    values = [figures(folder)[name] for folder in folders if name in figures(folder)]
    if len(values) < 2 or len(values) != len(folders):
        raise TableError(f"{bench} at {corner}: {len(values)} of {len(folders)} samples printed {name}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, len(values)


# TABLES

def table(header, rows):
    """An RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def number(value, digits=3):
    return "n/a" if value is None or math.isnan(value) else f"{value:.{digits}g}"


def build(spec, column_report):
    sections = []
    per_corner = {corner: {} for corner in CORNERS}
    for corner in CORNERS:
        entry = per_corner[corner]
        entry["pattern"] = nominal(spec, "pattern", corner)
        entry["standby"] = nominal(spec, "standby", corner)
        entry["model"] = nominal(spec, "model", corner)
        entry["hold"] = samples(spec, "hold", corner, "snm_mv")
        entry["cell_v"] = samples(spec, "hold", corner, "cell_v")
        entry["one"] = samples(spec, "sense", corner, "margin_one_mv")
        entry["zero"] = samples(spec, "sense", corner, "margin_zero_mv")

    rows = [[corner,
             number(per_corner[corner]["pattern"]["access_ns"]),
             number(per_corner[corner]["pattern"]["wake_ns"]),
             f"{per_corner[corner]['pattern']['errors']:.0f} of {per_corner[corner]['pattern']['scored_bits']:.0f}",
             number(per_corner[corner]["pattern"]["active_uw"], 4)]
            for corner in CORNERS]
    sections.append(("Access, wake and active power", "extracted column, pattern bench",
                     table(["Corner", "Read access (ns)", "Wake (ns)", "Pattern errors (bits)", "Active power (uW)"],
                           rows)))

    rows = []
    for corner in CORNERS:
        standby, model = per_corner[corner]["standby"], per_corner[corner]["model"]
        rows.append([corner, number(standby["vddc"], 4), number(standby["vssc"], 4),
                     number(standby["leak_pa_per_bit"]), number(standby["vdda_pa_per_bit"]),
                     number(standby["wlb_gate_pa_per_bit"]), number(standby["periphery_pa_per_bit"]),
                     number(model["transistor_pa_per_bit"]), number(model["leak_pa_per_bit"]),
                     number(model["leak_error_pct"], 2)])
    sections.append(("Standby", "extracted column, standby bench (whole macro) and model bench (the model, and the "
                                 "column's operating point)", table(["Corner", "VDDC (V)", "VSSC (V)", "Array (pA/bit)", "of which VDDA",
                                       "of which NI gates", "Periphery (pA/bit)", "Column operating point (pA/bit)",
                                       "Model (pA/bit)", "Model error (%)"], rows)))

    rows = []
    for corner in CORNERS:
        mean, sigma, count = samples(spec, "hold", corner, "leak_pa_per_bit")
        rows.append([corner, str(count), number(mean), number(sigma, 2)])
    sections.append(("Standby current with mismatch", "extracted column, hold bench (one column, ones in odd rows)",
                     table(
        ["Corner", "Samples", "Mean (pA/bit)", "Sigma (pA/bit)"], rows)))

    rows = []
    for corner in CORNERS:
        hold, one, zero = per_corner[corner]["hold"], per_corner[corner]["one"], per_corner[corner]["zero"]
        rows.append([corner, number(per_corner[corner]["cell_v"][0]),
                     f"{number(hold[0])} / {number(hold[1], 2)}", number(hold[0] - 3 * hold[1]),
                     f"{number(one[0])} / {number(one[1], 2)}", number(one[0] - 3 * one[1]),
                     f"{number(zero[0])} / {number(zero[1], 2)}", number(zero[0] - 3 * zero[1])])
    sections.append(("Hold and sense margins", "extracted column, hold and sense benches", table(
        ["Corner", "Cell voltage (V)", "Hold SNM mean / sigma (mV)", "Hold SNM, mean - 3 sigma (mV)",
         "Sense margin one, mean / sigma (mV)", "one, mean - 3 sigma (mV)", "Sense margin zero, mean / sigma (mV)",
         "zero, mean - 3 sigma (mV)"], rows)))

    flow = nominal(spec, "seq_flow", "tt")
    logic = nominal(spec, "seq", "tt")
    area = json.loads(column_report.read_text())["figures"]["column.area_um2"]
    rows = [["Sequencer bench failures", f"{logic['failures']:.0f}"],
            ["Unknown outputs after reset", f"{logic['unknown_outputs']:.0f}"],
            ["Routing violations of sram_ctrl", f"{flow['route_violations']:.0f}"],
            ["Worst setup slack, slow and fast, 5 % derate (ns)", number(flow["setup_slack_ns"])],
            ["Worst hold slack, slow and fast, 5 % derate (ns)", number(flow["hold_slack_ns"])],
            ["Drawn column area (um2)", number(area, 4)]]
    sections.append(("Logic and area", "Icarus (RTL and gate netlist), the OpenROAD flow, and the drawn column",
                     table(["Figure", "Value"], rows)))
    return sections


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/pirstandbyram/spec"))
    parser.add_argument("--column", type=Path, default=Path("build/signoff/column/report.json"))
    parser.add_argument("--run", required=True, help="name of the run, written under every table")
    options = parser.parse_args(arguments)
    try:
        sections = build(options.spec, options.column)
    except (TableError, KeyError, OSError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    print(f".. Generated by tools/datasheet_tables.py from the run folders of {options.run}.\n")
    for title, source, text in sections:
        print(f"{title}\n{'~' * len(title)}\n\n{text}\nSource: {source}. Run: {options.run}.\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
