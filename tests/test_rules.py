import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TOPMETAL2, IND = (134, 0), (27, 0)

# A substrate tie with N+ whose far edge is 7.3 um away, and an n-well holding P+ and an n-well tie
BASE = {
    ACTIV: [(0, 0, 1, 1), (3, 0, 8.3, 1), (42, 2, 43, 3), (45, 2, 46, 3)],
    PSD: [(-0.1, -0.1, 1.1, 1.1), (41.9, 1.9, 43.1, 3.1)],
    NWELL: [(40, 0, 50, 10)],
    METAL1: [(0, 40, 2, 40.2)],
}


# HELPERS

def write(path, *groups):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("column")
    for group in groups:
        for layer, boxes in group.items():
            for box in boxes:
                cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(capsys, path, *extra):
    code = rules.main([str(path), *extra])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key] = float(value)
    violations = [line for line in output.out.splitlines() if line.startswith("violation ")]
    return code, figures, violations, output.err


def case(tmp_path, capsys, *groups):
    return check(capsys, write(tmp_path / "case.gds", BASE, *groups))


def tie(left, bottom, right, top):
    return {ACTIV: [(left, bottom, right, top)], PSD: [(left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)]}


def nplus(*boxes):
    return {ACTIV: list(boxes)}


def ring_tie(left, bottom, inner):
    """A tie ring around a square opening of side inner, from (left, bottom)."""
    right, top = left + inner, bottom + inner
    pieces = [(left - 1, bottom - 1, right + 1, bottom), (left - 1, top, right + 1, top + 1),
              (left - 1, bottom, left, top), (right, bottom, right + 1, top)]
    return {ACTIV: pieces, PSD: [(x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1) for x1, y1, x2, y2 in pieces]}


def lines(layer, width, run, space, narrow, length, y=100.0, above=True):
    """A wide line and a narrower neighbour of the given run, centred on it."""
    wide = (0, y, length, y + width)
    start = (length - run) / 2
    if above:
        other = (start, y + width + space, start + run, y + width + space + narrow)
    else:
        other = (start, y - space - narrow, start + run, y - space)
    return {layer: [wide, other]}


# LU.B

@pytest.mark.parametrize("radius", [1, 7, 100, 1999, 20000, 123457])
def test_disk_holds_circle(radius):
    points = rules.disk(radius)
    assert max(x for x, _ in points) == radius and min(y for _, y in points) == -radius

    # Counter-clockwise, and every edge line at least the radius from the centre
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        cross = x1 * y2 - x2 * y1
        assert cross > 0
        assert cross / math.hypot(x2 - x1, y2 - y1) >= radius
    if radius >= 100:
        assert max(math.hypot(x, y) for x, y in points) <= radius * 1.0001 + 2


def test_clean_base(tmp_path, capsys):
    code, figures, violations, _ = case(tmp_path, capsys)
    assert code == 0
    assert figures["rules.lu_b_worst_um"] == pytest.approx(7.3, abs=1e-9)
    assert figures["rules.lu_b_violations"] == 0
    assert figures["rules.lu_b_ties"] == 1
    assert figures["rules.metal_space_violations"] == 0
    assert violations == []


@pytest.mark.parametrize("far_edge, worst, fails",
                         [(20.995, 19.995, False), (21.0, 20.0, False), (21.005, 20.005, True)])
def test_lu_b_on_axis(tmp_path, capsys, far_edge, worst, fails):
    code, figures, violations, _ = case(tmp_path, capsys, nplus((20, 0.2, far_edge, 0.8)))
    assert figures["rules.lu_b_worst_um"] == pytest.approx(worst, abs=1e-9)
    assert figures["rules.lu_b_violations"] == int(fails)
    assert code == int(fails)
    if fails:
        assert violations[0].startswith("violation LU.b N+Activ (")
        assert "; 21.005, 0.800) um" in violations[0]


@pytest.mark.parametrize("rise, fails", [(15.995, False), (16.0, False), (16.005, True)])
def test_lu_b_on_diagonal(tmp_path, capsys, rise, fails):
    # Far corner 12 um right of and rise above the tie's top right corner (1, 1)
    code, figures, _, _ = case(tmp_path, capsys, nplus((12, 15, 13, 1 + rise)))
    assert figures["rules.lu_b_worst_um"] == pytest.approx(math.hypot(12, rise), abs=0.002)
    assert figures["rules.lu_b_violations"] == int(fails)
    assert code == int(fails)


@pytest.mark.parametrize("inner, worst", [(40.0, 20.0), (40.01, 20.005), (44.0, 22.0)])
def test_lu_b_inside_ring(tmp_path, capsys, inner, worst):
    # Every edge of the N+ lies 2 um from the ring, so only its centre can be out of reach
    core = nplus((2, 103, inner - 2, 99 + inner))
    code, figures, violations, _ = case(tmp_path, capsys, ring_tie(0, 101, inner), core)
    assert figures["rules.lu_b_worst_um"] == pytest.approx(worst, abs=1e-9)
    assert figures["rules.lu_b_violations"] == int(worst > 20)
    assert code == int(worst > 20)


@pytest.mark.parametrize("far_on_right", [True, False])
def test_lu_b_worst_of_two_areas(tmp_path, capsys, far_on_right):
    far, near = (3, 200, 13, 201), (-6, 200, -5, 201)
    if not far_on_right:
        far, near = (-12, 200, -11, 201), (3, 200, 6, 201)
    code, figures, _, _ = case(tmp_path, capsys, tie(0, 200, 1, 201), nplus(far, near))
    assert figures["rules.lu_b_worst_um"] == pytest.approx(12.0, abs=1e-9)
    assert code == 0


@pytest.mark.parametrize("near_on_left", [True, False])
def test_lu_b_takes_nearest_tie(tmp_path, capsys, near_on_left):
    area = (10, 200, 10.5, 201) if near_on_left else (15.5, 200, 16, 201)
    ties = [tie(0, 200, 1, 201), tie(25, 200, 26, 201)]
    if not near_on_left:
        ties.reverse()
    code, figures, _, _ = case(tmp_path, capsys, *ties, nplus(area))
    assert figures["rules.lu_b_worst_um"] == pytest.approx(9.5, abs=1e-9)
    assert figures["rules.lu_b_ties"] == 3


def test_lu_b_well_p_plus_is_no_tie(tmp_path, capsys):
    # N+ just outside the base n-well, 9 um from its P+ and 51 um from the substrate tie
    code, figures, violations, _ = case(tmp_path, capsys, nplus((51, 0, 52, 1)))
    assert figures["rules.lu_b_worst_um"] == pytest.approx(51.0, abs=1e-9)
    assert code == 1
    assert violations == ["violation LU.b N+Activ (51.000, 0.000; 52.000, 1.000) um, "
                          "more than 20 um from a substrate tie"]


def test_lu_b_pwell_block_p_plus_is_no_tie(tmp_path, capsys):
    blocked = {**tie(100, 0, 101, 1), PWELL_BLOCK: [(99, -1, 102, 2)]}
    code, figures, _, _ = case(tmp_path, capsys, blocked, nplus((103, 0, 104, 1)))
    assert figures["rules.lu_b_worst_um"] == pytest.approx(103.0, abs=1e-9)
    assert figures["rules.lu_b_ties"] == 1
    assert code == 1


@pytest.mark.parametrize("blocked", [True, False])
def test_lu_b_nsd_block_is_no_n_plus(tmp_path, capsys, blocked):
    far = {ACTIV: [(100, 0, 101, 1)], NSD_BLOCK: [(99.9, -0.1, 101.1, 1.1)] if blocked else []}
    code, figures, _, _ = case(tmp_path, capsys, far)
    assert figures["rules.lu_b_worst_um"] == pytest.approx(7.3 if blocked else 100.0, abs=1e-9)
    assert code == int(not blocked)


def test_lu_b_without_any_tie(tmp_path, capsys):
    path = write(tmp_path / "case.gds", {ACTIV: [(3, 0, 8.3, 1), (42, 2, 43, 3)], PSD: [(41.9, 1.9, 43.1, 3.1)],
                                         NWELL: [(40, 0, 50, 10)], METAL1: [(0, 40, 2, 40.2)]})
    code, figures, violations, _ = check(capsys, path)
    assert math.isinf(figures["rules.lu_b_worst_um"])
    assert figures["rules.lu_b_ties"] == 0
    assert len(violations) == 1
    assert code == 1


def test_lu_b_through_hierarchy(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top, part = layout.create_cell("column"), layout.create_cell("part")
    for layer, boxes in BASE.items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    part.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    part.shapes(layout.layer(*PSD)).insert(db.DBox(-0.1, -0.1, 1.1, 1.1))
    part.shapes(layout.layer(*ACTIV)).insert(db.DBox(3, 0, 13.5, 1))
    top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(0, 100))))
    top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DVector(100, 100))))
    layout.write(str(tmp_path / "case.gds"))
    code, figures, _, _ = check(capsys, tmp_path / "case.gds")
    assert figures["rules.lu_b_worst_um"] == pytest.approx(12.5, abs=1e-9)
    assert figures["rules.lu_b_ties"] == 3
    assert code == 0


# WIDE-LINE SPACING

# rule, layer, width above, run above, min space, neighbour width, wide line length (um)
SPACING = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22, 0.16, 20),
    ("M1.f", METAL1, 10.0, 10.0, 0.6, 0.16, 30),
    *[(f"M{n}.{rule}", layer, width, run, space, 0.2, length)
      for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for rule, width, run, space, length in (("e", 0.39, 1.0, 0.24, 20), ("f", 10.0, 10.0, 0.6, 30))],
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, 2.0, 100),
]
GRID = 0.005


@pytest.mark.parametrize("rule, layer, width, run, space, narrow, length", SPACING, ids=[row[0] for row in SPACING])
@pytest.mark.parametrize("bound", ["none", "width", "run", "space"])
def test_spacing_bounds(tmp_path, capsys, rule, layer, width, run, space, narrow, length, bound):
    # One grid step past every bound fails, and moving back onto any one of them passes
    drawn = {"width": width + GRID, "run": run + GRID, "space": space - GRID}
    if bound != "none":
        drawn[bound] = {"width": width, "run": run, "space": space}[bound]
    code, figures, violations, _ = case(tmp_path, capsys, lines(layer, drawn["width"], drawn["run"], drawn["space"],
                                                                    narrow, length))
    expected = int(bound == "none")
    assert figures[f"rules.{rule.lower().replace('.', '_')}_violations"] == expected
    assert figures["rules.metal_space_violations"] == expected
    assert code == expected
    if expected:
        assert violations[0].startswith(f"violation {rule} ")
        assert violations[0].endswith(f"space {space - GRID:.3f} um below {space:g} um")


@pytest.mark.parametrize("above", [True, False])
def test_spacing_either_side(tmp_path, capsys, above):
    code, figures, violations, _ = case(tmp_path, capsys, lines(METAL1, 0.4, 2.0, 0.2, 0.16, 20, above=above))
    assert figures["rules.m1_e_violations"] == 1
    y = 100.5 if above else 99.9
    assert violations == [f"violation M1.e Metal1 (10.000, {y:.3f}) um, space 0.200 um below 0.22 um"]


def test_spacing_two_wide_lines(tmp_path, capsys):
    code, figures, violations, _ = case(tmp_path, capsys, lines(METAL2, 0.4, 20, 0.2, 0.4, 20))
    assert figures["rules.m2_e_violations"] == 1
    assert code == 1


def test_spacing_narrow_lines_pass(tmp_path, capsys):
    code, figures, _, _ = case(tmp_path, capsys, lines(METAL1, 0.3, 20, 0.18, 0.3, 20))
    assert figures["rules.metal_space_violations"] == 0
    assert code == 0


@pytest.mark.parametrize("covered, expected", [("wide", 0), ("neighbour", 1)])
def test_spacing_inductor(tmp_path, capsys, covered, expected):
    pair = lines(TOPMETAL2, 6, 60, 4, 2, 100)
    wide, neighbour = pair[TOPMETAL2]
    box = wide if covered == "wide" else neighbour
    code, figures, _, _ = case(tmp_path, capsys, pair, {IND: [(box[0] - 1, box[1] - 1, box[2] + 1, box[3] + 1)]})
    assert figures["rules.tm2_br_violations"] == expected


# INPUTS

def test_missing_file(tmp_path, capsys):
    code, figures, _, error = check(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert figures == {}
    assert "no such file" in error


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20, "half"])
def test_unreadable_file(tmp_path, capsys, content):
    path = tmp_path / "bad.gds"
    if content == "half":
        whole = write(tmp_path / "whole.gds", BASE).read_bytes()
        content = whole[: len(whole) // 2]
    path.write_bytes(content)
    code, figures, _, error = check(capsys, path)
    assert code == 2
    assert figures == {}
    assert error


def test_missing_top_cell(tmp_path, capsys):
    code, figures, _, error = check(capsys, write(tmp_path / "case.gds", BASE), "--top", "other")
    assert code == 2
    assert figures == {}
    assert "no cell named other" in error


def test_two_top_cells(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(write(tmp_path / "case.gds", BASE)))
    layout.create_cell("spare").shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 200, 200))
    layout.write(str(tmp_path / "two.gds"))
    assert check(capsys, tmp_path / "two.gds")[0] == 2
    code, figures, _, _ = check(capsys, tmp_path / "two.gds", "--top", "column")
    assert code == 0
    assert figures["rules.lu_b_worst_um"] == pytest.approx(7.3, abs=1e-9)


@pytest.mark.parametrize("layer", [ACTIV, PSD, NWELL, METAL1], ids=["Activ", "pSD", "NWell", "Metal1"])
def test_missing_layer(tmp_path, capsys, layer):
    kept = {key: boxes for key, boxes in BASE.items() if key != layer}
    code, figures, _, error = check(capsys, write(tmp_path / "case.gds", kept))
    assert code == 2
    assert figures == {}
    assert f"({layer[0]}/{layer[1]})" in error


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def test_command_line(tmp_path):
    clean = run(write(tmp_path / "clean.gds", BASE))
    assert clean.returncode == 0, clean.stderr
    assert "rules.lu_b_worst_um = 7.300" in clean.stdout.splitlines()
    assert "rules.metal_space_violations = 0" in clean.stdout.splitlines()

    failing = run(write(tmp_path / "failing.gds", BASE, lines(METAL3, 0.4, 2.0, 0.2, 0.2, 20)))
    assert failing.returncode == 1
    assert "rules.m3_e_violations = 1" in failing.stdout.splitlines()

    assert run(tmp_path / "absent.gds").returncode == 2
