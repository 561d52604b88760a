import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import periphery_standby as trace  # noqa: E402

MACRO = """.subckt top A Y VDD VSS
XCTL A B VDD VSS ctrl
XDEC B C VDD VSS dec
XWL0 C Y VDD VSS drv
.ends
"""


def output(currents):
    return "\n".join(f"meter_{name}               =  {value:.6e}" for name, value in currents.items())


# KNOWN ANSWERS

def test_meters_count_in_pa_per_bit_with_their_signs():
    # 256 nA through a block meter is 1000 pA a bit; the supply sends its current out, so it reads negative
    currents = {name: 256e-9 * (index + 1) for index, name in enumerate(trace.BLOCKS)}
    currents["total"] = -256e-9
    values = trace.figures(output(currents))
    assert values[trace.BLOCKS[0]] == pytest.approx(1000)
    assert values[trace.BLOCKS[-1]] == pytest.approx(1000 * len(trace.BLOCKS))
    assert values["total"] == pytest.approx(1000)


def test_meter_moves_only_the_named_instances():
    text = trace.metered(MACRO, "top", (("decoder", r"XDEC"), ("drivers", r"XWL\d+")))
    assert "XCTL A B VDD VSS ctrl" in text
    assert "XDEC B C VDD_DECODER VSS dec" in text
    assert "XWL0 C Y VDD_DRIVERS VSS drv" in text
    assert "VMETER_DECODER VDD VDD_DECODER 0" in text
    assert text.index("VMETER_DRIVERS") < text.index(".ends")


# BAD INPUT

def test_missing_block_current_fails():
    currents = {name: 1e-9 for name in trace.BLOCKS}
    with pytest.raises(trace.TraceError, match="total"):
        trace.figures(output(currents))


def test_garbled_output_fails():
    with pytest.raises(trace.TraceError, match="no current"):
        trace.figures("Error: no such vector i(v.xdut.vmeter_control)\n")


def test_block_without_instance_fails():
    with pytest.raises(trace.TraceError, match="no instance of timing"):
        trace.metered(MACRO, "top", (("timing", r"XTIM"),))


def test_missing_subcircuit_fails():
    with pytest.raises(trace.TraceError, match="no subcircuit column"):
        trace.metered(MACRO, "column", (("drivers", r"XWL\d+"),))
