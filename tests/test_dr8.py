import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import dr8  # noqa: E402

VDD = 1.32
FIGURES = "wordline_peak_v = 1.5e-04\nwlb_lowest_v = 1.31\nstorage_drift_mv = 0.52\nq_drift_mv = 0.24\n"


def levels(bench, flip=None):
    """Every read's Q bits at their expected levels, one (read name, bit) flipped if asked."""
    lines = []
    for read in bench.reads():
        for bit in range(16):
            high = (read.expected >> bit) & 1
            if flip == (read.name, bit):
                high = 1 - high
            lines.append(f"{read.name}_q{bit} = {VDD if high else 0.0}")
    return "\n".join(lines) + "\n"


def test_clock_stretch_follows_the_read():
    bench = dr8.schedule()
    points = dr8.clock(bench.cycles)
    held = [read for read in bench.reads() if read.name == "held"][0]
    falls = [time for (time, level), (_, before) in zip(points[1:], points) if level == "0" and before == "{vdd}"]
    stretched = min(fall for fall in falls if fall > held.edge)
    assert stretched - held.edge == pytest.approx(dr8.HIGH_S + 10e-9 + 0.1e-9, abs=1e-12)


def test_known_figures():
    bench = dr8.schedule()
    result = dr8.judge(FIGURES + levels(bench), bench, VDD)
    assert result == {"wordline_peak_v": 1.5e-4, "wlb_lowest_v": 1.31, "storage_drift_mv": 0.52,
                      "q_drift_mv": 0.24, "read_errors": 0}


@pytest.mark.parametrize("flip", [("held", 0), ("next", 0), ("again", 15)])
def test_wrong_bit_in_either_direction(flip):
    bench = dr8.schedule()
    assert dr8.judge(FIGURES + levels(bench, flip), bench, VDD)["read_errors"] == 1


def test_missing_level_counts_as_an_error():
    bench = dr8.schedule()
    text = "\n".join(line for line in levels(bench).splitlines() if not line.startswith("next_q3 "))
    assert dr8.judge(FIGURES + text, bench, VDD)["read_errors"] == 1


def test_garbled_figure_is_left_out():
    bench = dr8.schedule()
    result = dr8.judge(FIGURES.replace("0.52", "nan?") + levels(bench), bench, VDD)
    assert "storage_drift_mv" not in result
