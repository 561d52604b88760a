import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import column, devices, energy, failure  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
spec = importlib.util.spec_from_file_location("hold_sweep", ROOT / "tools" / "hold_sweep.py")
hold_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hold_sweep)

SHAPE = (len(devices.GATE_GRID), len(devices.DRAIN_GRID), len(devices.BODY_GRID))
THERMAL = 0.0259  # V at 27 C


# HELPERS

def subthreshold_table(polarity, leak=1e-12, slope=1.5, dibl=0.1, body=0.2):
    """A device whose drain current is leak * exp((Vgs + dibl Vds - body Vsb) / (slope kT/q)) (1 - exp(-Vds kT/q))."""
    vgs, vds, vsb = np.meshgrid(devices.GATE_GRID, devices.DRAIN_GRID, devices.BODY_GRID, indexing="ij")
    drain = leak * np.exp((vgs + dibl * vds - body * vsb) / (slope * THERMAL)) * (1 - np.exp(-vds / THERMAL))
    return devices.DeviceTable(polarity, drain, np.zeros(SHAPE), np.zeros(SHAPE))


def resistor_table(polarity, conductance):
    """A device that conducts conductance * Vds whatever its gate and body."""
    _, vds, _ = np.meshgrid(devices.GATE_GRID, devices.DRAIN_GRID, devices.BODY_GRID, indexing="ij")
    return devices.DeviceTable(polarity, conductance * vds, np.zeros(SHAPE), np.zeros(SHAPE))


# DEVICE TABLES

def test_exponential_current_between_grid_points():
    table = subthreshold_table(1)
    vgs, vds, vsb = 0.023, 0.61, 0.27  # off every grid point
    expected = 1e-12 * math.exp((vgs + 0.1 * vds - 0.2 * vsb) / (1.5 * THERMAL)) * (1 - math.exp(-vds / THERMAL))
    current = table.currents(drain=vds + 0.3, gate=vgs + 0.3, source=0.3, bulk=0.3 - vsb)
    assert current["drain"] == pytest.approx(expected, rel=2e-3)
    assert current["source"] == pytest.approx(-expected, rel=2e-3)


def test_drain_and_source_swap():
    table = subthreshold_table(1)
    forward = table.currents(drain=0.8, gate=0.0, source=0.2, bulk=0.0)
    reverse = table.currents(drain=0.2, gate=0.0, source=0.8, bulk=0.0)
    # the lower terminal acts as the source, so the current only changes direction
    assert forward["drain"] > 0 and reverse["drain"] < 0
    assert reverse["drain"] == pytest.approx(-forward["drain"])
    assert reverse["source"] == pytest.approx(forward["drain"])


def test_p_channel_sign():
    table = subthreshold_table(-1)
    current = table.currents(drain=0.3, gate=1.2, source=1.2, bulk=1.2)
    assert current["drain"] < 0  # current leaves the drain of a p-channel device
    assert current["source"] == pytest.approx(-current["drain"])


def test_bias_outside_table_fails():
    with pytest.raises(devices.TableError):
        subthreshold_table(1).currents(drain=2.0, gate=0.0, source=0.0, bulk=0.0)


def test_garbled_table_fails():
    with pytest.raises(devices.TableError):
        devices.DeviceTable(1, np.zeros((3, 3, 3)), np.zeros(SHAPE), np.zeros(SHAPE))
    drain = np.zeros(SHAPE)
    drain[1, 1, 1] = math.nan
    with pytest.raises(devices.TableError):
        devices.DeviceTable(1, drain, np.zeros(SHAPE), np.zeros(SHAPE))


# CURRENT BALANCE

NETLIST = """* two rails, each held by a switch to its supply, and one leaking path between them
.subckt column VDD VDDA VSS SLP SLP_N
XUP VDDA VDDA vddc VSS sg13_lv_nmos w=1u l=1u
XCELL vddc VSS vssc VSS sg13_lv_nmos w=2u l=1u
XLO vssc VSS VSS VSS sg13_lv_nmos w=3u l=1u
.ends
"""


def balance(up, cell, low):
    ports, parts = column.read_column(NETLIST)
    tables = {"l=1u w=1u": up, "l=1u w=2u": cell, "l=1u w=3u": low}
    return column.Column(parts, tables, (0,) * column.ROWS, 1.2)


def test_read_column():
    ports, parts = column.read_column(NETLIST)
    assert ports == ["VDD", "VDDA", "VSS", "SLP", "SLP_N"]
    assert [part.parameters for part in parts] == ["l=1u w=1u", "l=1u w=2u", "l=1u w=3u"]
    with pytest.raises(column.ColumnError):
        column.read_column(NETLIST.replace("column", "other"))
    with pytest.raises(column.ColumnError):
        column.read_column(".subckt column A B\n.ends\n")


def test_three_resistors_divide():
    # 1, 2 and 3 uS in series from 1.2 V carry 654.5 nA, so VDDC is 0.5455 V and VSSC 0.2182 V.
    # The tables interpolate the logarithm of a current, which is exact for an exponential and
    # reads a linear current about 1 % low between grid points.
    model = balance(resistor_table(1, 1e-6), resistor_table(1, 2e-6), resistor_table(1, 3e-6))
    vddc, vssc = model.solve(tolerance=1e-7)
    assert vddc == pytest.approx(0.5455, abs=3e-3)
    assert vssc == pytest.approx(0.2182, abs=3e-3)
    leak, drawn = model.leakage_per_bit(vddc, vssc)
    assert leak == pytest.approx(654.5e-9 / column.ROWS, rel=0.02)


def test_stronger_switch_lifts_its_rail():
    # unequal switches in both orders: the stronger one holds its rail nearer its supply
    weak_up = balance(resistor_table(1, 1e-6), resistor_table(1, 2e-6), resistor_table(1, 4e-6)).solve()
    weak_low = balance(resistor_table(1, 4e-6), resistor_table(1, 2e-6), resistor_table(1, 1e-6)).solve()
    assert 1.2 - weak_up[0] > 1.2 - weak_low[0]
    assert weak_low[1] > weak_up[1]
    assert weak_up[0] == pytest.approx(1.2 - weak_low[1], abs=1e-4)


def test_unknown_net_on_a_rail_fails():
    ports, parts = column.read_column(NETLIST.replace("XCELL vddc VSS", "XCELL vddc MYSTERY"))
    with pytest.raises(column.ColumnError):
        column.Column(parts, {}, (0,) * column.ROWS, 1.2)


def test_missing_table_fails():
    ports, parts = column.read_column(NETLIST)
    with pytest.raises(column.ColumnError):
        column.Column(parts, {"l=1u w=1u": resistor_table(1, 1e-6)}, (0,) * column.ROWS, 1.2)


# HOLD AND SENSE FAILURE

def test_normal_tail():
    assert failure.normal_tail(0.0) == pytest.approx(0.5)
    assert failure.normal_tail(3.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert failure.normal_tail(-3.0) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_hold_failure_at_three_sigma():
    # mean 30 mV and sigma 10 mV at 0.3 V: Q(3); at 0.4 V, 60 and 10 mV: Q(6)
    margin = failure.HoldMargin([(0.3, 30.0, 10.0), (0.4, 60.0, 10.0)])
    assert margin.cell_failure(0.3) == pytest.approx(1.3499e-3, rel=1e-3)
    assert margin.cell_failure(0.35) == pytest.approx(failure.normal_tail(4.5), rel=1e-6)
    assert margin.array_failure(0.3, bits=256) == pytest.approx(1 - (1 - 1.3499e-3) ** 256, rel=1e-3)
    with pytest.raises(ValueError):
        margin.cell_failure(0.5)
    with pytest.raises(ValueError):
        failure.HoldMargin([(0.3, 30.0, 0.0), (0.4, 60.0, 10.0)])


def test_read_failure_sides():
    # an offset of +10 mV works against a one: 40 mV of split leaves 3 sigma, and 5 sigma for a zero
    assert failure.read_failure(40, 10, 10, 1) == pytest.approx(failure.normal_tail(3.0))
    assert failure.read_failure(40, 10, 10, 0) == pytest.approx(failure.normal_tail(5.0))
    assert failure.read_failure(40, -10, 10, 0) == pytest.approx(failure.normal_tail(3.0))
    assert failure.read_failure(40, -10, 10, 1) == pytest.approx(failure.normal_tail(5.0))
    # a split sigma of 7.5 mV beside an offset sigma of 10 mV makes 12.5 mV, so 40 mV is 2.4 sigma
    assert failure.read_failure(40, 10, 10, 1, split_sigma=7.5) == pytest.approx(failure.normal_tail(2.4))
    with pytest.raises(ValueError):
        failure.read_failure(40, 0, 0, 1)
    with pytest.raises(ValueError):
        failure.read_failure(40, 0, 10, 2)


# ENERGY

def test_break_even():
    # 10 pJ of overhead saved at 100 nW: 100 us
    assert energy.break_even_time(10e-12, 150e-9, 50e-9) == pytest.approx(100e-6)
    with pytest.raises(ValueError):
        energy.break_even_time(10e-12, 50e-9, 150e-9)


def test_relative_error():
    assert energy.relative_error_pct(90, 100) == pytest.approx(10)
    assert energy.relative_error_pct(110, 100) == pytest.approx(10)
    with pytest.raises(ValueError):
        energy.relative_error_pct(1, 0)


# BENCH READERS

def test_figures_of():
    log = "vddc = 0.95\nvssc = 0.25 from= 0 to= 1\n"
    assert bench.figures_of(log, ("vddc", "vssc")) == {"vddc": 0.95, "vssc": 0.25}
    with pytest.raises(bench.BenchError):
        bench.figures_of(log, ("vddc", "ones"))
    with pytest.raises(bench.BenchError):
        bench.figures_of(log + "vddc = 0.9\n", ("vddc",))


def test_garbled_table_file_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep i(vd0)\n 0.1 oops\n")
    with pytest.raises(bench.BenchError):
        bench.read_tables(path, 1, [("sg13_lv_nmos", "w=1u")])
    path.write_text(" 0.1 0.2 0.3 0.4\n")
    with pytest.raises(bench.BenchError):
        bench.read_tables(path, 1, [("sg13_lv_nmos", "w=1u")])


def test_bench_without_settings_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout


# HOLD SWEEP

def test_hold_sweep(tmp_path):
    for volts, sample, text in ((0.3, 1, "snm_mv = 40\n"), (0.3, 2, "snm_mv = 60\n"),
                                (0.2, 1, "snm: row 0 ends 59 mV from its rail, so the operating point is not a held state\n"),
                                (0.2, 2, "snm_mv = 10\n")):
        folder = tmp_path / f"tt_vcell_{volts}_sample_{sample}"
        folder.mkdir()
        (folder / "post.log").write_text(text)
    groups = hold_sweep.collect(sorted(tmp_path.iterdir()))
    assert groups[("tt", 0.3)] == [40.0, 60.0]
    assert hold_sweep.statistics(groups[("tt", 0.3)]) == pytest.approx((50.0, math.sqrt(200.0)))
    assert groups[("tt", 0.2)].count(None) == 1
    (tmp_path / "tt_vcell_0.3_sample_2" / "post.log").write_text("snm_mv = forty\n")
    with pytest.raises(hold_sweep.SweepError):
        hold_sweep.collect(sorted(tmp_path.iterdir()))
    (tmp_path / "tt_vcell_0.3_sample_2" / "post.log").unlink()
    with pytest.raises(hold_sweep.SweepError):
        hold_sweep.collect(sorted(tmp_path.iterdir()))


# MODEL SWEEP

spec = importlib.util.spec_from_file_location("model_sweep", ROOT / "tools" / "model_sweep.py")
model_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_sweep)


def test_model_sweep_reads_every_figure():
    text = "".join(f"{name} = {index}.5\n" for index, name in enumerate(model_sweep.NAMES))
    assert model_sweep.read_figures(text) == [index + 0.5 for index in range(len(model_sweep.NAMES))]
    with pytest.raises(model_sweep.SweepError):
        model_sweep.read_figures(text.replace("break_even_us", "break_even"))
    with pytest.raises(model_sweep.SweepError):
        model_sweep.read_figures(text + "vddc = 1\n")


# SWITCH GATE LOAD

def test_switch_gates_scale_the_main_devices():
    lines = bench.switch_gates(15, "VOTHER").splitlines()
    assert lines == ["XGSLP_XMAIN VOTHER SLP VOTHER VOTHER sg13_lv_pmos w=30u l=0.4u ng=15",
                     "XGSLP_N_XMAIN 0 SLP_N 0 0 sg13_lv_nmos w=22.5u l=0.13u ng=15"]


def test_switch_gates_without_a_main_device_fail():
    upper = {"ports": ["VDDA", "VDDC", "SLP", "VSS"],
             "devices": [("XWEAK", ["VDDA", "VDDA", "VDDC", "VSS"], "sg13_lv_nmos", {"w": "0.15u", "l": "0.13u"})]}
    lower = {"ports": ["VSSC", "VSS", "SLP_N", "VDDA"],
             "devices": [("XMAIN", ["VSSC", "SLP_N", "VSS", "VSS"], "sg13_lv_nmos", {"w": "1.5u", "l": "0.13u"})]}
    with pytest.raises(bench.BenchError, match="svl_upper"):
        bench.switch_gates(15, "VOTHER", {"svl_upper": upper, "svl_lower": lower})
    with pytest.raises(bench.BenchError, match="svl_upper"):
        bench.switch_gates(15, "VOTHER", {"svl_lower": lower})


def test_model_decks_leave_no_token():
    for template in (bench.WAKE, bench.SEQUENCER):
        deck = bench.fill(template, header="h", netlist="n", stdcell="s", logic="l", vdd="1.2", vddc="1",
                          vssc="0.2", gates=bench.switch_gates(15, "VOTHER"))
        assert "@" not in deck
        assert "switch_driver" in deck
        buffers = [line.split() for line in deck.splitlines() if "sg13g2_buf" in line]
        assert not [fields for fields in buffers if {"SLP", "SLP_N", "SLPR", "SLP_NR"} & set(fields)]
