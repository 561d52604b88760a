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
DEVICES = [("x2", "sg13_lv_nmos"), ("x21", "sg13_lv_pmos")]
READ_DRAW = {name: 1.0 + index for index, name in enumerate(
    sense.drawn_names("xdut.xcol0", DEVICES) + sense.drawn_names("xdut.xcol1", DEVICES))}
ONE, ZERO = sense.COLUMNS[True], sense.COLUMNS[False]


# HELPERS

def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def clock(time, edges=(1.0, 21.0), falls=(11.0,)):
    """Rising edges at `edges` and falling edges at `falls`, in ns, each 50 ps long."""
    level = np.zeros_like(time)
    for edge in edges:
        level = level + ramp(time, edge * NS, edge * NS + 0.05 * NS, 0, VDD)
    for fall in falls:
        level = level - ramp(time, fall * NS, fall * NS + 0.05 * NS, 0, VDD)
    return level


def column_wave(time, column, line_drop, cell_drop, q_levels):
    """Bitlines of one column falling from 22.3 ns at the given rates in V/ns; Q at q_levels from the
    start, from 3 ns (the read of row 6) and from 23 ns (the scored read)."""
    falling = np.clip(time - 22.3 * NS, 0, None) / NS
    start, middle, end = q_levels
    prefix = f"v(xdut.xcol{column}"
    return {
        f"{prefix}.bl)": VDD - line_drop * falling,
        f"{prefix}.blb)": VDD - cell_drop * falling,
        f"v(q{column})": ramp(time, 3.0 * NS, 3.1 * NS, start, middle) + ramp(time, 23.0 * NS, 23.1 * NS, 0, end - middle),
        f"{prefix}.xsa.set_n)": np.full_like(time, VDD),
        f"{prefix}.xsa.reset_n)": np.full_like(time, VDD),
    }


def cells(time, stored, column):
    """Cell nodes of a column, row 5 at the stored data and the other rows at its complement."""
    level = VDD if stored else 0.0
    prefix = f"v(xdut.xcol{column}"
    wave = {f"{prefix}.xc{row}.q)": np.full_like(time, level if row == 5 else VDD - level) for row in range(16)}
    wave[f"{prefix}.xc5.qb)"] = np.full_like(time, VDD - level)
    return wave


def read_wave(one=(0.2, 0.6, (VDD, 0.0, VDD)), zero=(0.6, 0.0, (0.0, VDD, 0.0)), enable_at=22.5 * NS,
              stop=27.0 * NS):
    """The whole read: the read of row 6 at 1 ns and the scored read at 21 ns, sense enable high from
    2.5 to 5 ns and rising over 0.1 ns at enable_at."""
    time = np.arange(0, round(stop / 10e-12) + 1) * 10e-12
    wave = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock(time),
            "v(mark)": ramp(time, 21.0 * NS, 21.1 * NS, 0, 1),
            "v(xdut.sae)": ramp(time, 2.5 * NS, 2.6 * NS, 0, VDD) - ramp(time, 5.0 * NS, 5.1 * NS, 0, VDD)
            + ramp(time, enable_at, enable_at + 0.1 * NS, 0, VDD)}
    for stored, (line_drop, cell_drop, levels) in ((True, one), (False, zero)):
        column = sense.COLUMNS[stored]
        wave.update(column_wave(time, column, line_drop, cell_drop, levels))
        wave.update(cells(time, stored, column))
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


def test_bisect_stops_on_a_balanced_latch():
    calls = []

    def decide(difference):
        calls.append(difference)
        if abs(difference - 0.0234375) < 1e-9:
            raise sense.Balanced("the sense amplifier did not resolve in a search run")
        return difference > 0.024

    assert sense.bisect(decide, -0.150, 0.150, 12) == pytest.approx(0.0234375)
    assert calls == pytest.approx([0.0, 0.075, 0.0375, 0.01875, 0.028125, 0.0234375])


def test_bisect_fails_on_a_balanced_end():
    def decide(difference):
        if difference == 0.150:
            raise sense.Balanced("the sense amplifier did not resolve in a search run")
        return False
    with pytest.raises(sense.Balanced):
        sense.bisect(decide, -0.150, 0.150, 4)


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
    # at 22.55 ns the lines have fallen for 0.25 ns: BL by 50 mV, BLB by 150 mV
    read = sense.measure_read(read_wave(), VDD, stored=True, column=ONE)
    assert read["split"] == pytest.approx(0.100, abs=1e-6)
    assert read["common_mode"] == pytest.approx(VDD - 0.100, abs=1e-6)
    assert read["rise"] == pytest.approx(0.06e-9, abs=1e-13)


def test_read_of_a_zero():
    read = sense.measure_read(read_wave(), VDD, stored=False, column=ZERO)
    assert read["split"] == pytest.approx(0.150, abs=1e-6)
    assert read["common_mode"] == pytest.approx(VDD - 0.075, abs=1e-6)


def test_each_column_is_read_from_its_own_lines():
    wave = read_wave(one=(0.1, 0.5, (VDD, 0.0, VDD)), zero=(0.5, 0.1, (0.0, VDD, 0.0)))
    assert sense.measure_read(wave, VDD, True, ONE)["split"] == pytest.approx(0.100, abs=1e-6)
    assert sense.measure_read(wave, VDD, False, ZERO)["split"] == pytest.approx(0.100, abs=1e-6)
    # column 1 holds a zero, so as a one its split is negative
    assert sense.measure_read(read_wave(zero=(0.6, 0.0, (VDD, 0.0, VDD))), VDD, True, ZERO)["split"] \
        == pytest.approx(-0.150, abs=1e-6)


def test_split_takes_the_scored_enable_crossing():
    early = sense.measure_read(read_wave(), VDD, stored=True, column=ONE)
    late = sense.measure_read(read_wave(enable_at=22.75 * NS), VDD, stored=True, column=ONE)
    assert late["split"] - early["split"] == pytest.approx(0.4 * 0.25, abs=1e-6)


def test_swapped_lines_give_a_negative_split():
    read = sense.measure_read(read_wave(one=(0.6, 0.2, (VDD, 0.0, VDD))), VDD, stored=True, column=ONE)
    assert read["split"] == pytest.approx(-0.100, abs=1e-6)


@pytest.mark.parametrize("levels, message", [((VDD, 0.0, 0.0), "Q0 ended at 0.000 V, not high"),
                                             ((0.0, 0.0, VDD), "Q0 started at 0.000 V, not high"),
                                             ((VDD, VDD, VDD), "Q0 was at 1.200 V, not low, at the scored edge")])
def test_wrong_output_of_a_one_fails(levels, message):
    with pytest.raises(sense.BenchError, match=message):
        sense.measure_read(read_wave(one=(0.2, 0.6, levels)), VDD, stored=True, column=ONE)


@pytest.mark.parametrize("levels, message", [((0.0, VDD, VDD), "Q1 ended at 1.200 V, not low"),
                                             ((VDD, VDD, 0.0), "Q1 started at 1.200 V, not low"),
                                             ((0.0, 0.0, 0.0), "Q1 was at 0.000 V, not high, at the scored edge")])
def test_wrong_output_of_a_zero_fails(levels, message):
    with pytest.raises(sense.BenchError, match=message):
        sense.measure_read(read_wave(zero=(0.6, 0.0, levels)), VDD, stored=False, column=ZERO)


def test_wrong_output_names_the_split_and_latch():
    wave = read_wave(one=(0.2, 0.6, (VDD, 0.0, 0.0)))
    wave["v(xdut.xcol0.xsa.set_n)"] = ramp(wave["time"], 22.7 * NS, 22.8 * NS, VDD, 0.7)
    with pytest.raises(sense.BenchError, match=r"\+100.0 mV, then SET_N fell to 0.700 V and RESET_N to 1.200 V"):
        sense.measure_read(wave, VDD, stored=True, column=ONE)


def test_read_without_enable_fails():
    wave = read_wave(enable_at=30 * NS)
    with pytest.raises(sense.BenchError, match="never fired"):
        sense.measure_read(wave, VDD, stored=True, column=ONE)


def test_enable_high_at_the_scored_edge_fails():
    wave = read_wave()
    wave["v(xdut.sae)"] = wave["v(xdut.sae)"] + ramp(wave["time"], 5.0 * NS, 5.1 * NS, 0, VDD)
    with pytest.raises(sense.BenchError, match="did not fire and fall in the cycle before"):
        sense.measure_read(wave, VDD, stored=True, column=ONE)


def test_first_read_without_enable_fails():
    wave = read_wave()
    wave["v(xdut.sae)"] = ramp(wave["time"], 22.5 * NS, 22.6 * NS, 0, VDD)
    with pytest.raises(sense.BenchError, match="did not fire and fall in the cycle before"):
        sense.measure_read(wave, VDD, stored=True, column=ONE)


@pytest.mark.parametrize("edges, falls", [((21.0,), ()), ((1.0, 7.0, 21.0), (6.0, 11.0))])
def test_wrong_clock_fails(edges, falls):
    wave = read_wave()
    wave["v(clk)"] = clock(wave["time"], edges, falls)
    with pytest.raises(sense.BenchError, match=f"rose {len(edges)} times, not 2"):
        sense.measure_read(wave, VDD, stored=True, column=ONE)


def test_low_mark_fails():
    wave = read_wave()
    wave["v(mark)"] = np.zeros_like(wave["time"])
    with pytest.raises(sense.BenchError, match="mark was low"):
        sense.measure_read(wave, VDD, stored=True, column=ONE)


def test_wrong_supply_fails():
    with pytest.raises(sense.BenchError, match="supply"):
        sense.measure_read(read_wave(), 1.08, stored=True, column=ONE)


def test_simulated_read_excerpt():
    # rows of a simulated read at tt without mismatch, cut down by tools/sense_excerpt.py
    wave = sense.read_wrdata(CASES / "sense_read_macro.txt")
    one = sense.measure_read(wave, VDD, stored=True, column=ONE)
    zero = sense.measure_read(wave, VDD, stored=False, column=ZERO)
    assert one["split"] == pytest.approx(0.13851, abs=1e-5)
    assert zero["split"] == pytest.approx(0.17601, abs=1e-5)
    assert one["common_mode"] == pytest.approx(0.9737, abs=1e-4)
    for stored, column in sense.COLUMNS.items():
        sense.check_stored(wave, VDD, stored, column)


# STORED DATA

@pytest.mark.parametrize("stored", [True, False])
def test_stored_data_of_each_column(stored):
    wave = read_wave()
    sense.check_stored(wave, VDD, stored, sense.COLUMNS[stored])


@pytest.mark.parametrize("stored", [True, False])
def test_stored_data_of_the_other_polarity_fails(stored):
    wave = read_wave()
    column = sense.COLUMNS[stored]
    wave.update(cells(wave["time"], not stored, column))
    with pytest.raises(sense.BenchError, match=re.escape(f"v(xdut.xcol{column}.xc5.qb) started at")):
        sense.check_stored(wave, VDD, stored, column)


@pytest.mark.parametrize("stored", [True, False])
def test_a_column_scored_against_the_deck_data_fails(stored):
    with pytest.raises(sense.BenchError, match="holds 5555, not a"):
        sense.check_stored(read_wave(), VDD, stored, sense.COLUMNS[not stored])


@pytest.mark.parametrize("name, offset, fails", [("v(xdut.xcol0.xc12.q)", -0.005, False),
                                                ("v(xdut.xcol0.xc12.q)", -0.02, True),
                                                ("v(xdut.xcol0.xc5.q)", -0.005, False),
                                                ("v(xdut.xcol0.xc5.q)", -0.02, True)])
def test_stored_data_of_one_node(name, offset, fails):
    wave = read_wave()
    wave[name] = wave[name] + offset
    if fails:
        with pytest.raises(sense.BenchError, match=re.escape(name) + " started at"):
            sense.check_stored(wave, VDD, stored=True, column=ONE)
    else:
        sense.check_stored(wave, VDD, stored=True, column=ONE)


def test_stored_data_is_judged_at_the_start():
    wave = read_wave()
    wave["v(xdut.xcol1.xc5.q)"][1:] = VDD
    sense.check_stored(wave, VDD, stored=False, column=ZERO)
    wave["v(xdut.xcol1.xc5.q)"][0] = VDD
    with pytest.raises(sense.BenchError, match="read of a zero in column 1"):
        sense.check_stored(wave, VDD, stored=False, column=ZERO)


# SEARCH DECISIONS

def test_decision_one_and_zero():
    assert sense.decision(search_wave(0.0, VDD, VDD), VDD) is True
    assert sense.decision(search_wave(VDD, 0.0, 0.0), VDD) is False


@pytest.mark.parametrize("set_end, reset_end, q_end", [(0.5, 0.7, VDD), (0.57, 0.49, 0.0)])
def test_balanced_decision(set_end, reset_end, q_end):
    with pytest.raises(sense.Balanced, match="did not resolve"):
        sense.decision(search_wave(set_end, reset_end, q_end), VDD)


@pytest.mark.parametrize("set_end, reset_end, q_end", [(0.0, 0.0, VDD), (VDD, VDD, 0.0), (0.0, 0.6, VDD),
                                                       (0.6, VDD, 0.0)])
def test_unresolved_decision_fails(set_end, reset_end, q_end):
    with pytest.raises(sense.BenchError, match=f"SET_N at {set_end:.3f} V and RESET_N at {reset_end:.3f} V") as caught:
        sense.decision(search_wave(set_end, reset_end, q_end), VDD)
    assert not isinstance(caught.value, sense.Balanced)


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
    wave = sense.read_wrdata(CASES / "sense_read_macro.txt")
    assert set(wave) == {"time", *sense.VECTORS}
    assert wave["v(vdd)"][0] == pytest.approx(VDD)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "no waveform"),
    (lambda lines: [lines[0].replace("v(xdut.xcol0.blb)", "v(xdut.xcol0.blx)")] + lines[1:],
     "lacks v\\(xdut.xcol0.blb\\)"),
    (lambda lines: lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:], "line 6"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], "line 6"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "nan")] + lines[6:], "line 6"),
    (lambda lines: [lines[0], lines[2], lines[1]] + lines[3:], "backwards"),
])
def test_garbled_wrdata_fails(tmp_path, change, message):
    lines = (CASES / "sense_read_macro.txt").read_text().splitlines()
    path = tmp_path / "read.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(sense.BenchError, match=message):
        sense.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(sense.BenchError, match="cannot read"):
        sense.read_wrdata(tmp_path / "absent.txt")


# NETLISTS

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
    assert devices == [("x1", "sg13_lv_nmos"), ("x2", "sg13_lv_nmos"), ("x3", "sg13_lv_pmos")]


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
    assert ("xsa.xin_ref", "sg13_lv_nmos") in devices
    assert ("xsa.xpl_set", "sg13_lv_pmos") in devices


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
    assert sense.drawn_names("xcol", [("x2", "sg13_lv_nmos")]) == [
        "@n.xcol.x2.nsg13_lv_nmos[w]", "@n.xcol.x2.nsg13_lv_nmos[l]",
        "@n.xcol.x2.nsg13_lv_nmos[delvto]", "@n.xcol.x2.nsg13_lv_nmos[factuo]"]
    assert sense.drawn_names("xdut.xcol1", [("xsa.xin_ref", "sg13_lv_nmos")])[2] == \
        "@n.xdut.xcol1.xsa.xin_ref.nsg13_lv_nmos[delvto]"


class PrintingSpice:
    def __init__(self, printed):
        self.printed = printed

    def run(self, *commands):
        return self.printed


def test_drawn_values_are_read_in_order():
    names = sense.drawn_names("xdut.xcol0", DEVICES[:1])
    printed = [f"{name} = {index + 1}.5e-03" for index, name in enumerate(names)]
    values = sense.read_drawn(PrintingSpice(["ngspice 12 -> print", *reversed(printed)]), "xdut.xcol0", DEVICES[:1])
    assert values == pytest.approx([1.5e-3, 2.5e-3, 3.5e-3, 4.5e-3])


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "no value of @n.xdut.xcol0.x2.nsg13_lv_nmos\\[factuo\\]"),
    (lambda lines: lines[:1] + [lines[1].replace("e-03", "x-03")] + lines[2:], "printed '@n.xdut.xcol0.x2"),
    (lambda lines: [], "no value"),
])
def test_garbled_drawn_values_fail(change, message):
    names = sense.drawn_names("xdut.xcol0", DEVICES[:1])
    printed = [f"{name} = {index + 1}.5e-03" for index, name in enumerate(names)]
    with pytest.raises(sense.BenchError, match=message):
        sense.read_drawn(PrintingSpice(change(printed)), "xdut.xcol0", DEVICES[:1])


def test_drawn_values_of_another_column_are_not_taken():
    printed = [f"{name} = 1.0" for name in sense.drawn_names("xdut.xcol1", DEVICES[:1])]
    with pytest.raises(sense.BenchError, match="no value of @n.xdut.xcol0"):
        sense.read_drawn(PrintingSpice(printed), "xdut.xcol0", DEVICES[:1])


# WHOLE BENCH ON A MODEL OF THE SIMULATOR

SEARCH_NAMES = sense.drawn_names("xcol", DEVICES)


class FakeSpice:
    """Serves read_wave from the read deck. The search deck is a comparator with a threshold per stored
    value, 50 mV higher unless it holds the draw of that polarity's scored column, which reset undoes."""

    def __init__(self, thresholds, wrong_read=None, deaf=False, swapped_data=False, read_file=None):
        self.thresholds, self.wrong_read, self.deaf = thresholds, wrong_read, deaf
        self.swapped_data, self.read_file = swapped_data, read_file
        self.decks, self.sources, self.common_modes, self.enables = [], {}, [], []
        self.untils, self.max_steps, self.commands = [], [], []

    def open(self, deck):
        self.decks.append(Path(deck).name)
        self.searching = Path(deck).name == "sense_search.sp"
        self.stored = True
        if self.searching:
            self.drawn = {name: 100.0 + index for index, name in enumerate(SEARCH_NAMES)}
        else:
            self.drawn = dict(READ_DRAW)
        return self

    def run(self, *commands):
        output = []
        for command in commands:
            self.commands.append((self.decks[-1], command))
            if command == "alterparam stored=0":
                self.stored = False
            elif command == "reset":
                stored = self.stored
                self.open(self.decks.pop())
                self.stored = stored
            elif command.startswith("print "):
                output += [f"{name} = {self.drawn[name]:.10e}" for name in command.split()[1:] if name in self.drawn]
            elif match := re.fullmatch(r"alter (@n\S+) = (\S+)", command):
                if not self.deaf:
                    self.drawn[match[1]] = float(match[2])
            elif command.startswith("alter @vfsae"):
                self.enables.append(command)
            elif match := re.fullmatch(r"alter (vfblb?) dc = (\S+)", command):
                self.sources[match[1]] = float(match[2])
        return output

    def transient(self, step, stop, name, vectors=sense.VECTORS, until=None, max_step=None):
        self.untils.append(until)
        self.max_steps.append(max_step)
        if not self.searching:
            assert vectors == sense.VECTORS
            if self.read_file:
                return sense.read_wrdata(self.read_file, names=vectors)
            one, zero = (0.2, 0.6, (VDD, 0.0, VDD)), (0.6, 0.0, (0.0, VDD, 0.0))
            if self.wrong_read == "one":
                one = (0.2, 0.6, (VDD, 0.0, 0.0))
            if self.wrong_read == "zero":
                zero = (0.6, 0.0, (0.0, VDD, VDD))
            wave = read_wave(one, zero)
            if self.swapped_data:
                wave.update(cells(wave["time"], False, ONE))
            return wave
        self.common_modes.append((self.sources["vfbl"] + self.sources["vfblb"]) / 2)
        column = sense.COLUMNS[self.stored]
        expected = [READ_DRAW[name] for name in sense.drawn_names(f"xdut.xcol{column}", DEVICES)]
        held = [self.drawn[name] for name in SEARCH_NAMES]
        threshold = self.thresholds[self.stored] + (0 if held == expected else 0.05)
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

    # each search sits at its own column's common mode and ramps the enable at the read's slope
    steps = sense.SEARCH_STEPS
    assert spice.common_modes[:steps] == pytest.approx([VDD - 0.100] * steps, abs=1e-6)
    assert spice.common_modes[steps:] == pytest.approx([VDD - 0.075] * steps, abs=1e-6)
    assert len(spice.common_modes) == 2 * steps
    assert all("2e-10 0 3e-10 1.2 " in enable for enable in spice.enables)
    assert spice.decks == ["sense.sp", "sense_search.sp"]

    # one read, which ends once both scored Q have passed 90 % of their swing after the scored edge
    assert spice.untils == ["v(mark) > 0.5 when v(q0) > 1.08 when v(q1) < 0.12"] + [None] * 2 * steps
    assert spice.max_steps[0] == sense.READ_MAX_STEP
    read_commands = [command for deck, command in spice.commands if deck == "sense.sp"]
    assert not any(command.startswith(("reset", "alterparam", "alter")) for command in read_commands)


def test_bench_fails_when_the_search_keeps_its_own_draw(tmp_path, monkeypatch):
    fake_bench(monkeypatch, FakeSpice({True: 0.007, False: -0.004}, deaf=True))
    with pytest.raises(sense.BenchError, match="in the search, not"):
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
    assert values["split_zero_mv"] == pytest.approx(150.0, abs=0.01)


@pytest.mark.parametrize("polarity, message", [("one", "Q0 ended .* in the read of a one in column 0"),
                                              ("zero", "Q1 ended .* in the read of a zero in column 1")])
def test_bench_fails_on_a_wrong_read(tmp_path, monkeypatch, capsys, polarity, message):
    fake_bench(monkeypatch, FakeSpice({True: 0.007, False: -0.004}, wrong_read=polarity))
    monkeypatch.setattr(sense, "settings", lambda environment: (tmp_path, "header", "netlist", VDD))
    assert sense.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err)


def test_bench_fails_on_the_wrong_stored_data(tmp_path, monkeypatch):
    fake_bench(monkeypatch, FakeSpice({True: 0.007, False: -0.004}, swapped_data=True))
    message = r"v\(xdut.xcol0.xc5.qb\) started at 1.200 V, not 0.000 V, in the read of a one in column 0"
    with pytest.raises(sense.BenchError, match=message):
        sense.simulate(tmp_path, "header", "netlist", VDD)


def write_read(path, change=lambda lines: lines):
    wave = read_wave()
    names = ["time", *sense.VECTORS]
    lines = [" ".join(names)] + [" ".join(f"{wave[name][index]:.8e}" for name in names)
                                 for index in range(len(wave["time"]))]
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_bench_reads_from_wrdata(tmp_path, monkeypatch):
    spice = FakeSpice({True: 0.007, False: -0.004}, read_file=write_read(tmp_path / "read.txt"))
    fake_bench(monkeypatch, spice)
    figures = dict(sense.simulate(tmp_path, "header", "netlist", VDD))
    assert figures["split_one_mv"] == pytest.approx(0.100, abs=1e-6)
    assert figures["split_zero_mv"] == pytest.approx(0.150, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:2], "no waveform"),
    (lambda lines: [lines[0].replace("v(xdut.xcol1.xc12.q)", "v(xdut.xcol1.xc12.x)")] + lines[1:],
     r"lacks v\(xdut.xcol1.xc12.q\)"),
    (lambda lines: lines[:900] + [lines[900].replace("e+00", "x+00", 1)] + lines[901:], "line 901"),
])
def test_bench_fails_on_a_garbled_read(tmp_path, monkeypatch, change, message):
    spice = FakeSpice({True: 0.007, False: -0.004}, read_file=write_read(tmp_path / "read.txt", change))
    fake_bench(monkeypatch, spice)
    with pytest.raises(sense.BenchError, match=message):
        sense.simulate(tmp_path, "header", "netlist", VDD)


def test_bench_fails_on_a_missing_read(tmp_path, monkeypatch):
    fake_bench(monkeypatch, FakeSpice({True: 0.007, False: -0.004}, read_file=tmp_path / "absent.txt"))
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

host_spec = importlib.util.spec_from_file_location("host", ROOT / "benches" / "host.py")
host = importlib.util.module_from_spec(host_spec)
host_spec.loader.exec_module(host)


def test_deck_and_bench_agree():
    assert (host.SENSE_ROW, host.SENSE_WORD) == (sense.ROW, sense.WORD)
    assert host.SENSE_COLUMNS == {"one": sense.COLUMNS[True], "zero": sense.COLUMNS[False]}
    assert (host.SENSE_WORD >> sense.COLUMNS[True]) & 1 == 1
    assert (host.SENSE_WORD >> sense.COLUMNS[False]) & 1 == 0
    assert tuple(host.sense_saves()) == sense.VECTORS
    assert sense.TEMPLATE.read_text() == host.sense_deck()
    # the scored edge lies one period after the read of row 6, inside the read's stop
    assert host.SENSE_EDGE + host.PERIOD + 3e-9 < sense.READ_STOP


def holds(deck):
    """Held node of every hold source of a read deck."""
    found = {}
    for line in deck.splitlines():
        match = re.fullmatch(r"BH\S+ (\S+) 0 I=1e10\*\(1-u\(time\)\)\*v\((\S+)\)", line)
        if match:
            assert match[1] == match[2]
            found[match[1]] = line
    return found


@pytest.mark.parametrize("netlist, cell, latch, included", [
    ("sense_column.spice", "xdut.xcol{}.xc{}_{}", "xdut.xcol{}.xsa_{}", False),
    ("kit_two_cells.spice", "xdut.xcol{}.xc{}.{}", "xdut.xcol{}.xsa.{}", True)])
def test_read_deck(tmp_path, netlist, cell, latch, included):
    path, probe = sense.write_deck(tmp_path, "/kit/header.spice", CASES / netlist)
    deck = path.read_text()
    lines = deck.splitlines()
    assert ".include /kit/header.spice" in lines
    assert f".include {CASES / netlist}" in lines
    assert (f".include {sense.COLUMN}" in lines) == included
    assert f".include {sense.STDCELL}" in lines
    assert f".include {ROOT}/cells/pirstandbyram.spice" in lines
    # the control logic is the deck's own stand-in, whose ports carry the top level's nets of sram_ctrl
    assert not any("build/logic" in line for line in lines)
    stand_in = next(index for index, line in enumerate(lines) if line.startswith(".subckt sram_ctrl "))
    ports = (lines[stand_in] + " " + lines[stand_in + 1][1:]).split()[2:]
    control = next(line for line in (ROOT / "cells" / "pirstandbyram.spice").read_text().splitlines()
                   if line.startswith("XCTL "))
    assert ports == control.split()[1:-1]

    # the low node of every cell and latch, row 5 at 5555 and every other row at AAAA
    expected = set()
    for column in range(16):
        for row in range(16):
            one = (0x5555 if row == 5 else 0xAAAA) >> column & 1
            expected.add(cell.format(column, row, "qb" if one else "q"))
        expected.add(latch.format(column, "latch_n" if 0x5555 >> column & 1 else "latch"))
    assert set(holds(deck)) == expected

    # every vector that the bench reads is saved
    saved = " ".join(line for line in lines if line.startswith((".save", "+ v(")))
    for vector in sense.VECTORS:
        assert probe(vector) in saved.split()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_hold_sets_the_node_and_lets_go(tmp_path):
    # the deck's own hold on a 1 pF node pulled to 0.6 V through 1 kohm
    line = next(iter(holds(sense.TEMPLATE.read_text()).values()))
    node = line.split()[1]
    hold = line.replace(node, "a")
    (tmp_path / "hold.sp").write_text("\n".join([
        "hold", "VMID MID 0 0.6", hold, "CA a 0 1p", "RA a MID 1k", ".end"]) + "\n")
    spice = sense.Ngspice(tmp_path / "hold.sp", tmp_path, tmp_path / "ngspice.log")
    try:
        spice.run("set wr_singlescale", "set wr_vecnames", "set numdgt=8")
        wave = spice.transient(5e-12, 1e-9, "hold.txt", vectors=("v(a)",))
        assert wave["v(a)"][0] == pytest.approx(0.0, abs=1e-3)
        # let go at the first step, so the node rises towards 0.6 V with 1 ns
        assert np.interp(1e-9, wave["time"], wave["v(a)"]) == pytest.approx(0.6 * (1 - 1 / np.e), abs=2e-3)
    finally:
        spice.close()


# EXTRACTED COLUMN

@pytest.mark.parametrize("schematic, extracted", [
    (".ic v(xcol.xc5.q)={vdd}", ".ic v(xcol.xc5_q)={vdd}"),
    ("v(xcol.xsa.set_n) v(xcol.bl)", "v(xcol.xsa_set_n) v(xcol.bl)"),
    ("BH0_5 xdut.xcol0.xc5.qb 0 I=1e10*(1-u(time))*v(xdut.xcol0.xc5.qb)",
     "BH0_5 xdut.xcol0.xc5_qb 0 I=1e10*(1-u(time))*v(xdut.xcol0.xc5_qb)"),
    ("v(xdut.xcol15.xsa.latch_n) v(xdut.xcol1.bl) v(xdut.sae)", "v(xdut.xcol15.xsa_latch_n) v(xdut.xcol1.bl) v(xdut.sae)"),
    ("RFBL xcol.bl FBL 1e12", "RFBL xcol.bl FBL 1e12"),
    ("XCOL 0 WL5 column", "XCOL 0 WL5 column"),
])
def test_flat_names(schematic, extracted):
    assert sense.flat_names(schematic) == extracted
