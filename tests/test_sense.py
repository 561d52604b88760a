import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sense.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sense", SCRIPT)
sense = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sense)

VDD = 1.2
NS = 1e-9
DEVICES = [("xcol.x2", "sg13_lv_nmos"), ("xcol.x21", "sg13_lv_pmos")]
READ_DRAW = {name: 1.0 + index for index, name in enumerate(sense.drawn_names(DEVICES))}


# HELPERS

def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def read_wave(line_drop, cell_drop, q_start, q_end, enable_at=1.0 * NS):
    """Clock at 0.5 ns, lines falling from 0.8 ns at the given rates in V/ns, enable over 0.1 ns."""
    time = np.arange(0, 3001) * 1e-12
    falling = np.clip(time - 0.8 * NS, 0, None) / NS
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": ramp(time, 0.5 * NS, 0.55 * NS, 0, VDD),
        "v(sae)": ramp(time, enable_at, enable_at + 0.1 * NS, 0, VDD),
        "v(xcol.bl)": VDD - line_drop * falling,
        "v(xcol.blb)": VDD - cell_drop * falling,
        "v(q)": ramp(time, 2.0 * NS, 2.1 * NS, q_start, q_end),
        "v(xcol.xsa.set_n)": np.full_like(time, VDD),
        "v(xcol.xsa.reset_n)": np.full_like(time, VDD),
    }


def cells(time, stored):
    """Cell nodes of a read, row 5 at the stored data and the other rows at its complement."""
    level = VDD if stored else 0.0
    wave = {f"v(xcol.xc{row}.q)": np.full_like(time, level if row == 5 else VDD - level) for row in range(16)}
    wave["v(xcol.xc5.qb)"] = np.full_like(time, VDD - level)
    return wave


def search_wave(set_end, reset_end, q_end):
    time = np.arange(0, 2001) * 1e-12
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": np.zeros_like(time),
        "v(sae)": ramp(time, 0.2 * NS, 0.3 * NS, 0, VDD),
        "v(xcol.bl)": np.full_like(time, 1.0),
        "v(xcol.blb)": np.full_like(time, 1.0),
        "v(q)": ramp(time, 0.6 * NS, 0.7 * NS, VDD - q_end, q_end),
        "v(xcol.xsa.set_n)": ramp(time, 0.3 * NS, 0.4 * NS, VDD, set_end),
        "v(xcol.xsa.reset_n)": ramp(time, 0.3 * NS, 0.4 * NS, VDD, reset_end),
    }


def comparator(threshold, calls):
    def decide(difference):
        calls.append(difference)
        return difference > threshold
    return decide


# MARGINS

def test_margins_with_positive_offsets():
    assert sense.margins(0.100, 0.080, 0.010, 0.004) == pytest.approx((0.090, 0.084))


def test_margins_with_negative_offsets():
    assert sense.margins(0.080, 0.100, -0.010, -0.004) == pytest.approx((0.090, 0.096))


# SEARCH

@pytest.mark.parametrize("threshold", [0.0123, -0.0471, 0.0])
def test_bisect_finds_threshold(threshold):
    calls = []
    found = sense.bisect(comparator(threshold, calls), -0.150, 0.150, 12)
    assert found == pytest.approx(threshold, abs=0.3 / 2 ** 12)
    assert len(calls) == 12


def test_bisect_checks_an_end_that_was_never_simulated():
    calls = []
    found = sense.bisect(comparator(0.14995, calls), -0.150, 0.150, 12)
    assert found == pytest.approx(0.14995, abs=0.3 / 2 ** 12)
    assert calls[-1] == 0.150
    assert len(calls) == 13


@pytest.mark.parametrize("threshold", [0.2, -0.2])
def test_bisect_fails_outside_range(threshold):
    with pytest.raises(sense.BenchError, match="never flipped"):
        sense.bisect(comparator(threshold, []), -0.150, 0.150, 12)


def test_bisect_passes_on_decision_failures():
    def decide(difference):
        raise sense.BenchError("the sense amplifier did not resolve in a search run")
    with pytest.raises(sense.BenchError, match="did not resolve"):
        sense.bisect(decide, -0.150, 0.150, 12)


# WAVEFORM ARITHMETIC

def test_crossing_interpolates_and_keeps_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert sense.crossing(time, values, 0.25, rising=True) == pytest.approx(0.25)
    assert sense.crossing(time, values, 0.25, rising=False) == pytest.approx(1.75)
    assert sense.crossing(time, values, 0.25, rising=True, after=1.0) == pytest.approx(2.25)
    assert sense.crossing(time, values, 2.0, rising=True) is None


# READS

def test_read_of_a_one():
    # at 1.05 ns the lines have fallen for 0.25 ns: BL by 50 mV, BLB by 150 mV
    read = sense.measure_read(read_wave(0.2, 0.6, 0.0, VDD), VDD, stored=True)
    assert read["split"] == pytest.approx(0.100, abs=1e-6)
    assert read["common_mode"] == pytest.approx(VDD - 0.100, abs=1e-6)
    assert read["rise"] == pytest.approx(0.06 * NS, rel=1e-3)


def test_read_of_a_zero():
    read = sense.measure_read(read_wave(0.6, 0.0, VDD, 0.0), VDD, stored=False)
    assert read["split"] == pytest.approx(0.150, abs=1e-6)


def test_split_takes_the_enable_crossing():
    early = sense.measure_read(read_wave(0.2, 0.6, 0.0, VDD), VDD, stored=True)
    late = sense.measure_read(read_wave(0.2, 0.6, 0.0, VDD, enable_at=1.25 * NS), VDD, stored=True)
    assert late["split"] - early["split"] == pytest.approx(0.4 * 0.25, abs=1e-6)


def test_swapped_lines_give_a_negative_split():
    read = sense.measure_read(read_wave(0.6, 0.2, 0.0, VDD), VDD, stored=True)
    assert read["split"] == pytest.approx(-0.100, abs=1e-6)


@pytest.mark.parametrize("q_start, q_end, stored", [(0.0, 0.0, True), (VDD, VDD, False), (0.0, 0.6, True)])
def test_wrong_output_fails(q_start, q_end, stored):
    with pytest.raises(sense.BenchError, match="Q ended"):
        sense.measure_read(read_wave(0.2, 0.6, q_start, q_end), VDD, stored=stored)


def test_wrong_output_names_the_split_and_latch():
    wave = read_wave(0.2, 0.6, 0.0, 0.0)
    wave["v(xcol.xsa.set_n)"] = ramp(wave["time"], 1.1 * NS, 1.3 * NS, VDD, 0.7)
    with pytest.raises(sense.BenchError, match=r"\+100.0 mV, then SET_N fell to 0.700 V and RESET_N to 1.200 V"):
        sense.measure_read(wave, VDD, stored=True)


def test_output_that_starts_right_proves_nothing():
    with pytest.raises(sense.BenchError, match="Q started"):
        sense.measure_read(read_wave(0.2, 0.6, VDD, VDD), VDD, stored=True)


def test_read_without_enable_fails():
    wave = read_wave(0.2, 0.6, 0.0, VDD)
    wave["v(sae)"] = np.zeros_like(wave["time"])
    with pytest.raises(sense.BenchError, match="never fired"):
        sense.measure_read(wave, VDD, stored=True)


def test_enable_before_the_clock_fails():
    wave = read_wave(0.2, 0.6, 0.0, VDD, enable_at=0.2 * NS)
    with pytest.raises(sense.BenchError, match="before the clock"):
        sense.measure_read(wave, VDD, stored=True)


def test_wrong_supply_fails():
    with pytest.raises(sense.BenchError, match="supply"):
        sense.measure_read(read_wave(0.2, 0.6, 0.0, VDD), 1.08, stored=True)


def test_simulated_read_excerpt():
    wave = sense.read_wrdata(CASES / "sense_read_one.txt")
    assert len(wave["time"]) == 28
    read = sense.measure_read(wave, 1.08, stored=True)
    assert read["split"] == pytest.approx(0.03837, abs=1e-5)
    assert read["common_mode"] == pytest.approx(0.7626, abs=1e-4)


# STORED DATA

@pytest.mark.parametrize("stored", [True, False])
def test_stored_data_of_each_read(stored):
    time = np.arange(0, 11) * 1e-10
    sense.check_stored(cells(time, stored), VDD, stored)


@pytest.mark.parametrize("stored", [True, False])
def test_stored_data_of_the_other_read_fails(stored):
    time = np.arange(0, 11) * 1e-10
    with pytest.raises(sense.BenchError, match=r"v\(xcol.xc5.qb\) started at"):
        sense.check_stored(cells(time, not stored), VDD, stored)


@pytest.mark.parametrize("name, offset, fails", [("v(xcol.xc12.q)", 0.005, False), ("v(xcol.xc12.q)", 0.02, True),
                                                ("v(xcol.xc5.q)", -0.005, False), ("v(xcol.xc5.q)", -0.02, True)])
def test_stored_data_of_one_node(name, offset, fails):
    wave = cells(np.arange(0, 11) * 1e-10, stored=True)
    wave[name] = wave[name] + offset
    if fails:
        with pytest.raises(sense.BenchError, match=re.escape(name) + " started at"):
            sense.check_stored(wave, VDD, stored=True)
    else:
        sense.check_stored(wave, VDD, stored=True)


def test_stored_data_is_judged_at_the_start():
    wave = cells(np.arange(0, 11) * 1e-10, stored=False)
    wave["v(xcol.xc5.q)"][1:] = VDD
    sense.check_stored(wave, VDD, stored=False)
    wave["v(xcol.xc5.q)"][0] = VDD
    with pytest.raises(sense.BenchError, match="read of a zero"):
        sense.check_stored(wave, VDD, stored=False)


# SEARCH DECISIONS

def test_decision_one_and_zero():
    assert sense.decision(search_wave(0.0, VDD, VDD), VDD) is True
    assert sense.decision(search_wave(VDD, 0.0, 0.0), VDD) is False


@pytest.mark.parametrize("set_end, reset_end, q_end", [(0.5, 0.7, VDD), (0.0, 0.0, VDD), (VDD, VDD, 0.0)])
def test_unresolved_decision_fails(set_end, reset_end, q_end):
    with pytest.raises(sense.BenchError, match="did not resolve"):
        sense.decision(search_wave(set_end, reset_end, q_end), VDD)


@pytest.mark.parametrize("q_end", [0.0, 0.6, VDD])
def test_decision_follows_the_latch_not_a_lagging_output(q_end):
    assert sense.decision(search_wave(0.0, VDD, q_end), VDD) is True
    assert sense.decision(search_wave(VDD, 0.0, VDD - q_end), VDD) is False


def test_decision_without_enable_fails():
    wave = search_wave(0.0, VDD, VDD)
    wave["v(sae)"] = np.zeros_like(wave["time"])
    with pytest.raises(sense.BenchError, match="never rose"):
        sense.decision(wave, VDD)


# SIMULATOR OUTPUT

def test_wrdata_columns():
    wave = sense.read_wrdata(CASES / "sense_read_one.txt")
    assert set(wave) == {"time", *sense.VECTORS}
    assert wave["v(vdd)"][0] == pytest.approx(1.08)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "no waveform"),
    (lambda lines: [lines[0].replace("v(xcol.blb)", "v(xcol.blx)")] + lines[1:], "lacks v\\(xcol.blb\\)"),
    (lambda lines: lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:], "line 6"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], "line 6"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "nan")] + lines[6:], "line 6"),
    (lambda lines: [lines[0], lines[2], lines[1]] + lines[3:], "backwards"),
])
def test_garbled_wrdata_fails(tmp_path, change, message):
    lines = (CASES / "sense_read_one.txt").read_text().splitlines()
    path = tmp_path / "read.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(sense.BenchError, match=message):
        sense.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(sense.BenchError, match="cannot read"):
        sense.read_wrdata(tmp_path / "absent.txt")


# LOADS

CELLS = """
.subckt sense_amp BL BLB SAE Q VDD VSS
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XIN MID BL TAIL VSS sg13_lv_nmos w=2u l=1u
XPRE SET_N SAE VDD VDD sg13_lv_pmos w=0.3u
+ l=0.13u $ precharge
.ends
"""


def test_load_without_cell_fails():
    with pytest.raises(sense.BenchError, match="bitcell"):
        sense.load_devices(sense.read_subcircuits(CELLS))


def test_load_devices_of_one_net(monkeypatch):
    monkeypatch.setattr(sense, "LOADS", (("SAE", "sense_amp", "SAE"),))
    lines = sense.load_devices(sense.read_subcircuits(CELLS), copies=15).splitlines()
    assert lines == ["XLSAE_XTAIL 0 SAE 0 0 sg13_lv_nmos w=45u l=0.13u ng=30",
                     "XLSAE_XPRE VDD SAE VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=15"]


def test_load_without_gate_fails(monkeypatch):
    monkeypatch.setattr(sense, "LOADS", (("BLB", "sense_amp", "BLB"),))
    with pytest.raises(sense.BenchError, match="no gate"):
        sense.load_devices(sense.read_subcircuits(CELLS))


def test_load_devices_of_the_project_cells():
    text = "".join((ROOT / "cells" / f"{cell}.spice").read_text()
                   for cell in ("bitcell", "sense_amp", "precharge_write", "wl_driver"))
    lines = sense.load_devices(sense.read_subcircuits(text)).splitlines()
    nets = {line.split()[2] for line in lines}
    assert nets == {net for net, _, _ in sense.LOADS}


@pytest.mark.parametrize("text, value", [("2.5u", 2.5e-6), ("0.13u", 0.13e-6), ("3meg", 3e6),
                                         ("1e-6", 1e-6), ("15f", 15e-15), ("2", 2.0)])
def test_spice_numbers(text, value):
    assert sense.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(sense.BenchError):
        sense.spice_number("u2")


# SEARCH CIRCUIT

def test_extracted_amplifier():
    subcircuit, ports, devices = sense.extracted_amplifier((CASES / "sense_column.spice").read_text())
    lines = subcircuit.splitlines()
    assert lines[0] == ".subckt sense_column SAE Q VDD VSS"
    assert lines[-1] == ".ends"
    assert [line.split()[0] for line in lines[1:-1]] == ["X1", "X2", "X3", "Cw0", "Cw2", "Cw3"]
    assert lines[2].endswith("as=0.1425p ps=2.18u w=0.75u l=0.4u pre_layout=0")
    assert "Cw0 bl VSS 1.5e-16" in lines
    assert "Cw3 blb VSS 4e-15" in lines
    assert ports == ["SAE", "Q", "VDD", "VSS"]
    assert devices == [("xcol.x1", "sg13_lv_nmos"), ("xcol.x2", "sg13_lv_nmos"), ("xcol.x3", "sg13_lv_pmos")]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt column", ".subckt columns"), "no complete column"),
    (lambda text: text.replace(".ends", ""), "no complete column"),
    (lambda text: text.replace("xsa_", "xsb_"), "no device on a sense amplifier net"),
    (lambda text: text.replace("X1 xsa_tail SAE", "X1 xsa_tail PRE_N"), "ports PRE_N"),
    (lambda text: text.replace("xsa_latch_n Q", "xsa_latch_n xc5_q"), "nets xc5_q"),
    (lambda text: text.replace("Cw2 SAE xsa_tail 3e-17", "Cw2 SAE"), "Cw2 of the column is garbled"),
    (lambda text: text.replace("X3 VDD xsa_latch_n Q VDD", "X3 VDD xsa_latch_n Q"), "X3 is not"),
])
def test_garbled_column_fails(change, message):
    with pytest.raises(sense.BenchError, match=message):
        sense.extracted_amplifier(change((CASES / "sense_column.spice").read_text()))


def test_schematic_amplifier():
    subcircuit, ports, devices = sense.schematic_amplifier()
    assert "XSA bl blb SAE Q VDD VSS sense_amp" in subcircuit.splitlines()
    assert ports == ["SAE", "Q", "VDD", "VSS"]
    assert len(devices) == 21
    assert ("xcol.xsa.xin_ref", "sg13_lv_nmos") in devices
    assert ("xcol.xsa.xpl_set", "sg13_lv_pmos") in devices


@pytest.mark.parametrize("netlist, instance, latch", [
    ("sense_column.spice", "XCOL SAE Q VDD 0 sense_column", "v(xcol.xsa_latch)"),
    ("kit_two_cells.spice", "XCOL SAE Q VDD 0 sense_column", "v(xcol.xsa.latch)"),
])
def test_search_deck(tmp_path, netlist, instance, latch):
    path, devices = sense.write_search_deck(tmp_path, "/kit/header.spice", CASES / netlist)
    deck = path.read_text()
    assert path.name == "sense_search.sp"
    assert deck.splitlines()[0].startswith("Offset search")
    assert ".include /kit/header.spice" in deck
    assert instance in deck.splitlines()
    assert f".ic {latch}=" in deck
    assert "@" not in deck.replace("@n.", "")
    assert devices


def test_drawn_names():
    assert sense.drawn_names([("xcol.x2", "sg13_lv_nmos")]) == [
        "@n.xcol.x2.nsg13_lv_nmos[w]", "@n.xcol.x2.nsg13_lv_nmos[l]",
        "@n.xcol.x2.nsg13_lv_nmos[delvto]", "@n.xcol.x2.nsg13_lv_nmos[factuo]"]


class PrintingSpice:
    def __init__(self, printed):
        self.printed = printed

    def run(self, *commands):
        return self.printed


def test_drawn_values_are_read():
    printed = [f"{name} = {index + 1}.5e-03" for index, name in enumerate(sense.drawn_names(DEVICES[:1]))]
    values = sense.read_drawn(PrintingSpice(["ngspice 12 -> print", *printed]), DEVICES[:1])
    assert list(values.values()) == pytest.approx([1.5e-3, 2.5e-3, 3.5e-3, 4.5e-3])


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "no value of @n.xcol.x2.nsg13_lv_nmos\\[factuo\\]"),
    (lambda lines: lines[:1] + [lines[1].replace("e-03", "x-03")] + lines[2:], "printed '@n.xcol.x2"),
    (lambda lines: [], "no value"),
])
def test_garbled_drawn_values_fail(change, message):
    printed = [f"{name} = {index + 1}.5e-03" for index, name in enumerate(sense.drawn_names(DEVICES[:1]))]
    with pytest.raises(sense.BenchError, match=message):
        sense.read_drawn(PrintingSpice(change(printed)), DEVICES[:1])


# WHOLE BENCH ON A MODEL OF THE SIMULATOR

class FakeSpice:
    """Serves the reads of read_wave from the read deck. The search deck is a comparator with a threshold
    per stored value, 50 mV higher unless it holds the read's mismatch draw, which reset undoes."""

    def __init__(self, thresholds, wrong_read=False, redraw=False, deaf=False, stale=False, zero_file=None):
        self.thresholds, self.wrong_read = thresholds, wrong_read
        self.redraw, self.deaf = redraw, deaf  # read draw changes between reads; search ignores alter
        self.stale, self.zero_file = stale, zero_file  # read deck ignores VSTORED; read of a zero from a file
        self.decks, self.sources, self.common_modes, self.enables, self.untils = [], {}, [], [], []
        self.commands = []

    def open(self, deck):
        self.decks.append(Path(deck).name)
        self.searching = Path(deck).name == "sense_search.sp"
        self.stored = True
        self.drawn = {name: 2 * value if self.searching else value for name, value in READ_DRAW.items()}
        return self

    def run(self, *commands):
        output = []
        for command in commands:
            self.commands.append((self.decks[-1], command))
            if command == "alter vstored dc = 0" and not self.searching:
                self.stored = self.stale
                if self.redraw:
                    self.drawn = {name: 3 * value for name, value in self.drawn.items()}
            elif command == "alterparam stored=0":
                self.stored = False
            elif command == "reset":
                stored = self.stored
                self.open(self.decks.pop())
                self.stored = stored
            elif command.startswith("print "):
                output += [f"{name} = {self.drawn[name]:.10e}" for name in command.split()[1:]]
            elif match := re.fullmatch(r"alter (@n\S+) = (\S+)", command):
                if not self.deaf:
                    self.drawn[match[1]] = float(match[2])
            elif command.startswith("alter @vfsae"):
                self.enables.append(command)
            elif match := re.fullmatch(r"alter (vfblb?) dc = (\S+)", command):
                self.sources[match[1]] = float(match[2])
        return output

    def transient(self, step, stop, name, vectors=sense.VECTORS, until=None):
        self.untils.append(until)
        if not self.searching:
            assert vectors == (*sense.VECTORS, *sense.CELL_VECTORS)
            if self.stored:
                wave = read_wave(0.2, 0.6, 0.0, 0.0 if self.wrong_read == "one" else VDD)
            elif self.zero_file:
                return sense.read_wrdata(self.zero_file, names=vectors)
            else:
                wave = read_wave(0.6, 0.0, VDD, VDD if self.wrong_read == "zero" else 0.0)
            return {**wave, **cells(wave["time"], self.stored)}
        self.common_modes.append((self.sources["vfbl"] + self.sources["vfblb"]) / 2)
        threshold = self.thresholds[self.stored] + (0 if self.drawn == READ_DRAW else 0.05)
        one = self.sources["vfbl"] - self.sources["vfblb"] > threshold
        return search_wave(0.0 if one else VDD, VDD if one else 0.0, VDD if one else 0.0)

    def close(self):
        pass


def fake_bench(monkeypatch, spice):
    monkeypatch.setattr(sense, "write_deck", lambda folder, header, netlist: (folder / "sense.sp", str))
    monkeypatch.setattr(sense, "write_search_deck",
                        lambda folder, header, netlist: (folder / "sense_search.sp", DEVICES))
    monkeypatch.setattr(sense, "Ngspice", lambda deck, folder, log, probe: spice.open(deck))


@pytest.mark.parametrize("threshold_one, threshold_zero", [(0.007, -0.004), (-0.004, 0.007)])
def test_bench_figures(tmp_path, monkeypatch, threshold_one, threshold_zero):
    spice = FakeSpice({True: threshold_one, False: threshold_zero})
    fake_bench(monkeypatch, spice)
    figures = dict(sense.simulate(tmp_path, "header", "netlist", VDD))
    resolution = 0.3 / 2 ** sense.SEARCH_STEPS
    assert figures["split_one_mv"] == pytest.approx(0.100, abs=1e-6)
    assert figures["split_zero_mv"] == pytest.approx(0.150, abs=1e-6)
    assert figures["offset_one_mv"] == pytest.approx(threshold_one, abs=resolution)
    assert figures["offset_zero_mv"] == pytest.approx(threshold_zero, abs=resolution)
    assert figures["margin_one_mv"] == pytest.approx(0.100 - threshold_one, abs=resolution)
    assert figures["margin_zero_mv"] == pytest.approx(0.150 + threshold_zero, abs=resolution)

    # each search sits at its own read's common mode and ramps the enable at its slope
    steps = sense.SEARCH_STEPS
    assert spice.common_modes[:steps] == pytest.approx([VDD - 0.100] * steps, abs=1e-6)
    assert spice.common_modes[steps:] == pytest.approx([VDD - 0.075] * steps, abs=1e-6)
    assert len(spice.common_modes) == 2 * steps
    assert all("2e-10 0 3e-10 1.2 " in enable for enable in spice.enables)
    assert spice.decks == ["sense.sp", "sense_search.sp"]

    # reads end once Q has passed 90 % of its swing the right way after the clock, searches run to the end
    reads = ["v(clk) > 0.6 when v(q) > 1.08", "v(clk) > 0.6 when v(q) < 0.12"]
    assert spice.untils == reads + [None] * 2 * steps

    # both reads come from one parse of the read deck
    read_commands = [command for deck, command in spice.commands if deck == "sense.sp"]
    assert read_commands.count("alter vstored dc = 0") == 1
    assert not any(command.startswith(("reset", "alterparam")) for command in read_commands)


@pytest.mark.parametrize("change, message", [({"redraw": True}, "changed between the reads"),
                                             ({"deaf": True}, "in the search, not")])
def test_bench_fails_without_the_read_draw(tmp_path, monkeypatch, change, message):
    fake_bench(monkeypatch, FakeSpice({True: 0.007, False: -0.004}, **change))
    with pytest.raises(sense.BenchError, match=message):
        sense.simulate(tmp_path, "header", "netlist", VDD)


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, FakeSpice({True: 0.007, False: -0.004}))
    monkeypatch.setattr(sense, "settings", lambda environment: (tmp_path, "header", "netlist", VDD))
    assert sense.main() == 0
    pairs = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    values = {name: float(value) for name, value in pairs}
    assert len(pairs) == len(values) == 6
    resolution_mv = 300.0 / 2 ** sense.SEARCH_STEPS
    assert values["margin_one_mv"] == pytest.approx(93.0, abs=resolution_mv)
    assert values["margin_zero_mv"] == pytest.approx(146.0, abs=resolution_mv)
    assert values["split_one_mv"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("polarity, message", [("one", "Q ended .* in the read of a one"),
                                              ("zero", "Q ended .* in the read of a zero")])
def test_bench_fails_on_a_wrong_read(tmp_path, monkeypatch, capsys, polarity, message):
    fake_bench(monkeypatch, FakeSpice({True: 0.007, False: -0.004}, wrong_read=polarity))
    monkeypatch.setattr(sense, "settings", lambda environment: (tmp_path, "header", "netlist", VDD))
    assert sense.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err)


def test_bench_fails_when_the_second_read_keeps_the_first_data(tmp_path, monkeypatch):
    fake_bench(monkeypatch, FakeSpice({True: 0.007, False: -0.004}, stale=True))
    message = r"v\(xcol.xc5.qb\) started at 0.000 V, not 1.200 V, in the read of a zero"
    with pytest.raises(sense.BenchError, match=message):
        sense.simulate(tmp_path, "header", "netlist", VDD)


def write_zero_read(path, change=lambda lines: lines):
    wave = read_wave(0.6, 0.0, VDD, 0.0)
    wave.update(cells(wave["time"], stored=False))
    names = ["time", *sense.VECTORS, *sense.CELL_VECTORS]
    lines = [" ".join(names)] + [" ".join(f"{wave[name][index]:.8e}" for name in names)
                                 for index in range(len(wave["time"]))]
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_bench_reads_a_zero_from_wrdata(tmp_path, monkeypatch):
    spice = FakeSpice({True: 0.007, False: -0.004}, zero_file=write_zero_read(tmp_path / "zero.txt"))
    fake_bench(monkeypatch, spice)
    figures = dict(sense.simulate(tmp_path, "header", "netlist", VDD))
    assert figures["split_zero_mv"] == pytest.approx(0.150, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:2], "no waveform"),
    (lambda lines: [lines[0].replace("v(xcol.xc12.q)", "v(xcol.xc12.x)")] + lines[1:], r"lacks v\(xcol.xc12.q\)"),
    (lambda lines: lines[:900] + [lines[900].replace("e+00", "x+00", 1)] + lines[901:], "line 901"),
])
def test_bench_fails_on_a_garbled_second_read(tmp_path, monkeypatch, change, message):
    spice = FakeSpice({True: 0.007, False: -0.004}, zero_file=write_zero_read(tmp_path / "zero.txt", change))
    fake_bench(monkeypatch, spice)
    with pytest.raises(sense.BenchError, match=message):
        sense.simulate(tmp_path, "header", "netlist", VDD)


def test_bench_fails_on_a_missing_second_read(tmp_path, monkeypatch):
    fake_bench(monkeypatch, FakeSpice({True: 0.007, False: -0.004}, zero_file=tmp_path / "absent.txt"))
    with pytest.raises(sense.BenchError, match="cannot read"):
        sense.simulate(tmp_path, "header", "netlist", VDD)


def test_bench_fails_on_a_dead_amplifier(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, FakeSpice({True: 0.3, False: 0.3}))
    monkeypatch.setattr(sense, "settings", lambda environment: (tmp_path, "header", "netlist", VDD))
    assert sense.main() == 1
    assert capsys.readouterr().out == ""


# COMMAND

def test_missing_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env,
                            cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_garbled_vdd_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(SCRIPT),
               SIGNOFF_NETLIST=str(SCRIPT), SIGNOFF_VDD="1.2V")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env,
                            cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_VDD" in result.stderr


# NGSPICE SESSION

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_session_runs_and_reports_failures(tmp_path):
    (tmp_path / "rc.sp").write_text("rc\nV1 a 0 PWL(0 0 1p 1)\nR1 a b 1k\nC1 b 0 1p\n.end\n")
    spice = sense.Ngspice(tmp_path / "rc.sp", tmp_path, tmp_path / "ngspice.log")
    try:
        spice.run("set wr_singlescale", "set wr_vecnames")
        spice.run("tran 10p 2n", "wrdata rc.txt v(a) v(b)")
        wave = sense.read_wrdata(tmp_path / "rc.txt", names=("v(a)", "v(b)"))
        assert wave["time"][-1] == pytest.approx(2e-9)
        assert np.interp(1e-9, wave["time"], wave["v(b)"]) == pytest.approx(1 - 1 / np.e, abs=0.01)
        wave = spice.transient(10e-12, 2e-9, "rc.txt", vectors=("v(a)", "v(b)"), until="v(b) > 0.5")
        assert wave["time"][-1] == pytest.approx(np.log(2) * 1e-9, rel=0.02)
        wave = spice.transient(10e-12, 2e-9, "rc.txt", vectors=("v(a)", "v(b)"), until="v(b) > 2")
        assert wave["time"][-1] == pytest.approx(2e-9)
        with pytest.raises(sense.BenchError, match="breakpoint"):
            spice.transient(10e-12, 2e-9, "rc.txt", vectors=("v(a)", "v(b)"), until="v(b) >")
        with pytest.raises(sense.BenchError, match="no such command"):
            spice.run("frobnicate")
        with pytest.raises(sense.BenchError, match="stopped"):
            spice.run("quit")
        with pytest.raises(sense.BenchError, match="stopped"):
            spice.run("tran 10p 2n")
    finally:
        spice.close()


# READ DECK

def hold_lines(deck):
    """Held node to the net of its level, from the XH lines of a read deck."""
    return {fields[1]: fields[2] for fields in map(str.split, deck.splitlines())
            if fields and fields[0].startswith("XH") and fields[-1] == "hold"}


@pytest.mark.parametrize("netlist, cell, latch", [("sense_column.spice", "xcol.xc{}_{}", "xcol.xsa_{}"),
                                                   ("kit_two_cells.spice", "xcol.xc{}.{}", "xcol.xsa.{}")])
def test_read_deck_holds_both_polarities(tmp_path, netlist, cell, latch):
    path, probe = sense.write_deck(tmp_path, "/kit/header.spice", CASES / netlist)
    deck = path.read_text()
    lines = deck.splitlines()
    assert not any(line.lower().startswith((".ic", "alterparam")) for line in lines)

    # one source sets the polarity, two nets carry the data and its complement
    assert "VSTORED STORED 0 {stored}" in lines
    assert ".param stored=1" in lines
    assert "BDATA DATA 0 V=v(stored)*v(vdd)" in lines
    assert "BDATA_N DATA_N 0 V=(1-v(stored))*v(vdd)" in lines
    assert "BHOLD NODE 0 I=1e10*(1-u(time))*(v(NODE)-v(LEVEL))" in lines

    expected = {cell.format(5, "q"): "DATA", cell.format(5, "qb"): "DATA_N",
                latch.format("latch"): "DATA_N", latch.format("latch_n"): "DATA"}
    for row in set(range(16)) - {5}:
        expected.update({cell.format(row, "q"): "DATA_N", cell.format(row, "qb"): "DATA"})
    assert hold_lines(deck) == expected

    # every stored node checked at the start of a read is saved
    saved = " ".join(line for line in lines if line.startswith((".save", "+ v(")))
    for vector in (*sense.VECTORS, *sense.CELL_VECTORS):
        assert probe(vector) in saved.split()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_hold_sets_each_polarity_and_lets_go(tmp_path):
    # the deck's own hold, on two 1 pF nodes pulled to 0.6 V through 1 kohm
    template = sense.TEMPLATE.read_text().splitlines()
    start = template.index(".subckt hold NODE LEVEL")
    hold = [line for line in template if line.startswith(("VSTORED", "BDATA"))] + template[start:start + 3]
    (tmp_path / "hold.sp").write_text("\n".join([
        "hold", ".param stored=1 vdd=1.2", "VVDD VDD 0 {vdd}", "VMID MID 0 0.6", *hold,
        "XHA A DATA hold", "CA A 0 1p", "RA A MID 1k", "XHB B DATA_N hold", "CB B 0 1p", "RB B MID 1k",
        ".end"]) + "\n")
    spice = sense.Ngspice(tmp_path / "hold.sp", tmp_path, tmp_path / "ngspice.log")
    try:
        spice.run("set wr_singlescale", "set wr_vecnames", "set numdgt=8")
        for setting, stored in ((1, 1.2), (0, 0.0), (1, 1.2)):
            spice.run(f"alter vstored dc = {setting}")
            wave = spice.transient(5e-12, 1e-9, "hold.txt", vectors=("v(a)", "v(b)"))
            assert wave["v(a)"][0] == pytest.approx(stored, abs=1e-3)
            assert wave["v(b)"][0] == pytest.approx(1.2 - stored, abs=1e-3)
            # let go at the first step, so each node relaxes to 0.6 V with 1 ns
            decayed = 0.6 + (stored - 0.6) / np.e
            assert np.interp(1e-9, wave["time"], wave["v(a)"]) == pytest.approx(decayed, abs=2e-3)
            assert np.interp(1e-9, wave["time"], wave["v(b)"]) == pytest.approx(1.2 - decayed, abs=2e-3)
    finally:
        spice.close()


# EXTRACTED COLUMN

@pytest.mark.parametrize("schematic, extracted", [
    (".ic v(xcol.xc5.q)={vdd}", ".ic v(xcol.xc5_q)={vdd}"),
    ("v(xcol.xsa.set_n) v(xcol.bl)", "v(xcol.xsa_set_n) v(xcol.bl)"),
    ("RFBL xcol.bl FBL 1e12", "RFBL xcol.bl FBL 1e12"),
    ("XCOL 0 WL5 column", "XCOL 0 WL5 column"),
])
def test_flat_names(schematic, extracted):
    assert sense.flat_names(schematic) == extracted
