import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "column_read.sp"
VDD = 1.2
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def control():
    text = DECK.read_text()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:end]


def pwl(points):
    return "PWL(" + " ".join(f"{time}n {level}" for time, level in points) + ")"


def edge(at, low=0.0, high=VDD, falling=False, width=0.05):
    first, second = (high, low) if falling else (low, high)
    return [(0, first), (at, first), (at + width, second), (11, second)]


def run(tmp_path, bl, blb, q, wl_one=2.3, wl_zero=7.3, sae_one=2.6, sae_zero=7.6):
    """The deck's measurements on ideal stand-ins for the column's nets."""
    sae = [(0, 0), (sae_one, 0), (sae_one + 0.05, VDD), (4.3, VDD), (4.35, 0),
           (sae_zero, 0), (sae_zero + 0.05, VDD), (9.3, VDD), (9.35, 0), (11, 0)]
    lines = ["column read measurements on stand-ins", f"VVDD vdd 0 {VDD}",
             f"VWL5 wl5 0 {pwl(edge(wl_one))}", f"VWL10 wl10 0 {pwl(edge(wl_zero))}",
             f"VBL xdut.bl 0 {pwl(bl)}", f"VBLB xdut.blb 0 {pwl(blb)}",
             f"VSAE sae 0 {pwl(sae)}", f"VQ q 0 {pwl(q)}", control(), ".end"]
    (tmp_path / "stand_in.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def falling(start_at, slope_v_per_ns, start=VDD):
    """A bitline that falls from `start` at a constant slope from `start_at` ns."""
    return [(0, start), (start_at, start), (start_at + 0.5, start - 0.5 * slope_v_per_ns), (11, start)]


# Q rises 0.6 ns after the first SAE and falls 0.9 ns after the second
GOOD_Q = [(0, 0), (3.2, 0), (3.25, VDD), (8.5, VDD), (8.55, 0), (11, 0)]


def test_known_split_and_delay(tmp_path):
    # WL crosses half supply 25 ps into its edge, so the split is read 0.275 ns after each edge starts
    blb = [(0, VDD), (2.3, VDD), (2.8, VDD - 0.4), (3.0, VDD), (7.3, VDD), (11, VDD)]
    bl = [(0, VDD), (7.3, VDD), (7.8, VDD - 0.2), (8.0, VDD), (11, VDD)]
    figures = run(tmp_path, bl, blb, GOOD_Q)
    assert figures["split_mv"] == pytest.approx(0.275 / 0.5 * 200, abs=2)
    assert figures["sae_to_q_ps"] == pytest.approx(900, abs=5)
    assert figures["errors"] == 0


@pytest.mark.parametrize("one, zero", [(0.4, 0.2), (0.2, 0.4)])
def test_smaller_split_in_both_orders(tmp_path, one, zero):
    blb = [(0, VDD), (2.3, VDD), (2.8, VDD - one), (3.0, VDD), (11, VDD)]
    bl = [(0, VDD), (7.3, VDD), (7.8, VDD - zero), (8.0, VDD), (11, VDD)]
    figures = run(tmp_path, bl, blb, GOOD_Q)
    assert figures["split_mv"] == pytest.approx(0.55 * 1000 * min(one, zero), abs=2)


def test_split_against_the_stored_value_is_negative(tmp_path):
    # in the read of a one BL falls instead of BLB
    bl = [(0, VDD), (2.3, VDD), (2.8, VDD - 0.4), (3.0, VDD), (11, VDD)]
    figures = run(tmp_path, bl, [(0, VDD), (11, VDD)], GOOD_Q)
    assert figures["split_mv"] == pytest.approx(-0.55 * 400, abs=2)


@pytest.mark.parametrize("rise, fall", [(3.2, 8.5), (3.5, 8.2)])
def test_slower_output_in_both_orders(tmp_path, rise, fall):
    q = [(0, 0), (rise, 0), (rise + 0.05, VDD), (fall, VDD), (fall + 0.05, 0), (11, 0)]
    figures = run(tmp_path, [(0, VDD), (11, VDD)], [(0, VDD), (11, VDD)], q)
    slower = max(rise + 0.025 - 2.625, fall + 0.025 - 7.625)
    assert figures["sae_to_q_ps"] == pytest.approx(1000 * slower, abs=5)


def test_wrong_outputs_count(tmp_path):
    stuck_low = [(0, 0), (11, 0)]
    figures = run(tmp_path, [(0, VDD), (11, VDD)], [(0, VDD), (11, VDD)], stuck_low)
    assert figures.get("errors") != 0


def test_missing_wordline_edge_gives_no_split(tmp_path):
    # a wordline that never rises leaves the split unprinted, and signoff fails a row with no figure
    figures = run(tmp_path, [(0, VDD), (11, VDD)], [(0, VDD), (11, VDD)], GOOD_Q, wl_one=20)
    assert "split_mv" not in figures
