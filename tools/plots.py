#!/usr/bin/env python3
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = (("tt", 27), ("ss_cold", -20), ("ff_hot", 85), ("sf_cold", -20), ("fs_hot", 85))
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ff_hot": "tab:red", "sf_cold": "tab:green", "fs_hot": "tab:orange"}
SIZE = (6.4, 3.6)  # in
DPI = 100


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def at_corner_temperature(rows):
    found = {}
    for corner, temp in CORNERS:
        match = [row for row in rows if row["corner"] == corner and float(row["temp"]) == temp]
        if len(match) != 1:
            raise SystemExit(f"plots: {len(match)} model rows at {corner}, {temp} C")
        found[corner] = match[0]
    return found


# STANDBY RAILS AND LEAKAGE

def standby(rows, path):
    rows = at_corner_temperature(rows)
    names = [corner for corner, _ in CORNERS]
    figure, (rails, leakage) = plt.subplots(1, 2, figsize=SIZE)
    places = range(len(names))
    rails.bar(places, [float(rows[name]["transistor_vddc"]) - float(rows[name]["transistor_vssc"]) for name in names],
              bottom=[float(rows[name]["transistor_vssc"]) for name in names], color="0.75", label="transistors")
    rails.plot(places, [float(rows[name]["vddc"]) for name in names], "k_", markersize=18, label="model")
    rails.plot(places, [float(rows[name]["vssc"]) for name in names], "k_", markersize=18)
    rails.set_xticks(list(places), names, rotation=30)
    rails.set_ylabel("VSSC to VDDC (V)")
    rails.set_ylim(0, 1.35)
    rails.legend(loc="lower right", fontsize=8)
    leakage.bar([place - 0.2 for place in places], [float(rows[name]["transistor_pa_per_bit"]) for name in names],
                width=0.4, color="0.75", label="transistors")
    leakage.bar([place + 0.2 for place in places], [float(rows[name]["leak_pa_per_bit"]) for name in names],
                width=0.4, color="0.35", label="model")
    leakage.axhline(300, color="tab:red", linewidth=1)
    leakage.set_yscale("log")
    leakage.set_xticks(list(places), names, rotation=30)
    leakage.set_ylabel("standby current (pA/bit)")
    leakage.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# LEAKAGE AGAINST TEMPERATURE

def temperature(rows, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, _ in CORNERS:
        points = sorted((float(row["temp"]), float(row["leak_pa_per_bit"]), float(row["transistor_pa_per_bit"]))
                        for row in rows if row["corner"] == corner)
        axes.plot([p[0] for p in points], [p[1] for p in points], "-", color=COLOURS[corner], label=corner)
        axes.plot([p[0] for p in points], [p[2] for p in points], "o", color=COLOURS[corner], markersize=4)
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("standby current (pA/bit)")
    axes.set_title("model (lines) and transistors (dots)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# HOLD SNM AGAINST CELL VOLTAGE

def hold(rows, model_rows, path):
    standby_rows = at_corner_temperature(model_rows)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in sorted({row["corner"] for row in rows}):
        points = sorted((float(row["cell_v"]), float(row["snm_mean_mv"]), float(row["snm_sigma_mv"]))
                        for row in rows if row["corner"] == corner and int(row["not_held"]) == 0)
        volts = [p[0] for p in points]
        axes.plot(volts, [p[1] for p in points], "o-", color=COLOURS[corner], markersize=4, label=f"{corner}, mean")
        axes.plot(volts, [p[1] - 3 * p[2] for p in points], "--", color=COLOURS[corner], label=f"{corner}, mean - 3 sigma")
        cell = float(standby_rows[corner]["vddc"]) - float(standby_rows[corner]["vssc"])
        axes.axvline(cell, color=COLOURS[corner], linewidth=0.8, linestyle=":")
    axes.axhline(45, color="tab:red", linewidth=1)
    axes.set_xlabel("VDDC - VSSC (V)")
    axes.set_ylabel("hold SNM (mV)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# SLEEP AND WAKE TIMING

def timing(path):
    """Sleep entry and wake at 50 MHz, edges as the sequencer makes them (F0, F1, W0, W1)."""
    period = 20.0
    figure, axes = plt.subplots(figsize=(SIZE[0], 2.8))
    clock = []
    for cycle in range(9):
        if cycle == 5:
            continue  # clock stopped low through the sleep
        clock += [(cycle * period, 1), (cycle * period + period / 2, 0)]
    waves = {
        "CLK": clock,
        "SLEEP": [(0, 0), (65, 1), (105, 0)],
        "READY": [(0, 1), (70, 0), (150, 1)],
        "SLP": [(0, 0), (90, 1), (130, 0)],
        "VDDC - VSSC": [(0, 1), (90, 1), (100, 0.45), (130, 0.45), (132, 1)],
    }
    stop = 175
    for row, (name, edges) in enumerate(waves.items()):
        base = (len(waves) - 1 - row) * 1.5
        times, levels = [], []
        for index, (time, level) in enumerate(edges):
            if index:
                times.append(time)
                levels.append(levels[-1])
            times.append(time)
            levels.append(level)
        times.append(stop)
        levels.append(levels[-1])
        if name == "VDDC - VSSC":
            times, levels = [edge[0] for edge in edges] + [stop], [edge[1] for edge in edges] + [1]
        axes.plot(times, [base + level for level in levels], color="k", linewidth=1)
        axes.text(-4, base + 0.4, name, ha="right", fontsize=8)
    for label, time in (("F0", 70), ("F1", 90), ("W0", 130), ("W1", 150)):
        axes.axvline(time, color="0.6", linewidth=0.6, linestyle=":")
        axes.text(time, len(waves) * 1.5 - 0.3, label, ha="center", fontsize=8)
    axes.text(110, 6.6, "clock stopped,\nsleep not to scale", ha="center", fontsize=7)
    axes.set_xlim(-40, stop)
    axes.set_yticks([])
    axes.set_xlabel("time (ns)")
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()
    model_rows = read_csv(options.runs / "model_sweep.csv")
    standby(model_rows, options.out / "standby_corners.png")
    temperature(model_rows, options.out / "model_leakage.png")
    hold(read_csv(options.runs / "hold_sweep.csv"), model_rows, options.out / "hold_snm.png")
    timing(options.out / "sleep_wake.png")


if __name__ == "__main__":
    main()
