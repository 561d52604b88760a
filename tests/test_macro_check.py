import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import host  # noqa: E402
import macro_check  # noqa: E402

VDD = 1.2


def write_samples(folder, schedule, flips=(), drop=(), level=None):
    lines = []
    for name, index, _, expected in schedule.reads():
        for bit in range(host.BITS):
            key = (name, index, bit)
            if key in drop:
                continue
            value = (expected >> bit) & 1
            if key in flips:
                value ^= 1
            volts = level if level is not None and key in flips else value * VDD
            lines.append(f"{name} {index} {bit} {volts}")
    (folder / "q_samples.txt").write_text("\n".join(lines) + "\n")


def pattern_folder(tmp_path, drift="0.5", offset="3", wake="34.5", **samples):
    write_samples(tmp_path, host.pattern_host(), **samples)
    (tmp_path / "sleep.txt").write_text(f"{drift} {offset} 0.52\n")
    (tmp_path / "wake.txt").write_text(f"{wake}\n")
    return tmp_path


# KNOWN ANSWERS

def test_clean_pattern_has_no_errors(tmp_path):
    result = macro_check.pattern(pattern_folder(tmp_path), VDD)
    assert result["errors"] == 0
    assert result["wake_ns"] == pytest.approx(34.5)
    assert result["sleep_settled"] == 1


def test_bit_count_of_the_pattern():
    reads = host.pattern_host().reads()
    assert len(reads) * host.BITS == 1024
    assert {name for name, *_ in reads} == set(host.PASSES)


def test_flipped_bits_land_in_their_pass(tmp_path):
    flips = {("checker", 3, 7), ("inverse", 15, 0), ("inverse", 2, 9)}
    result = macro_check.pattern(pattern_folder(tmp_path, flips=flips), VDD)
    assert result["errors"] == 3
    assert result["errors_checker"] == 1
    assert result["errors_inverse"] == 2
    assert result["errors_unique"] == 0


def test_missing_and_undecided_bits_are_errors(tmp_path):
    folder = pattern_folder(tmp_path, drop={("wake", 0, 0)})
    assert macro_check.pattern(folder, VDD)["errors_wake"] == 1
    folder = pattern_folder(tmp_path, flips={("unique", 1, 1)}, level=0.5 * VDD)
    assert macro_check.pattern(folder, VDD)["errors_unique"] == 1


def test_unique_words_catch_a_lost_address_bit():
    words = [host.unique(word) for word in range(host.WORDS)]
    assert len(set(words)) == host.WORDS
    for bit in range(4):
        aliased = [host.unique(word & ~(1 << bit)) for word in range(host.WORDS)]
        assert aliased != words


def test_unsettled_sleep_fails_the_wake_pass(tmp_path):
    result = macro_check.pattern(pattern_folder(tmp_path, drift="2.5"), VDD)
    assert result["errors_wake"] == 256 and result["wake_ns"] == macro_check.UNMEASURED
    result = macro_check.pattern(pattern_folder(tmp_path, offset="25"), VDD)
    assert result["sleep_settled"] == 0 and result["errors"] == 256


def test_read_bench_figures(tmp_path):
    write_samples(tmp_path, host.read_host())
    (tmp_path / "read.txt").write_text("3.1 0.8\n")
    result = macro_check.read(tmp_path, VDD)
    assert result == {"access_ns": 3.1, "wwl_to_precharge_ns": 0.8, "errors": 0}
    write_samples(tmp_path, host.read_host(), flips={("one", 0, 4)})
    assert macro_check.read(tmp_path, VDD)["access_ns"] == macro_check.UNMEASURED


def test_power_bench_figures(tmp_path):
    write_samples(tmp_path, host.power_host())
    (tmp_path / "power.txt").write_text("150 90 60\n")
    assert macro_check.power(tmp_path, VDD)["active_uw"] == 150


# BAD INPUTS

def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert macro_check.main(["pattern", str(tmp_path)]) == 1


def test_garbled_sample_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    folder = pattern_folder(tmp_path)
    with open(folder / "q_samples.txt", "a") as handle:
        handle.write("wake 3 x 1.2\n")
    assert macro_check.main(["pattern", str(folder)]) == 1


def test_short_sleep_file_fails(tmp_path, monkeypatch):
    folder = pattern_folder(tmp_path)
    (folder / "sleep.txt").write_text("0.5 3\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert macro_check.main(["pattern", str(folder)]) == 1
    (folder / "sleep.txt").write_text("0.5 3 0.52\n")
    assert macro_check.main(["pattern", str(folder)]) == 0
