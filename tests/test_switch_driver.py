import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
CASE = ROOT / "tests" / "cases" / "switch_driver_ss_cold.log"

spec = importlib.util.spec_from_file_location("switch_driver_tool", ROOT / "tools" / "switch_driver.py")
tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tool)
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def figures():
    return tool.read_figures(CASE.read_text())


# RUN LOG

def test_known_run():
    found = tool.judge(figures())
    assert found["entry_ns"] == pytest.approx(3.28093)
    assert found["wake_slp_ns"] == pytest.approx(0.796994)
    assert found["wake_slp_n_ns"] == pytest.approx(0.855471)
    assert found["standby_na"] == pytest.approx(0.00354724)  # sign turned to the current drawn from VDDA
    assert found["vdda_level"] == pytest.approx(1.08)


def test_missing_figure_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("wake_slp_n_ns"))
    with pytest.raises(tool.DriverError, match="wake_slp_n_ns"):
        tool.read_figures(text)


def test_failed_measure_fails():
    # ngspice echoes an empty value when the measure behind it found nothing
    text = CASE.read_text().replace("wake_slp_ns = 0.796994", "wake_slp_ns = ")
    with pytest.raises(tool.DriverError, match="not a number"):
        tool.read_figures(text)


def test_figure_printed_twice_fails():
    with pytest.raises(tool.DriverError, match="twice"):
        tool.read_figures(CASE.read_text() + "entry_ns = 3.1\n")


def test_empty_log_fails():
    with pytest.raises(tool.DriverError, match="not printed"):
        tool.read_figures("")


def test_unsettled_standby_fails():
    found = figures()
    found["standby_early_na"] = 1.05 * found["standby_na"]
    with pytest.raises(tool.DriverError, match="settled"):
        tool.judge(found)


def test_outputs_off_their_rails_fail():
    found = figures()
    found["slp_standby"] = 0.5
    with pytest.raises(tool.DriverError, match="standby"):
        tool.judge(found)
    found = figures()
    found["slp_n_standby"] = 0.2
    with pytest.raises(tool.DriverError, match="standby"):
        tool.judge(found)


def test_negative_edge_fails():
    found = figures()
    found["wake_slp_ns"] = -0.8
    with pytest.raises(tool.DriverError, match="wake_slp_ns"):
        tool.judge(found)


# RUN FOLDERS AND TABLES

def write_run(folder, name, text):
    run = folder / "spec" / "switch_driver" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_collect(tmp_path):
    write_run(tmp_path, "ss_cold_vdd_ratio_1.0", CASE.read_text())
    write_run(tmp_path, "ss_cold_vdd_ratio_0.9", CASE.read_text().replace("entry_ns = 3.28093", "entry_ns = 3.5"))
    runs = tool.collect(tmp_path)
    assert sorted(runs) == [("ss_cold", 0.9), ("ss_cold", 1.0)]
    assert runs[("ss_cold", 0.9)]["entry_ns"] == pytest.approx(3.5)
    assert runs[("ss_cold", 1.0)]["entry_ns"] == pytest.approx(3.28093)


def test_collect_names_the_bad_log(tmp_path):
    write_run(tmp_path, "ss_cold_vdd_ratio_1.0", "garbled\n")
    with pytest.raises(tool.DriverError, match="ss_cold_vdd_ratio_1.0"):
        tool.collect(tmp_path)


def test_collect_without_runs_fails(tmp_path):
    with pytest.raises(tool.DriverError, match="no run"):
        tool.collect(tmp_path)


def test_record_table():
    found = figures()
    runs = {(corner, ratio): found for corner in ("tt", "ff_hot", "ss_cold") for ratio in (0.9, 1.0, 1.1)}
    lines = tool.record_table(runs)
    assert "| VDDA current in standby, tt | 0.00355 nA (0.0139 pA/bit) |" in lines
    assert "| wake at ss_cold, SLP_N rises | 0.855 ns |" in lines
    assert "| sleep entry at ss_cold, SLP rises | 3.28 ns |" in lines
    del runs[("ff_hot", 1.1)]
    with pytest.raises(tool.DriverError, match="ff_hot"):
        tool.record_table(runs)


# DECK

def test_deck_load_is_sixteen_main_switches():
    deck = (ROOT / "benches" / "switch_driver.sp").read_text().splitlines()
    loads = sorted(line.split()[1:] for line in deck if line.startswith(("XLSLP ", "XLSLPN ")))
    expected = sorted(line.split()[1:] for line in bench.switch_gates(16, "VDDL").splitlines())
    assert len(loads) == 2
    assert loads == expected
