import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import host  # noqa: E402
import macro_check  # noqa: E402

VDD = 1.2


def write_samples(folder, schedule, flips=(), drop=(), level=None, stuck=()):
    """Samples of a macro that reads right, except flipped, dropped or stuck bits.

    A stuck bit is a read that never fired: Q still holds the previous read's value at the sample.
    """
    lines = []
    for read in schedule.reads():
        for bit in range(host.BITS):
            key = (read.name, read.index, bit)
            if key in drop:
                continue
            held = (read.previous >> bit) & 1
            value = (read.expected >> bit) & 1
            if key in flips:
                value ^= 1
            if key in stuck:
                value = held
            volts = level if level is not None and key in flips else value * VDD
            lines.append(f"{read.name} {read.index} {bit} {held * VDD} {volts}")
    (folder / "q_samples.txt").write_text("\n".join(lines) + "\n")


READ_FIGURES = "3.1 0.8 0.04 120.5 8.2 0.35 0.61 0.16 1.2\n"


def pattern_folder(tmp_path, drift="0.5", offset="3", wake="34.5", power="150 90 60", **samples):
    write_samples(tmp_path, host.pattern_host(), **samples)
    (tmp_path / "sleep.txt").write_text(f"{drift} {offset} 0.52\n")
    (tmp_path / "wake.txt").write_text(f"{wake}\n")
    (tmp_path / "read.txt").write_text(READ_FIGURES)
    (tmp_path / "power.txt").write_text(f"{power}\n")
    return tmp_path


# KNOWN ANSWERS

def test_clean_pattern_has_no_errors(tmp_path):
    result = macro_check.pattern(pattern_folder(tmp_path), VDD)
    assert result["errors"] == 0
    assert result["errors_checker"] == 0 and result["errors_inverse"] == 0
    assert result["errors_opposite"] == 0
    assert result["proven_bits"] == result["scored_bits"] == 528
    assert result["wake_ns"] == pytest.approx(34.5)
    assert result["sleep_settled"] == 1


def test_pattern_passes_and_bits():
    reads = host.pattern_host().reads()
    assert len(reads) * host.BITS == 528
    assert {read.name for read in reads} == set(host.PASSES)
    assert host.unproven_bits(host.pattern_host()) == 0


def test_every_scored_read_changes_every_q():
    for read in host.pattern_host().reads():
        assert read.changing == (1 << host.BITS) - 1, read


def test_first_read_after_wake_times_the_wake():
    schedule = host.pattern_host()
    wake = schedule.marks["wake"]
    first = [read for read in schedule.reads() if read.start > wake][0]
    assert first.edge - wake == pytest.approx(30e-9)
    assert first.name == "inverse" and first.index == 0


def test_flipped_bits_land_in_their_pass(tmp_path):
    flips = {("checker", 3, 7), ("inverse", 15, 0), ("inverse", 2, 9)}
    result = macro_check.pattern(pattern_folder(tmp_path, flips=flips), VDD)
    assert result["errors"] == 3
    assert result["errors_checker"] == 1
    assert result["errors_inverse"] == 2


def test_missing_and_undecided_bits_are_errors(tmp_path):
    folder = pattern_folder(tmp_path, drop={("inverse", 0, 0)})
    result = macro_check.pattern(folder, VDD)
    assert result["errors_inverse"] == 1 and result["proven_bits"] == 527 and result["errors"] == 2
    folder = pattern_folder(tmp_path, flips={("checker", 1, 1)}, level=0.5 * VDD)
    assert macro_check.pattern(folder, VDD)["errors_checker"] == 1


def test_read_that_never_fired_is_unproven(tmp_path):
    # the stuck bits still read right when Q happens to hold the expected value
    schedule = host.pattern_host()
    read = schedule.reads()[5]
    folder = tmp_path
    write_samples(folder, schedule, stuck={(read.name, read.index, bit) for bit in range(host.BITS)})
    (folder / "sleep.txt").write_text("0.5 3 0.52\n")
    (folder / "wake.txt").write_text("34.5\n")
    (folder / "read.txt").write_text(READ_FIGURES)
    (folder / "power.txt").write_text("150 90 60\n")
    result = macro_check.pattern(folder, VDD)
    assert result["errors_checker"] == 16
    lines = (folder / "q_samples.txt").read_text().splitlines()
    held_right = [line for line in lines if not line.startswith(f"{read.name} {read.index} ")]
    # a Q that held the expected value at the edge proves nothing, so it counts as an error
    fake = [f"{read.name} {read.index} {bit} {((read.expected >> bit) & 1) * VDD} {((read.expected >> bit) & 1) * VDD}"
            for bit in range(host.BITS)]
    (folder / "q_samples.txt").write_text("\n".join(held_right + fake) + "\n")
    result = macro_check.pattern(folder, VDD)
    assert result["errors_checker"] == 0
    assert result["proven_bits"] == 512 and result["errors"] == 16


def march_memory(schedule, alias):
    """Words read back by a macro whose decoder maps each address through alias, Q held between reads."""
    rows = {}
    q = schedule.power_up_q
    observed = []
    for cycle in schedule.cycles:
        if cycle.ce and cycle.we:
            rows[alias(cycle.address)] = cycle.data
        elif cycle.ce:
            q = rows.get(alias(cycle.address), q)
            if cycle.read[0]:
                observed.append((cycle.read[1], q))
    return observed


@pytest.mark.parametrize("bit", range(4))
@pytest.mark.parametrize("stuck", [0, 1])
def test_march_catches_a_stuck_address_bit(bit, stuck):
    def alias(address):
        return address | (1 << bit) if stuck else address & ~(1 << bit)
    observed = march_memory(host.pattern_host(), alias)
    assert any(expected != word for expected, word in observed)
    assert all(expected == word for expected, word in march_memory(host.pattern_host(), lambda address: address))


def test_unsettled_sleep_fails_the_inverse_pass(tmp_path):
    result = macro_check.pattern(pattern_folder(tmp_path, drift="2.5"), VDD)
    assert result["errors_inverse"] == 256 and result["wake_ns"] == macro_check.UNMEASURED
    result = macro_check.pattern(pattern_folder(tmp_path, offset="25"), VDD)
    assert result["sleep_settled"] == 0 and result["errors"] == 256


def test_pattern_read_figures(tmp_path):
    result = macro_check.pattern(pattern_folder(tmp_path), VDD)
    read = {name: result[name] for name in ("access_ns", "wwl_to_precharge_ns", "wlb_to_wl_ns", "vddc_droop_mv",
                                            "vssc_lift_mv", "vddc_droop_pct", "vssc_lift_pct",
                                            "precharge_to_wlb_ns", "sel_to_wl_ns", "go_to_ckd_ns",
                                            "idle_wordline_uv")}
    assert read == pytest.approx({"access_ns": 3.1, "wwl_to_precharge_ns": 0.8, "wlb_to_wl_ns": 0.04,
                                  "vddc_droop_mv": 120.5, "vssc_lift_mv": 8.2, "vddc_droop_pct": 10.041667,
                                  "vssc_lift_pct": 0.683333, "precharge_to_wlb_ns": 0.35, "sel_to_wl_ns": 0.61,
                                  "go_to_ckd_ns": 0.16, "idle_wordline_uv": 1.2})
    result = macro_check.pattern(pattern_folder(tmp_path, flips={("opposite", 0, 4)}), VDD)
    assert result["access_ns"] == macro_check.UNMEASURED and result["errors_opposite"] == 1


def test_pattern_power_is_printed_with_wrong_bits(tmp_path):
    result = macro_check.pattern(pattern_folder(tmp_path), VDD)
    assert (result["active_uw"], result["vdd_uw"], result["vdda_uw"]) == (150, 90, 60)
    result = macro_check.pattern(pattern_folder(tmp_path, power="180 100 80", stuck={("checker", 6, 9)}), VDD)
    assert result["errors"] == 1 and result["active_uw"] == 180
    assert macro_check.pattern(pattern_folder(tmp_path, power="0 0 0"), VDD)["active_uw"] == macro_check.UNMEASURED


def test_pattern_reads_after_a_write_of_the_opposite_data():
    schedule = host.pattern_host()
    (read,) = [read for read in schedule.reads() if read.name == "opposite"]
    before = [cycle for cycle in schedule.cycles if cycle.start == read.start - host.PERIOD][0]
    assert before.ce and before.we and before.data == read.expected ^ 0xFFFF
    after = [cycle for cycle in schedule.cycles if cycle.start == read.start + host.PERIOD][0]
    assert not after.ce and after.clock


def test_pattern_idle_cycles_follow_a_write_and_a_read():
    schedule = host.pattern_host()
    idle = [cycle for cycle, direction in host.go_edges(schedule.cycles) if direction == "fall"]
    before = {cycle.start: previous for previous, cycle in zip(schedule.cycles, schedule.cycles[1:])}
    kinds = {"write" if before[cycle.start].we else "read" for cycle in idle}
    assert kinds == {"write", "read"}


def test_pattern_rail_windows_stay_outside_the_sleep():
    schedule = host.pattern_host()
    (first, last), (after, end) = host.access_windows(schedule)
    assert first == schedule.accesses()[0].start
    assert last < schedule.marks["stop"] and after > schedule.marks["wake"] and end == schedule.time
    assert after == [read for read in schedule.reads() if read.start > schedule.marks["wake"]][0].start


def test_pattern_power_window_holds_eight_writes_and_eight_reads():
    schedule = host.pattern_host()
    start, stop = schedule.marks["from"], schedule.marks["to"]
    assert stop - start == pytest.approx(16 * host.PERIOD)
    assert (start % host.PERIOD) == pytest.approx(5e-9)
    assert stop < schedule.marks["stop"]
    inside = [cycle for cycle in schedule.cycles if start < cycle.start + host.PERIOD / 2 < stop]
    assert sum(cycle.ce and cycle.we for cycle in inside) == 8
    assert sum(cycle.ce and not cycle.we for cycle in inside) == 8
    stored = {}
    previous_q = None
    for cycle in schedule.cycles:
        if cycle.ce and cycle.we:
            if cycle in inside:
                assert stored[cycle.address] == cycle.data ^ 0xFFFF, cycle
            stored[cycle.address] = cycle.data
        elif cycle.ce:
            if cycle in inside:
                assert cycle.read[1] == previous_q ^ 0xFFFF, cycle
            previous_q = cycle.read[1]


def test_power_bench_figures(tmp_path):
    write_samples(tmp_path, host.power_host())
    (tmp_path / "power.txt").write_text("150 90 60\n")
    result = macro_check.power(tmp_path, VDD)
    assert result["active_uw"] == 150 and result["proven_bits"] == 128 and result["errors"] == 0
    write_samples(tmp_path, host.power_host(), stuck={("power", 3, 9)})
    result = macro_check.power(tmp_path, VDD)
    assert result["active_uw"] == 150 and result["errors"] == 1


def test_power_window_holds_eight_writes_and_eight_reads():
    schedule = host.power_host()
    start, stop = schedule.marks["from"], schedule.marks["to"]
    assert stop - start == pytest.approx(16 * host.PERIOD)
    assert (start % host.PERIOD) == pytest.approx(5e-9)
    inside = [cycle for cycle in schedule.cycles if start < cycle.start + host.PERIOD / 2 < stop]
    assert sum(cycle.ce and cycle.we for cycle in inside) == 8
    assert sum(cycle.ce and not cycle.we for cycle in inside) == 8


def test_power_words_flip_every_cell_and_every_q():
    schedule = host.power_host()
    stored = {}
    for cycle in schedule.cycles:
        if cycle.ce and cycle.we:
            if cycle.start >= schedule.marks["from"] - host.PERIOD:
                assert stored[cycle.address] == cycle.data ^ 0xFFFF, cycle
            stored[cycle.address] = cycle.data
    for read in schedule.reads():
        assert read.changing == 0xFFFF, read


# BAD INPUTS

def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert macro_check.main(["pattern", str(tmp_path)]) == 1


def test_garbled_sample_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    folder = pattern_folder(tmp_path)
    with open(folder / "q_samples.txt", "a") as handle:
        handle.write("inverse 3 x 0 1.2\n")
    assert macro_check.main(["pattern", str(folder)]) == 1


def test_old_sample_format_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    folder = pattern_folder(tmp_path)
    with open(folder / "q_samples.txt", "a") as handle:
        handle.write("inverse 3 1 1.2\n")
    assert macro_check.main(["pattern", str(folder)]) == 1


def test_short_sleep_file_fails(tmp_path, monkeypatch):
    folder = pattern_folder(tmp_path)
    (folder / "sleep.txt").write_text("0.5 3\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert macro_check.main(["pattern", str(folder)]) == 1
    (folder / "sleep.txt").write_text("0.5 3 0.52\n")
    assert macro_check.main(["pattern", str(folder)]) == 0


def test_short_read_file_fails(tmp_path, monkeypatch):
    folder = pattern_folder(tmp_path)
    (folder / "read.txt").write_text("3.1 0.8 0.04 120.5 8.2 0.35 0.61 0.16\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert macro_check.main(["pattern", str(folder)]) == 1


def test_missing_power_file_fails(tmp_path, monkeypatch):
    folder = pattern_folder(tmp_path)
    (folder / "power.txt").unlink()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert macro_check.main(["pattern", str(folder)]) == 1
