import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("accuracy", ROOT / "tools" / "accuracy.py")
accuracy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(accuracy)


def run_folder(root, bench, corner, access, release=0.56, delay=0.15, errors=0, extra=""):
    folder = root / f"{bench}_{corner}"
    log = folder / "spec" / bench / corner / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"access_ns = {access}\nwwl_to_precharge_ns = {release}\ngo_to_ckd_ns = {delay}\n"
                   f"errors = {errors}\n{extra}")
    return folder


def test_error_of_a_slow_setting_is_positive(tmp_path, capsys):
    ci = run_folder(tmp_path, "accuracy", "tt", 2.280, 0.562, 0.149)
    reference = run_folder(tmp_path, "accuracy_fine", "tt", 2.205, 0.548, 0.132)
    assert accuracy.main(["--ci", str(ci), "--reference", str(reference), "--corners", "tt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "tt,access_ns,2.2800,2.2050,75.0,3.4"
    assert lines[3] == "tt,go_to_ckd_ns,0.1490,0.1320,17.0,12.9"


def test_error_of_a_fast_setting_is_negative():
    table = accuracy.rows({"tt": {"access_ns": 2.0, "wwl_to_precharge_ns": 0.5, "go_to_ckd_ns": 0.1}},
                          {"tt": {"access_ns": 2.5, "wwl_to_precharge_ns": 0.5, "go_to_ckd_ns": 0.2}})
    assert table[0][4] == pytest.approx(-500) and table[0][5] == pytest.approx(-20)
    assert table[2][5] == pytest.approx(-50)


def test_missing_run_fails(tmp_path):
    ci = run_folder(tmp_path, "accuracy", "tt", 2.28)
    assert accuracy.main(["--ci", str(ci), "--reference", str(tmp_path / "none"), "--corners", "tt"]) == 1


def test_wrong_bits_fail(tmp_path):
    ci = run_folder(tmp_path, "accuracy", "tt", 1000, errors=3)
    reference = run_folder(tmp_path, "accuracy_fine", "tt", 2.2)
    assert accuracy.main(["--ci", str(ci), "--reference", str(reference), "--corners", "tt"]) == 1


def test_garbled_and_repeated_figures_fail():
    with pytest.raises(accuracy.RecordError, match="not printed"):
        accuracy.read_figures("access_ns = 2.2\nwwl_to_precharge_ns = x\ngo_to_ckd_ns = 0.1\nerrors = 0\n")
    with pytest.raises(accuracy.RecordError, match="twice"):
        accuracy.read_figures("access_ns = 2.2\naccess_ns = 2.3\nwwl_to_precharge_ns = 0.5\n"
                              "go_to_ckd_ns = 0.1\nerrors = 0\n")
