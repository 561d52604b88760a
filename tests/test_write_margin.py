import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import write_margin  # noqa: E402
from sense import BenchError  # noqa: E402

VDD = 1.08


class FakeSpice:
    """Stands in for ngspice: a write succeeds at wordline levels at or above `threshold`."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.data = self.level = None
        self.runs = 0

    def run(self, *commands):
        output = []
        for command in commands:
            if command.startswith("alterparam data="):
                self.data = int(command.split("=")[1])
            elif command.startswith("alterparam level="):
                self.level = float(command.split("=")[1])
            elif command.startswith("tran"):
                self.runs += 1
        if any(command.startswith("meas") for command in commands):
            value = self.data if self.level >= self.threshold else 1 - self.data
            output = [f"q_end               =  {value * VDD:.6e}", f"qb_end              =  {(1 - value) * VDD:.6e}"]
        return output


# KNOWN ANSWERS

@pytest.mark.parametrize("data, q, qb, expected", [(1, 1.0, 0.1, True), (0, 1.0, 0.1, False),
                                                   (0, 0.1, 1.0, True), (1, 0.1, 1.0, False)])
def test_written(data, q, qb, expected):
    output = ["", f"q_end = {q}", f"qb_end = {qb}"]
    assert write_margin.written(output, data, VDD) is expected


@pytest.mark.parametrize("data", [0, 1])
@pytest.mark.parametrize("threshold", [0.31, 0.74, 1.05])
def test_lowest_level(data, threshold):
    spice = FakeSpice(threshold)
    level = write_margin.lowest_level(spice, data, VDD)
    assert level == pytest.approx(threshold, abs=write_margin.SEARCH_TOP * VDD / 2 ** write_margin.SEARCH_STEPS)
    assert spice.runs == write_margin.SEARCH_STEPS + 1


def test_cell_that_never_writes_reads_a_negative_margin():
    level = write_margin.lowest_level(FakeSpice(threshold=9.0), 0, VDD)
    assert VDD - level == pytest.approx(-0.5 * VDD)


# BAD OUTPUT

@pytest.mark.parametrize("output", [[], ["q_end = 1.0"], ["qb_end = 0.1"], ["q_end = x", "qb_end = 0.1"],
                                    ["Error: no such vector v(xc.q)"]])
def test_missing_levels_fail(output):
    with pytest.raises(BenchError, match="no storage levels"):
        write_margin.written(output, 1, VDD)


def test_cell_between_states_fails():
    with pytest.raises(BenchError, match="between states"):
        write_margin.written(["q_end = 0.62", "qb_end = 0.55"], 1, VDD)
