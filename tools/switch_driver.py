#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pirstandbyram.toml"
BENCH = "switch_driver"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
RATIOS = (0.9, 1.0, 1.1)  # VDD over VDDA, the higher of the two at the corner's supply
BITS = 256
NAMES = ("entry_ns", "wake_slp_ns", "wake_slp_n_ns", "standby_na", "standby_early_na", "vdda_level",
         "slp_standby", "slp_n_standby")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S*)\s*$")
FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)_vdd_ratio_(?P<ratio>[0-9.]+)$")
SETTLED = 0.02  # largest change of the standby current between its two windows

# RECORDED TABLE
# Figure, corner, VDD over VDDA, deck figure, unit.
RECORD = (
    ("VDDA current in standby, tt", "tt", 1.0, "standby_na", "nA"),
    ("VDDA current in standby, ff_hot", "ff_hot", 1.0, "standby_na", "nA"),
    ("same, VDD 10 % below VDDA", "ff_hot", 0.9, "standby_na", "nA"),
    ("same, VDD 10 % above VDDA (VDDA at 1.2 V)", "ff_hot", 1.1, "standby_na", "nA"),
    ("wake at ss_cold, SLP falls", "ss_cold", 1.0, "wake_slp_ns", "ns"),
    ("wake at ss_cold, SLP_N rises", "ss_cold", 1.0, "wake_slp_n_ns", "ns"),
    ("sleep entry at ss_cold, SLP rises", "ss_cold", 1.0, "entry_ns", "ns"),
    ("wake at ss_cold, VDD 10 % below VDDA, SLP falls", "ss_cold", 0.9, "wake_slp_ns", "ns"),
    ("wake at ss_cold, VDD 10 % below VDDA, SLP_N rises", "ss_cold", 0.9, "wake_slp_n_ns", "ns"),
)


class DriverError(Exception):
    pass


# RUN LOG

def read_figures(text):
    """The deck's figures from one run log. Each must be printed once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in NAMES:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise DriverError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise DriverError(f"{name} is {value!r}, not a number (a failed measure)") from None
        if not math.isfinite(found[name]):
            raise DriverError(f"{name} is {value}")
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise DriverError(f"{', '.join(missing)} not printed")
    return found


def judge(figures):
    """Figures of a run in standby and with both edges seen, or an error naming what is wrong."""
    for name in ("entry_ns", "wake_slp_ns", "wake_slp_n_ns", "standby_na", "vdda_level"):
        if figures[name] <= 0:
            raise DriverError(f"{name} is {figures[name]:g}, not positive")
    vdda = figures["vdda_level"]
    if abs(figures["slp_standby"] - vdda) > 0.01 * vdda or abs(figures["slp_n_standby"]) > 0.01 * vdda:
        raise DriverError(f"SLP at {figures['slp_standby']:g} V and SLP_N at {figures['slp_n_standby']:g} V in "
                          f"standby, not at VDDA ({vdda:g} V) and 0")
    change = abs(figures["standby_early_na"] - figures["standby_na"]) / figures["standby_na"]
    if change > SETTLED:
        raise DriverError(f"standby current moved {change:.1%} between its windows, so it has not settled")
    return figures


def collect(folder):
    """Judged figures by (corner, VDD over VDDA) from the run folders of one signoff sim."""
    runs = {}
    for run in sorted((folder / "spec" / BENCH).glob("*")):
        match = FOLDER.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        try:
            runs[(match["corner"], float(match["ratio"]))] = judge(read_figures(log.read_text()))
        except OSError:
            raise DriverError(f"{log} cannot be read") from None
        except DriverError as error:
            raise DriverError(f"{log}: {error}") from None
    if not runs:
        raise DriverError(f"no run of {BENCH} in {folder}")
    return runs


# TABLES

def number(value):
    return f"{value:#.3g}" if value < 1 else f"{value:.2f}"


def record_table(runs):
    lines = ["| Figure | Value |", "|---|---|"]
    for label, corner, ratio, name, unit in RECORD:
        if (corner, ratio) not in runs:
            raise DriverError(f"no run at {corner} with VDD/VDDA {ratio:g}")
        value = runs[(corner, ratio)][name]
        extra = f" ({number(value * 1e3 / BITS)} pA/bit)" if unit == "nA" and ratio == 1.0 else ""
        lines.append(f"| {label} | {number(value)} {unit}{extra} |")
    return lines


def run_table(runs):
    lines = ["| Corner | VDD/VDDA | VDDA (V) | Standby (nA) | Entry, SLP (ns) | Wake, SLP (ns) | Wake, SLP_N (ns) |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for ratio in RATIOS:
            if (corner, ratio) not in runs:
                continue
            figures = runs[(corner, ratio)]
            lines.append(f"| {corner} | {ratio:g} | {figures['vdda_level']:.3g} | {number(figures['standby_na'])} | "
                         f"{number(figures['entry_ns'])} | {number(figures['wake_slp_ns'])} | "
                         f"{number(figures['wake_slp_n_ns'])} |")
    return lines


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise DriverError("git rev-parse failed")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells/switch_driver.spice",
                              "benches/switch_driver.sp", "tools/switch_driver.py"],
                             cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes to the driver, its deck or this tool" if changed.stdout.strip()
                                  else "")


def report(runs, name):
    return "\n".join([
        f"Switch gate driver alone, benches/switch_driver.sp at commit {name}",
        "Schematic driver, nominal devices, inputs from sg13g2_buf_1 on VDD, 16 main switches and 15 fF on each "
        "output. Standby is the VDDA current averaged over 1.5 to 2 ms after sleep entry. Edges run from SLPR "
        "at half of VDD to SLP at 90 % (entry) or 10 % (wake) and SLP_N at 90 % of VDDA.",
        "", *record_table(runs), "", *run_table(runs), ""])


# MAIN

def simulate(folder, jobs):
    for corner in CORNERS:
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
                   "--at", "vdd_ratio=" + ",".join(f"{ratio:g}" for ratio in RATIOS),
                   "-j", str(jobs), "--out", str(folder / corner)]
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            raise DriverError(f"signoff cannot be started: {error.strerror}") from None
        if result.returncode != 0:
            raise DriverError(f"{' '.join(command)} failed: {(result.stdout + result.stderr).strip()[-400:]}")


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/sim/switch_driver"), help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--read-only", action="store_true", help="read the runs already in --out")
    options = parser.parse_args(arguments)
    folder = ROOT / options.out
    try:
        if not options.read_only:
            simulate(folder, options.jobs)
        runs = {}
        for corner in CORNERS:
            runs.update(collect(folder / corner))
        print(report(runs, commit()), end="")
    except DriverError as error:
        print(f"switch_driver: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
