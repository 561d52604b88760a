import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tables = load("datasheet_tables", "tools/datasheet_tables.py")
report = load("model_report", "tools/model_report.py")


def write_samples(spec, bench, corner, name, values, log="post.log"):
    for index, value in enumerate(values, 1):
        folder = spec / bench / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / log).write_text(f"{name} = {value}\n")


# DATASHEET TABLES

def test_sample_statistics(tmp_path):
    write_samples(tmp_path, "hold", "tt", "snm_mv", [100, 120, 140])
    mean, sigma, count = tables.samples(tmp_path, "hold", "tt", "snm_mv")
    assert (mean, sigma, count) == (pytest.approx(120.0), pytest.approx(20.0), 3)


def test_sample_without_its_figure_fails(tmp_path):
    write_samples(tmp_path, "hold", "tt", "snm_mv", [100, 120])
    (tmp_path / "hold" / "tt_sample_2" / "post.log").write_text("snm_mv = broken\n")
    with pytest.raises(tables.TableError):
        tables.samples(tmp_path, "hold", "tt", "snm_mv")


def test_missing_run_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.nominal(tmp_path, "pattern", "tt")


# MODEL REPORT

def test_sense_samples_and_failure(tmp_path):
    for index, offset in enumerate((10.0, 30.0), 1):
        folder = tmp_path / "sense" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"split_one_mv = 80\nsplit_zero_mv = 60\noffset_one_mv = {offset}\noffset_zero_mv = {-offset}\n")
    samples = report.sense_samples(tmp_path, "tt")
    assert [sample["offset_one_mv"] for sample in samples] == [10.0, 30.0]
    mean, sigma = report.mean_sigma([sample["offset_one_mv"] for sample in samples])
    assert (mean, sigma) == (pytest.approx(20.0), pytest.approx(math.sqrt(200.0)))
    (tmp_path / "sense" / "tt_sample_2" / "command.log").write_text("split_one_mv = 80\n")
    with pytest.raises(report.ReportError):
        report.sense_samples(tmp_path, "tt")


def test_hold_margins_skip_voltages_that_lost_data():
    rows = [{"corner": "tt", "cell_v": "0.2", "not_held": "3", "snm_mean_mv": "nan", "snm_sigma_mv": "nan"},
            {"corner": "tt", "cell_v": "0.3", "not_held": "0", "snm_mean_mv": "30", "snm_sigma_mv": "10"},
            {"corner": "tt", "cell_v": "0.4", "not_held": "0", "snm_mean_mv": "60", "snm_sigma_mv": "10"}]
    margin = report.hold_margins(rows)["tt"]
    assert margin.cell_failure(0.3) == pytest.approx(1.3499e-3, rel=1e-3)
    with pytest.raises(ValueError):
        margin.cell_failure(0.25)
