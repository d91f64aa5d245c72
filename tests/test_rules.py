# ==============================================================================
# test_rules.py : LU.b and wide-metal spacing on known layouts
# ==============================================================================

import math
import subprocess
import sys

import klayout.db as db
import pytest

from huiret import rules

ACTIV, PSD, NWELL, CONT, NSD_BLOCK = (1, 0), (14, 0), (31, 0), (6, 0), (7, 21)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)
MN = [(10, 0), (30, 0), (50, 0), (67, 0)]

# An Activ crumb and a Metal1 crumb far away keep every layout readable by
# both checks without adding to either count.
CRUMBS = {ACTIV: [(-500, -500, -499, -499)], PSD: [(-500, -500, -499, -499)],
          CONT: [(-499.8, -499.8, -499.6, -499.6)], METAL1: [(-500, -500, -499.84, -499)]}


def write(tmp_path, shapes, name="top", crumbs=True):
    """GDS with boxes in um as {(layer, datatype): [(x1, y1, x2, y2), ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in (combine(CRUMBS, shapes) if crumbs else shapes).items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    """P+ tie with a contact in its middle."""
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    return {ACTIV: [(x1, y1, x2, y2)], PSD: [(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)],
            CONT: [(cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)]}


def combine(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def latchup(tmp_path, shapes):
    return rules.lu_b_violations(write(tmp_path, shapes), "top")


def spacing(tmp_path, shapes):
    return rules.wide_spacing_violations(write(tmp_path, shapes), "top")


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# The N+ area is 1 um square and its far corner or side sits at the given
# distance from the tie.

@pytest.mark.parametrize("far, count", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_tie_across(tmp_path, far, count, side):
    near = (-far, 0, 1 - far, 1) if side == "left" else (far, 0, far + 1, 1)
    found = latchup(tmp_path, combine({ACTIV: [(0, 0, 1, 1)]}, tie(*near)))
    assert len(found) == count
    if count:
        assert found[0].value == pytest.approx(far, abs=0.002)
        assert found[0].x == pytest.approx(1 if side == "left" else 0)


@pytest.mark.parametrize("far, count", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("corner", [(1, 1), (-1, 1), (1, -1), (-1, -1)])
@pytest.mark.parametrize("slope", [1, 0.5])
def test_tie_diagonal(tmp_path, far, count, corner, slope):
    # slope 0.5 puts the far corner 26.6 degrees off the axis, between the
    # corners of an octagon
    across = far / math.hypot(1, slope)
    dx, dy = round(across - 1, 3), round(across * slope - 1, 3)
    sx, sy = corner
    tx = 1 + dx if sx > 0 else -dx - 1
    ty = 1 + dy if sy > 0 else -dy - 1
    found = latchup(tmp_path, combine({ACTIV: [(0, 0, 1, 1)]}, tie(tx, ty, tx + 1, ty + 1)))
    assert len(found) == count
    if count:
        assert found[0].value == pytest.approx(math.hypot(dx + 1, dy + 1), abs=0.002)


@pytest.mark.parametrize("mirror", [False, True])
def test_nearest_tie_counts(tmp_path, mirror):
    # ties 21 um and 25 um away on the two sides: the worst point is the far
    # edge from the nearer tie, 22 um
    flip = (lambda box: (-box[2] + 1, box[1], -box[0] + 1, box[3])) if mirror else (lambda box: box)
    shapes = combine({ACTIV: [(0, 0, 1, 1)]}, tie(*flip((-22, 0, -21, 1))), tie(*flip((26, 0, 27, 1))))
    found = latchup(tmp_path, shapes)
    assert len(found) == 1
    assert found[0].value == pytest.approx(22.0, abs=0.002)

    shapes = combine({ACTIV: [(0, 0, 1, 1)]}, tie(*flip((-22, 0, -21, 1))), tie(*flip((19.5, 0, 20.5, 1))))
    assert latchup(tmp_path, shapes) == []


def test_long_area_is_checked_over_its_whole_length(tmp_path):
    # the near end touches the tie's reach, the far end is 30 um out
    found = latchup(tmp_path, combine({ACTIV: [(0, 0, 30, 1)]}, tie(-11, 0, -10, 1)))
    assert len(found) == 1
    assert found[0].value == pytest.approx(40.0, abs=0.002)
    assert found[0].x == pytest.approx(30.0, abs=0.01)


def test_hierarchy_is_flattened(tmp_path):
    # the same N+ placed twice, 10 um and 40 um from the tie
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("nplus")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    for x in (10, 40):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    for layer, boxes in tie(-1, 0, 0, 1).items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    found = rules.lu_b_violations(path, "top")
    assert len(found) == 1
    assert (found[0].x, found[0].value) == (pytest.approx(41), pytest.approx(41, abs=0.002))


def test_nplus_in_nwell_is_ignored(tmp_path):
    assert latchup(tmp_path, {ACTIV: [(0, 0, 1, 1)], NWELL: [(-1, -1, 2, 2)]}) == []
    assert len(latchup(tmp_path, {ACTIV: [(0, 0, 1, 1)], NWELL: [(3, -1, 6, 2)]})) == 1


def test_p_plus_and_nsd_block_are_not_nplus(tmp_path):
    assert latchup(tmp_path, {ACTIV: [(0, 0, 1, 1)], PSD: [(-1, -1, 2, 2)]}) == []
    assert latchup(tmp_path, {ACTIV: [(0, 0, 1, 1)], NSD_BLOCK: [(-1, -1, 2, 2)]}) == []


def test_tie_needs_contact(tmp_path):
    bare = {ACTIV: [(6, 0, 7, 1)], PSD: [(5.8, -0.2, 7.2, 1.2)]}
    assert len(latchup(tmp_path, combine({ACTIV: [(0, 0, 1, 1)]}, bare))) == 1
    assert latchup(tmp_path, combine({ACTIV: [(0, 0, 1, 1)]}, tie(6, 0, 7, 1))) == []


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = combine({ACTIV: [(0, 0, 1, 1)], NWELL: [(5, -1, 8, 2)]}, tie(6, 0, 7, 1))
    assert len(latchup(tmp_path, shapes)) == 1


def test_butted_tie(tmp_path):
    # one Activ, its right half under pSD with a contact
    shapes = {ACTIV: [(0, 0, 2, 1)], PSD: [(1, -0.5, 3, 1.5)], CONT: [(1.4, 0.4, 1.6, 0.6)]}
    assert latchup(tmp_path, shapes) == []


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def pair(layer, width, length, gap, neighbour=0.2, wide_left=True, run=None):
    """A wide line and a narrow neighbour beside it over run (default: all)."""
    run = length if run is None else run
    if wide_left:
        return {layer: [(0, 0, width, length), (width + gap, 0, width + gap + neighbour, run)]}
    return {layer: [(0, 0, neighbour, run), (neighbour + gap, 0, neighbour + gap + width, length)]}


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.22, 0), (0.23, 0)])
def test_metal1_wide(tmp_path, gap, count, wide_left):
    found = spacing(tmp_path, pair(METAL1, 0.32, 5, gap, wide_left=wide_left))
    assert len(found) == count
    if count:
        assert (found[0].rule, found[0].layer) == ("M1.e", "Metal1")
        assert found[0].value == pytest.approx(gap, abs=1e-6)
        assert found[0].run == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("layer, name", list(zip(MN, ["Metal2", "Metal3", "Metal4", "Metal5"])))
@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide(tmp_path, layer, name, gap, count, wide_left):
    found = spacing(tmp_path, pair(layer, 0.42, 5, gap, wide_left=wide_left))
    assert len(found) == count
    if count:
        assert (found[0].rule, found[0].layer) == ("Mn.e", name)
        assert found[0].value == pytest.approx(gap, abs=1e-6)


def test_width_limits_differ_by_layer(tmp_path):
    # 0.35 um is wide on Metal1 only
    assert len(spacing(tmp_path, pair(METAL1, 0.35, 5, 0.21))) == 1
    assert spacing(tmp_path, pair(METAL2, 0.35, 5, 0.23)) == []


@pytest.mark.parametrize("layer, gap", [(METAL1, 0.21), (METAL2, 0.23)])
def test_narrow_line_does_not_trigger(tmp_path, layer, gap):
    width = 0.30 if layer == METAL1 else 0.39
    assert spacing(tmp_path, pair(layer, width, 5, gap)) == []
    assert spacing(tmp_path, pair(layer, width / 2 + 0.05, 5, gap)) == []


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("run, count", [(0.8, 0), (1.0, 0), (1.2, 1)])
def test_short_run_does_not_trigger(tmp_path, run, count, wide_left):
    found = spacing(tmp_path, pair(METAL1, 2, 5, 0.2, wide_left=wide_left, run=run))
    assert len(found) == count
    if count:
        assert found[0].run == pytest.approx(run, abs=1e-6)


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL2, "Mn.f")])
@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("width, run, gap, count", [
    (10.5, 11, 0.59, 1),
    (10.5, 11, 0.61, 0),
    (9.5,  11, 0.40, 0),
    (10.5,  9, 0.40, 0),
])
def test_ten_micron_rule(tmp_path, layer, rule, wide_left, width, run, gap, count):
    found = spacing(tmp_path, pair(layer, width, 20, gap, wide_left=wide_left, run=run))
    assert len(found) == count
    if count:
        assert found[0].rule == rule
        assert found[0].value == pytest.approx(gap, abs=1e-6)
        assert found[0].run == pytest.approx(run, abs=1e-6)


@pytest.mark.parametrize("wide_left", [True, False])
def test_stepped_neighbour(tmp_path, wide_left):
    # 0.15 um over 2 um, then 0.20 um over 4 um: two violations
    if wide_left:
        shapes = {METAL1: [(0, 0, 2, 6), (2.15, 0, 2.5, 2), (2.2, 2, 2.5, 6)]}
    else:
        shapes = {METAL1: [(0, 0, 0.35, 2), (0, 2, 0.3, 6), (0.5, 0, 2.5, 6)]}
    found = sorted(spacing(tmp_path, shapes), key=lambda violation: violation.value)
    assert [(violation.value, violation.run) for violation in found] == [
        (pytest.approx(0.15), pytest.approx(2.0)), (pytest.approx(0.20), pytest.approx(4.0))]


def test_both_rules_break_at_one_gap_between_wide_lines(tmp_path):
    # two 12 um lines 0.2 um apart break M1.e and M1.f, each counted once
    found = spacing(tmp_path, {METAL1: [(0, 0, 12, 20), (12.2, 0, 24.2, 20)]})
    assert sorted(violation.rule for violation in found) == ["M1.e", "M1.f"]


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("stubs, run", [([9], 10.2), ([5, 14], None)])
def test_short_lines_between_shield(tmp_path, wide_left, stubs, run):
    # a 12 um line 0.59 um from a neighbour, with 0.8 um stubs in the gap that
    # are too short to break a rule themselves
    shapes = pair(METAL1, 12, 20, 0.59, wide_left=wide_left)
    x = 12.2 if wide_left else 0.2 + 0.23
    shapes[METAL1] += [(x, y, x + 0.16, y + 0.8) for y in stubs]
    found = spacing(tmp_path, shapes)
    if run is None:
        assert found == []
    else:
        assert [(violation.rule, violation.run) for violation in found] == [("M1.f", pytest.approx(run))]
        assert found[0].value == pytest.approx(0.59)


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("gap, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2(tmp_path, gap, count, wide_left):
    found = spacing(tmp_path, pair(TOPMETAL2, 5.5, 60, gap, neighbour=2, wide_left=wide_left))
    assert len(found) == count
    if count:
        assert (found[0].rule, found[0].layer) == ("TM2.bR", "TopMetal2")
        assert found[0].value == pytest.approx(gap, abs=1e-6)


@pytest.mark.parametrize("width, run", [(4.5, 60), (5.5, 45)])
def test_topmetal2_limits(tmp_path, width, run):
    assert spacing(tmp_path, pair(TOPMETAL2, width, 60, 4.9, neighbour=2, run=run)) == []


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(rules.RuleError, match="missing"):
        rules.lu_b_violations(tmp_path / "none.gds", "top")


def test_missing_top_cell(tmp_path):
    path = write(tmp_path, {})
    with pytest.raises(rules.RuleError, match="no cell"):
        rules.wide_spacing_violations(path, "other")


def test_missing_layers(tmp_path):
    with pytest.raises(rules.RuleError, match="no Activ"):
        rules.lu_b_violations(write(tmp_path, {METAL1: [(0, 0, 1, 1)]}, crumbs=False), "top")
    with pytest.raises(rules.RuleError, match="no shapes"):
        rules.wide_spacing_violations(write(tmp_path, {ACTIV: [(0, 0, 1, 1)]}, crumbs=False), "top")


def test_coarse_grid_fails(tmp_path):
    # on a 0.01 um grid the half width of 0.39 um can't be drawn
    layout = db.Layout()
    layout.dbu = 0.01
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*METAL2)).insert(db.DBox(0, 0, 1, 5))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    with pytest.raises(rules.RuleError, match="off the layout grid"):
        rules.wide_spacing_violations(path, "top")


@pytest.mark.parametrize("content", [b"", b"not a layout\n"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "top.gds"
    path.write_bytes(content)
    with pytest.raises(rules.RuleError, match="not readable"):
        rules.lu_b_violations(path, "top")


def test_truncated_file(tmp_path):
    path = write(tmp_path, pair(METAL1, 2, 5, 0.2))
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(rules.RuleError):
        rules.wide_spacing_violations(path, "top")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*paths):
    return subprocess.run([sys.executable, "-m", "huiret.rules", *map(str, paths)],
                          capture_output=True, text=True)


def test_command_sums_layouts(tmp_path):
    first = write(tmp_path, combine({ACTIV: [(0, 0, 1, 1)]}, tie(21.1, 0, 22.1, 1)), name="first")
    second = write(tmp_path, pair(METAL1, 2, 5, 0.2), name="second")
    result = run(first, second)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["lu_b_violations = 1", "wide_spacing_violations = 1"]
    assert "LU.b" in result.stderr and "M1.e" in result.stderr


@pytest.mark.parametrize("case", ["missing", "cell", "activ", "metal"])
def test_command_fails_without_figures(tmp_path, case):
    good = write(tmp_path, {}, name="good")
    bad = {"missing": tmp_path / "none.gds",
           "cell": write(tmp_path, {}, name="other"),
           "activ": write(tmp_path, {METAL1: [(0, 0, 1, 1)]}, name="activ", crumbs=False),
           "metal": write(tmp_path, {ACTIV: [(0, 0, 1, 1)]}, name="metal", crumbs=False)}[case]
    if case == "cell":
        bad = bad.rename(tmp_path / "renamed.gds")
    result = run(good, bad)
    assert result.returncode != 0
    assert "=" not in result.stdout


@pytest.mark.parametrize("broken", [False, True])
def test_command_fails_on_violation_when_asked(tmp_path, broken):
    far = 21.1 if broken else 19.1
    layout = write(tmp_path, combine({ACTIV: [(0, 0, 1, 1)]}, tie(far, 0, far + 1, 1)), name="layout")
    result = run("--fail", layout)
    assert result.returncode == (2 if broken else 0)
    assert result.stdout.splitlines()[0] == f"lu_b_violations = {int(broken)}"
