import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))  # after the model package, which shares the name of this file
from model import column as column_model  # noqa: E402
from model import devices, energy  # noqa: E402
from sense import BenchError, read_subcircuits, settings, spice_number  # noqa: E402

TEMPLATE = ROOT / "benches" / "model_column.sp"
WAKE = ROOT / "benches" / "model_wake.sp"
SEQUENCER = ROOT / "benches" / "model_sequencer.sp"
LOGIC = ROOT / "build" / "logic" / "sram_ctrl.spice"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COLUMNS = 16
BITS = 256
CLOCK_PERIOD = 20e-9  # s
# Active power of the whole macro at tt with alternating reads and writes, from the power bench in
# the CI run of 34e03b6. The first access after a wake is taken as one such cycle, scaled by the
# square of the supply at other corners.
ACTIVE_POWER_TT = 197.4e-6  # W
DATA = (0,) * column_model.ROWS  # the standby bench's data, all zeros
SWITCH_GATES = (("SLP", "svl_upper"), ("SLP_N", "svl_lower"))  # switch driver outputs and the cells they drive
TIMEOUT = 600  # s for one ngspice run
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)
FAILURE = re.compile(r"\berror\b|abort|too small|undefined|cannot|could not|unknown|fatal|not found", re.I)


def ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice took over {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)
                and "pspnqs103va" not in line and "model issue" not in line.lower()]
    if result.returncode != 0 or failures:
        raise BenchError(f"{name}: ngspice failed: {(failures or ['exit ' + str(result.returncode)])[0]}")
    return log


def figures_of(log, names):
    found = {}
    for name, value in FIGURE.findall(log):
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{missing[0]} not printed")
    return {name: found[name] for name in names}


# DEVICE TABLES

def table_deck(header, polarity, group):
    """DC sweeps of every device of one polarity side by side, each behind its own ammeters."""
    sign = 1 if polarity > 0 else -1
    lines = [f"Terminal currents of the column's {'n' if sign > 0 else 'p'}-channel devices",
             f".include {header}", "VG G 0 0", "VD D 0 0", "VB B 0 0"]
    for index, (model, parameters) in enumerate(group):
        lines += [f"VD{index} D D{index} 0", f"VG{index} G G{index} 0", f"VB{index} B B{index} 0",
                  f"XM{index} D{index} G{index} 0 B{index} {model} {parameters}"]
    gate, drain = devices.GATE_GRID, devices.DRAIN_GRID
    step = round(gate[1] - gate[0], 6)
    vectors = " ".join(f"i(vd{index}) i(vg{index}) i(vb{index})" for index in range(len(group)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set appendwrite",
              "shell rm -f table.txt",
              f"foreach body {' '.join(f'{value:g}' for value in devices.BODY_GRID)}",
              f"  alter vb dc = {-sign}*$body",
              f"  dc vg {sign * gate[0]:g} {sign * gate[-1]:g} {sign * step:g} "
              f"vd {sign * drain[0]:g} {sign * drain[-1]:g} {sign * step:g}",
              f"  wrdata table.txt {vectors}", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_tables(path, polarity, group):
    shape = (len(devices.BODY_GRID), len(devices.DRAIN_GRID), len(devices.GATE_GRID))
    rows = [line.split() for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("v", "i"))]
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError(f"{path}: a line is not numbers") from None
    if values.ndim != 2 or values.shape != (np.prod(shape), 1 + 3 * len(group)):
        raise BenchError(f"{path}: {values.shape} values, expected {(np.prod(shape), 1 + 3 * len(group))}")
    tables = {}
    for index, (_, parameters) in enumerate(group):
        # ammeter current runs into the terminal; the p-channel tables change sign to n form
        terminal = [polarity * values[:, 1 + 3 * index + offset].reshape(shape).transpose(2, 1, 0)
                    for offset in range(3)]
        tables[parameters] = devices.DeviceTable(polarity, *terminal)
    return tables


def characterise(folder, header, chosen):
    groups = {}
    for device in chosen:
        polarity = column_model.MODELS[device.model]
        groups.setdefault(polarity, {})[device.parameters] = device.model
    tables = {}

    def run(polarity):
        group = [(model, parameters) for parameters, model in sorted(groups[polarity].items())]
        name = "nmos_tables" if polarity > 0 else "pmos_tables"
        work = folder / name
        work.mkdir(parents=True, exist_ok=True)
        ngspice(work, name, table_deck(header, polarity, group))
        return read_tables(work / "table.txt", polarity, group)

    with ThreadPoolExecutor(max_workers=2) as pool:
        for result in pool.map(run, sorted(groups)):
            tables.update(result)
    return tables


# TRANSISTORS

def column_deck(header, netlist, vdd, slp):
    deck = TEMPLATE.read_text()
    for token, text in (("@HEADER@", header), ("@NETLIST@", netlist), ("@VDD@", f"{vdd:g}"),
                        ("@SLP@", f"{vdd if slp else 0:g}"), ("@SLP_N@", f"{0 if slp else vdd:g}")):
        deck = deck.replace(token, text)
    return deck


def transistors(folder, header, netlist, vdd):
    names = ("vddc", "vssc", "vdda_current", "wlb_current", "vdd_current", "ones")
    results = {}
    for state, slp in (("standby", True), ("awake", False)):
        work = folder / state
        work.mkdir(parents=True, exist_ok=True)
        log = ngspice(work, state, column_deck(header, netlist, vdd, slp))
        results[state] = figures_of(log, names)
        if results[state]["ones"] != 0:
            raise BenchError(f"{state}: {results[state]['ones']:g} cells hold a one, not the zeros set")
    return results


# SWITCH GATE LOAD

def switch_gates(copies, upper_rail, cells=None):
    """Kit devices standing for the main switch gates of `copies` columns on SLP and SLP_N.

    Each has its source, drain and bulk on the rail against which its gate forms a channel: upper_rail
    for the PMOS of svl_upper, 0 for the NMOS of svl_lower.
    """
    if cells is None:
        cells = {}
        for _, cell in SWITCH_GATES:
            cells.update(read_subcircuits((ROOT / "cells" / f"{cell}.spice").read_text()))
    lines = []
    for net, cell in SWITCH_GATES:
        if cell not in cells:
            raise BenchError(f"no subcircuit {cell}")
        found = 0
        for name, nodes, model, parameters in cells[cell]["devices"]:
            if not model.endswith(("_nmos", "_pmos")) or len(nodes) != 4 or nodes[1] != net:
                continue
            try:
                width = spice_number(parameters["w"])
                length = parameters["l"]
            except KeyError:
                raise BenchError(f"{cell} {name} lacks w or l") from None
            fingers = round(spice_number(parameters.get("ng", "1")))
            rail = upper_rail if model.endswith("_pmos") else "0"
            lines.append(f"XG{net}_{name} {rail} {net} {rail} {rail} {model} "
                         f"w={copies * width * 1e6:.6g}u l={length} ng={copies * fingers}")
            found += 1
        if not found:
            raise BenchError(f"no gate of {cell} sits on {net}")
    return "\n".join(lines)


# WAKE ENERGY

def fill(template, **tokens):
    deck = template.read_text()
    for token, text in tokens.items():
        deck = deck.replace(f"@{token.upper()}@", str(text))
    return deck


def wake(folder, header, netlist, vdd, vddc, vssc):
    """Energy (J) that one column's wake draws from VDDA, VDD and its switch drivers."""
    work = folder / "wake"
    work.mkdir(parents=True, exist_ok=True)
    log = ngspice(work, "wake", fill(WAKE, header=header, netlist=netlist, stdcell=STDCELL, vdd=f"{vdd:g}",
                                     vddc=f"{vddc:.5f}", vssc=f"{vssc:.5f}",
                                     gates=switch_gates(COLUMNS - 1, "VOTHER")))
    found = figures_of(log, ("vdda_charge", "driver_charge", "vdd_charge", "vddc_end", "vssc_end", "vdda_tail",
                             "latch_start"))
    if found["latch_start"] < 0.9 * vdd:
        raise BenchError(f"wake: the sense latch starts {found['latch_start']:.3f} V apart, not at its rails")
    if found["vddc_end"] < vdd - 0.01 or found["vssc_end"] > 0.01:
        raise BenchError(f"wake: rails at {found['vddc_end']:.3f} and {found['vssc_end']:.3f} V after 40 ns")
    # the charge is that delivered by each source, a negative current in ngspice's sense
    charge = -(found["vdda_charge"] + found["driver_charge"] + found["vdd_charge"])
    return charge * vdd


def sequencer(folder, header, netlist, vdd):
    """Energy (J) of the control logic over the two cycles of sleep entry and the two of wake."""
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC} is missing (make logic)")
    work = folder / "sequencer"
    work.mkdir(parents=True, exist_ok=True)
    log = ngspice(work, "sequencer", fill(SEQUENCER, header=header, netlist=netlist, stdcell=STDCELL, logic=LOGIC,
                                          vdd=f"{vdd:g}", gates=switch_gates(COLUMNS, "VB")))
    found = figures_of(log, ("entry_charge", "wake_charge", "slp_entry", "slp_wake", "ready_wake"))
    if found["slp_entry"] < 0.9 * vdd or found["slp_wake"] > 0.1 * vdd or found["ready_wake"] < 0.9 * vdd:
        raise BenchError("sequencer: SLP and READY did not follow the sleep request")
    return -(found["entry_charge"] + found["wake_charge"]) * vdd


# MAIN

def simulate(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    ports, all_devices = column_model.read_column(Path(netlist).read_text())
    levels = column_model.standby_levels(DATA, vdd)
    chosen = column_model.standby_devices(all_devices, levels)
    tables = characterise(folder, header, chosen)
    model = column_model.Column(all_devices, tables, DATA, vdd)
    vddc, vssc = model.solve()
    leak, _ = model.leakage_per_bit(vddc, vssc)
    measured = transistors(folder, header, netlist, vdd)
    standby = measured["standby"]
    transistor_leak = (standby["vdda_current"] + standby["wlb_current"]) / column_model.ROWS
    awake = measured["awake"]
    awake_leak = (awake["vdda_current"] + awake["wlb_current"]) / column_model.ROWS
    model_awake = model.awake_per_bit()

    column_energy = wake(folder, header, netlist, vdd, vddc, vssc)
    logic_energy = sequencer(folder, header, netlist, vdd)
    access_energy = ACTIVE_POWER_TT * CLOCK_PERIOD * (vdd / 1.2) ** 2
    energies = energy.wake_energy(column_energy, COLUMNS, logic_energy, access_energy)
    # the first access is spent whether the macro slept or not
    overhead = energies["rails"] + energies["sequencer"]
    break_even = energy.break_even_time(overhead, BITS * model_awake * vdd, BITS * leak * vdd)
    return {
        "leak_pa_per_bit": leak * 1e12,
        "transistor_pa_per_bit": transistor_leak * 1e12,
        "leak_error_pct": energy.relative_error_pct(leak, transistor_leak),
        "vddc": vddc, "vssc": vssc,
        "transistor_vddc": standby["vddc"], "transistor_vssc": standby["vssc"],
        "awake_pa_per_bit": model_awake * 1e12,
        "transistor_awake_pa_per_bit": awake_leak * 1e12,
        "wake_rails_pj": energies["rails"] * 1e12,
        "wake_sequencer_pj": energies["sequencer"] * 1e12,
        "wake_access_pj": energies["access"] * 1e12,
        "wake_energy_pj": energies["total"] * 1e12,
        "break_even_us": break_even * 1e6,
    }


def main():
    try:
        figures = simulate(*settings(os.environ))
    except (BenchError, column_model.ColumnError, devices.TableError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
