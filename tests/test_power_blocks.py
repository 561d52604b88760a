import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import power_blocks as blocks  # noqa: E402

SMALL = (ROOT / "tests" / "cases" / "power_blocks_small.spice").read_text()
LEAF_RULES = [
    (blocks.named("XP2", "XN2"), {"VDD": "VDD_DRIVERS"}),
    (blocks.length("0.25u"), {"VDD": "VDD_DELAY"}),
    (blocks.anything, {"VDD": "VDD_GATES"}),
]
TOP_RULES = [(blocks.named(r"XCOL\d+"), {"VDD": "VDD_COLUMNS", "VDDA": "VDDA_ARRAY"})]
HEADER = ["* run at tt, 1.2 V, 27 C", ".lib /kit/cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2",
          ".include cells.spice", "VDD VDD 0 {vdd}"]


def changed(before, after):
    return sorted(set(after.splitlines()) - set(before.splitlines()))


def output(powers):
    return "\n".join(f"{name} {value:.6e}" for name, value in powers.items()) + "\n"


def measured(total_uw=200.0):
    """A run whose meters add up exactly: five VDD blocks of 30 uW, VDDA the rest."""
    powers = {"power_uw": total_uw, "vdd_uw": 150.0, "vdda_uw": total_uw - 150.0}
    for meter in blocks.METERS:
        powers[meter.key] = 30e-6
    for inner in ("xdut_xctl_vdd_flops", "xdut_xctl_vdd_cells"):
        powers[inner] = 15e-6
    for inner in ("xdut_xtim_vdd_drivers", "xdut_xtim_vdd_delay", "xdut_xtim_vdd_replica", "xdut_xtim_vdd_gates"):
        powers[inner] = 7.5e-6
    return powers


# NETLIST REWRITE

def test_rewrite_line_renames_mapped_nodes_and_keeps_the_rest():
    line = "XP1 M A VDD VDD sg13_lv_pmos w=0.6u l=0.25u          $ long l for delay"
    text = blocks.rewrite_line(line, {"VDD": "VDD_DELAY"})
    assert text.startswith("XP1 M A VDD_DELAY VDD_DELAY sg13_lv_pmos w=0.6u l=0.25u ")
    assert text.endswith("$ long l for delay")
    assert blocks.rewrite_line("XN1 M A VSS VSS sg13_lv_nmos w=0.3u l=0.25u", {"VDD": "VDD_DELAY"}) \
        == "XN1 M A VSS VSS sg13_lv_nmos w=0.3u l=0.25u"


def test_leaf_split_changes_exactly_the_devices_on_vdd():
    text = blocks.split_supplies(SMALL, "leaf", LEAF_RULES)
    assert changed(SMALL, text) == [
        "* SUPPLY SPLIT",
        "RVDD_DELAY VDD VDD_DELAY 1",
        "RVDD_DRIVERS VDD VDD_DRIVERS 1",
        "RVDD_GATES VDD VDD_GATES 1",
        "XP1 M A VDD_DELAY VDD_DELAY sg13_lv_pmos w=0.6u l=0.25u        $ long l for delay",
        "XP2 Y M VDD_DRIVERS VDD_DRIVERS sg13_lv_pmos w=3u l=0.13u",
        "XTIE T VDD_GATES VSS VSS sg13_lv_nmos w=0.3u l=0.13u",
    ]
    assert changed(text, SMALL) == [
        "XP1 M A VDD VDD sg13_lv_pmos w=0.6u l=0.25u          $ long l for delay",
        "XP2 Y M VDD VDD sg13_lv_pmos w=3u l=0.13u",
        "XTIE T VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u",
    ]
    leaf = text[:text.index(".ends")]
    assert "RVDD_GATES VDD VDD_GATES 1" in leaf
    assert "XLEAF B C VDD VSS leaf" in text


def test_unmatched_instances_keep_their_supplies():
    text = blocks.split_supplies(SMALL, "top", TOP_RULES)
    lines = text.splitlines()
    assert "XCOL0 C Y VDD_COLUMNS VDDA_ARRAY VSS column" in lines
    assert "XCTL A B VDD VSS ctrl" in lines
    assert "XLEAF B C VDD VSS leaf" in lines
    assert "XSW C VDDA VSS switch_driver    $ on the switches' own rail" in lines
    assert "RVDDA_ARRAY VDDA VDDA_ARRAY 1" in lines
    assert "XP1 M A VDD VDD sg13_lv_pmos w=0.6u l=0.25u          $ long l for delay" in lines


@pytest.mark.parametrize("line", [
    "XP1 M",
    "XP1 w=0.6u l=0.13u",
    "XP1 M A VDD VDD sg13_lv_pmos w=0.6u l",
    "XP1 M A VDD VDD sg13_lv_pmos w= l=0.13u",
    "CY Y 15f",
    "Q1 C B E npn",
    "M1 D G S sg13_lv_nmos",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(blocks.SplitError):
        blocks.rewrite_line(line, {"VDD": "VDD_X"})


def test_garbled_line_fails_even_where_no_rule_applies():
    text = SMALL.replace("CY Y VSS 15f", "CY Y 15f")
    with pytest.raises(blocks.SplitError, match="CY"):
        blocks.split_supplies(text, "leaf", [(blocks.named("XP2"), {"VDD": "VDD_DRIVERS"})])


def test_continuation_line_fails():
    text = SMALL.replace("XN2 Y M VSS VSS sg13_lv_nmos w=1.5u l=0.13u", "XN2 Y M VSS VSS sg13_lv_nmos\n+ w=1.5u")
    with pytest.raises(blocks.SplitError, match="continuation"):
        blocks.split_supplies(text, "leaf", LEAF_RULES)


def test_rule_that_moves_nothing_fails():
    with pytest.raises(blocks.SplitError, match="VDD_FLOPS"):
        blocks.split_supplies(SMALL, "leaf", [(blocks.model("sg13g2_dfrbpq_1"), {"VDD": "VDD_FLOPS"})])


def test_missing_subcircuit_fails():
    with pytest.raises(blocks.SplitError, match="no subcircuit"):
        blocks.split_supplies(SMALL, "access_timing", LEAF_RULES)
    with pytest.raises(blocks.SplitError, match="no subcircuit"):
        blocks.drop_subckt(SMALL, "access_timing")


def test_drop_subckt_leaves_the_others():
    text = blocks.drop_subckt(SMALL, "leaf")
    assert "XP1" not in text and ".subckt top" in text and text.count(".ends") == 1


# NGSPICE OUTPUT

def test_meters_read_in_microwatts():
    powers = blocks.parse_powers(output(measured()))
    assert powers["xdut_vdd_ctrl"] == pytest.approx(30.0)
    assert powers["xdut_xctl_vdd_flops"] == pytest.approx(15.0)
    assert powers["power_uw"] == pytest.approx(200.0)


@pytest.mark.parametrize("damage", ["missing", "garbled", "unmeasured", "twice", "empty"])
def test_bad_output_fails(damage):
    text = output(measured())
    if damage == "missing":
        text = text.replace("xdut_vdd_decoder", "#")
        text = "\n".join(line for line in text.splitlines() if not line.startswith("#"))
    elif damage == "garbled":
        text = text.replace("xdut_vdd_decoder 3.000000e-05", "xdut_vdd_decoder 3.0e-05x")
    elif damage == "unmeasured":
        text = text.replace("xdut_vdd_decoder 3.000000e-05", "xdut_vdd_decoder -1")
    elif damage == "twice":
        text += "xdut_vdd_decoder 3.000000e-05\n"
    else:
        text = ""
    with pytest.raises(blocks.SplitError):
        blocks.parse_powers(text)


def test_unsplit_total_from_signoff_sim():
    line = "power tt: ivdd=-0.00012317, active_uw=203.15, vdd_uw=147.8, vdda_uw=55.344, errors=0\n"
    assert blocks.unsplit_figure(line + "row active_power, missed: 203.146 uW (at most 200) at tt\n") == 203.15
    for text in ("power tt: 1 of 1 runs failed: ngspice stopped\n", line.replace("203.15", "none"),
                 line.replace("203.15", "1000"), line + line):
        with pytest.raises(blocks.SplitError):
            blocks.unsplit_figure(text)


# CHECK SUMS

def test_balanced_run_passes_and_shares_add_up():
    rows, failed = blocks.table(blocks.parse_powers(output(measured())), unsplit_uw=200.0)
    assert failed == []
    shares = {(block, group): share for block, group, _, share in rows}
    assert shares[("sram_ctrl", "all")] == pytest.approx(15.0)
    assert shares[blocks.VDDA] == pytest.approx(25.0)
    assert shares[("check", "sum of blocks against supplies")] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_block_sum_off_the_supplies_fails(factor):
    powers = measured()
    powers["xdut_vdd_decoder"] *= 1 + (factor - 1) * 200 / 30
    _, failed = blocks.table(blocks.parse_powers(output(powers)), unsplit_uw=200.0)
    assert any("sum of blocks" in text for text in failed)


@pytest.mark.parametrize("unsplit", [198.0, 202.0])
def test_total_off_the_unsplit_deck_fails(unsplit):
    _, failed = blocks.table(blocks.parse_powers(output(measured())), unsplit_uw=unsplit)
    assert [text for text in failed if "unsplit" in text]


def test_groups_off_their_block_fail():
    powers = measured()
    powers["xdut_xtim_vdd_gates"] = 0.5 * powers["xdut_xtim_vdd_gates"]
    _, failed = blocks.table(blocks.parse_powers(output(powers)), unsplit_uw=200.0)
    assert any("access_timing groups" in text for text in failed)


# DECK

def test_header_is_what_precedes_the_cells():
    assert blocks.header_of("\n".join(HEADER)) == HEADER[1:4]
    with pytest.raises(blocks.SplitError, match="cells.spice"):
        blocks.header_of("\n".join(HEADER[:4]))


def test_deck_replaces_every_include_and_fails_on_an_unknown_one():
    includes = {"$ROOT/build/logic/sram_ctrl.spice": "sram_ctrl.spice", "$ROOT/cells/column.spice": None,
                "$ROOT/cells/pirstandbyram.spice": "pirstandbyram.spice",
                "$ROOT/benches/power_vectors.sp": "power_vectors.sp"}
    text = blocks.deck(HEADER[1:4], ["cells.spice"], includes)
    lines = text.splitlines()
    assert lines[1:5] == HEADER[1:4] + [".include cells.spice"]
    assert "$ROOT" not in text
    assert sum(line.startswith("meas tran xdut_") for line in lines) == len(blocks.METERS)
    del includes["$ROOT/cells/column.spice"]
    with pytest.raises(blocks.SplitError, match="column.spice"):
        blocks.deck(HEADER[1:4], ["cells.spice"], includes)
