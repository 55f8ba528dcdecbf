import math
import re
import subprocess
import sys

import klayout.db as db
import pytest

from hawkwake.rules import lu_b as rule

NAME = "latchup"


def _layout(shapes, name=NAME):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for key, box in shapes:
        cell.shapes(layout.layer(*rule.GDS_LAYERS[key])).insert(db.DBox(*box))
    return layout


def _write(folder, shapes, name=NAME):
    path = folder / f"{name}.gds"
    _layout(shapes, name).write(str(path))
    return path


def nplus(left, bottom, right, top):
    return [("diff", (left, bottom, right, top))]


def tie(left, bottom, right, top, contact=True):
    shapes = [("diff", (left, bottom, right, top)), ("psd", (left, bottom, right, top))]
    if contact:
        x, y = (left + right) / 2, (bottom + top) / 2
        shapes.append(("contact", (x - 0.08, y - 0.08, x + 0.08, y + 0.08)))
    return shapes


# a tall tie whose right edge is the line x = 0
WALL = tie(-1.0, -30.0, 0.0, 30.0)


def _check(tmp_path, shapes, name=NAME):
    return rule.check(_write(tmp_path, shapes, name), name)


def _run(*args):
    return subprocess.run([sys.executable, "-m", "hawkwake.rules.lu_b", *map(str, args)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("far,failed", [(19.9, False), (20.0, False), (20.001, True), (20.1, True)])
def test_small_part_at_the_limit(tmp_path, far, failed):
    result = _check(tmp_path, WALL + nplus(far - 0.5, -0.25, far, 0.25))
    assert result.worst * result.dbu == pytest.approx(far, abs=1e-6)
    assert result.failed == failed
    assert result.um(result.at) in (f"({far:.3f}, -0.250)", f"({far:.3f}, 0.250)")
    assert result.tie[0] == 0


@pytest.mark.parametrize("length,failed", [(19.9, False), (20.1, True), (25.0, True)])
def test_long_area_touching_a_tie_is_measured_at_its_far_end(tmp_path, length, failed):
    result = _check(tmp_path, WALL + nplus(0.0, -0.25, length, 0.25))
    assert result.worst * result.dbu == pytest.approx(length, abs=1e-6)
    assert result.failed == failed
    assert result.at[0] * result.dbu == pytest.approx(length)


@pytest.mark.parametrize("length,failed", [(39.8, False), (40.2, True)])
def test_area_between_two_ties_is_measured_at_its_middle(tmp_path, length, failed):
    shapes = WALL + tie(length, -30.0, length + 1.0, 30.0) + nplus(0.0, -0.25, length, 0.25)
    result = _check(tmp_path, shapes)
    assert result.worst * result.dbu == pytest.approx(length / 2, abs=3e-3)
    assert result.at[0] * result.dbu == pytest.approx(length / 2, abs=3e-3)
    assert result.failed == failed


@pytest.mark.parametrize("gap,failed", [(39.8, False), (40.2, True)])
def test_worst_point_off_the_corners_and_centre(tmp_path, gap, failed):
    # a 30 um strip from the wall, with a second tie beyond its far end
    shapes = WALL + tie(gap, -30.0, gap + 1.0, 30.0) + nplus(0.0, -0.25, 30.0, 0.25)
    result = _check(tmp_path, shapes)
    assert result.worst * result.dbu == pytest.approx(gap / 2, abs=3e-3)
    assert result.at[0] * result.dbu == pytest.approx(gap / 2, abs=3e-3)
    assert result.failed == failed


@pytest.mark.parametrize("touching", ["wall", "far tie"])
@pytest.mark.parametrize("gap,worst,failed", [(40.0, 20000, False), (40.002, 20001, True)])
def test_worst_point_between_two_ties_is_exact_to_the_grid(tmp_path, touching, gap, worst, failed):
    # a 20.1 um strip from one tie toward the other, so its far end comes within
    # 0.1 um of the worst point and only the bisection finds that point
    start = 0.0 if touching == "wall" else gap - 20.1
    shapes = WALL + tie(gap, -30.0, gap + 1.0, 30.0) + nplus(start, -0.25, start + 20.1, 0.25)
    result = _check(tmp_path, shapes)
    assert result.worst == worst
    assert result.at[0] == worst
    assert result.failed == failed


def _slant(tie_x, rise):
    """A strip from the wall, and a tie whose lower left corner lies rise above the strip's foot."""
    bottom = rise - 0.25
    return WALL + tie(tie_x, bottom, tie_x + 1.0, bottom + 1.0) + nplus(0.0, -0.25, 25.0, 0.25)


# the worst point lies on the strip's lower edge, as far from the wall as from the
# tie's corner, and each case gives its x and its distance to that corner in dbu
SLANTS = [
    pytest.param(32.0, 16.0, 20000, 20000.0, id="at the limit"),
    pytest.param(32.003, 16.0, 20001, math.hypot(12002, 16000), id="one step past"),
]
SLANTS_SHORT = [
    pytest.param(32.002, 16.0, 20001, math.hypot(12001, 16000), id="under a step past",
                 marks=pytest.mark.xfail(strict=True, reason=(
                     "worst grid point (20.001, -0.250) lies 20.0006 um from the tie, "
                     "reported 20.000 um, so LU.b holds"))),
    pytest.param(39.825, 2.655, 20001, 20001.0, id="one step past, shallow",
                 marks=pytest.mark.xfail(strict=True, reason=(
                     "worst grid point (20.001, -0.250) lies 20.001 um from both ties, "
                     "reported 20.000009 um at (20.002, -0.250)"))),
]


@pytest.mark.parametrize("tie_x,rise,worst_x,to_corner", SLANTS + SLANTS_SHORT)
def test_worst_point_on_a_slant_is_exact_to_the_grid(tmp_path, tie_x, rise, worst_x, to_corner):
    result = _check(tmp_path, _slant(tie_x, rise))
    worst = min(worst_x, to_corner)
    assert result.worst == pytest.approx(worst, abs=1e-6)
    assert result.at == (worst_x, -250)
    assert result.failed == (worst > result.limit)


@pytest.mark.parametrize("corner,failed", [(20.0, False), (20.14, True)])
def test_distance_is_euclidean(tmp_path, corner, failed):
    # the far corner sits on a 3-4-5 diagonal from the tie's corner at the origin
    x, y = 0.6 * corner, 0.8 * corner
    result = _check(tmp_path, tie(-1.0, -1.0, 0.0, 0.0) + nplus(x - 0.4, y - 0.4, x, y))
    assert result.worst * result.dbu == pytest.approx(corner, abs=2e-3)
    assert result.failed == failed


@pytest.mark.parametrize("near_side", ["left", "right"])
def test_two_ties_measure_to_the_nearer(tmp_path, near_side):
    # worst point 19.9 um from the near tie and over 30 um from the far one
    near, far = 19.4, 30.0
    left, right = (near, far) if near_side == "left" else (far, near)
    shapes = (tie(-0.25 - left - 1.0, -30.0, -0.25 - left, 30.0)
              + tie(0.25 + right, -30.0, 0.25 + right + 1.0, 30.0)
              + nplus(-0.25, -0.25, 0.25, 0.25))
    result = _check(tmp_path, shapes)
    assert result.ties == 2
    assert result.worst * result.dbu == pytest.approx(19.9, abs=1e-6)
    assert not result.failed
    if near_side == "left":
        assert result.tie[0] * result.dbu == pytest.approx(-0.25 - near)
        assert result.at[0] * result.dbu == pytest.approx(0.25)
    else:
        assert result.tie[0] * result.dbu == pytest.approx(0.25 + near)
        assert result.at[0] * result.dbu == pytest.approx(-0.25)


@pytest.mark.parametrize("left,right", [(10.0, 20.1), (20.1, 10.0)])
def test_two_areas_report_the_farther(tmp_path, left, right):
    shapes = (tie(-0.5, -30.0, 0.5, 30.0) + nplus(-0.5 - left, -0.25, -0.5 - left + 0.5, 0.25)
              + nplus(0.5 + right - 0.5, -0.25, 0.5 + right, 0.25))
    result = _check(tmp_path, shapes)
    assert result.areas == 2
    assert result.worst * result.dbu == pytest.approx(20.1, abs=1e-6)
    assert result.failed
    farther = -0.5 - left if left > right else 0.5 + right
    assert result.at[0] * result.dbu == pytest.approx(farther)


def test_nplus_in_nwell_is_ignored(tmp_path):
    far = nplus(24.5, -0.25, 25.0, 0.25)
    assert _check(tmp_path, WALL + far).failed
    result = _check(tmp_path, WALL + far + [("nwell", (23.0, -3.0, 27.0, 3.0))])
    assert result.areas == 0 and not result.failed
    assert result.line() == f"{NAME}: no N+ diffusion in PWell"


def test_only_the_part_outside_nwell_is_measured(tmp_path):
    shapes = WALL + nplus(0.0, -0.25, 25.0, 0.25) + [("nwell", (19.0, -3.0, 30.0, 3.0))]
    result = _check(tmp_path, shapes)
    assert result.worst * result.dbu == pytest.approx(19.0, abs=1e-6)
    assert not result.failed


@pytest.mark.parametrize("kind", ["in nwell", "uncontacted", "under pwell block"])
def test_what_is_not_a_tie(tmp_path, kind):
    # a real tie 25 um away, and a p+ area beside the n+ that must not count
    shapes = WALL + nplus(24.5, -0.25, 25.0, 0.25)
    if kind == "uncontacted":
        shapes += tie(26.0, -1.0, 27.0, 1.0, contact=False)
    else:
        shapes += tie(26.0, -1.0, 27.0, 1.0)
        layer = "nwell" if kind == "in nwell" else "pwell_block"
        shapes.append((layer, (25.5, -3.0, 30.0, 3.0)))
    result = _check(tmp_path, shapes)
    assert result.ties == 1
    assert result.worst * result.dbu == pytest.approx(25.0, abs=1e-6)
    assert result.failed


# nSD:drawing and PWell:drawing win over pSD, nSD:block, NWell and PWell:block
# where both are drawn, as section 4.2 of the rules derives the layers
@pytest.mark.parametrize("cover,measured", [
    pytest.param((), True, id="activ"),
    pytest.param(("psd",), False, id="psd"),
    pytest.param(("nsd_block",), False, id="nsd block"),
    pytest.param(("psd", "nsd"), True, id="nsd over psd"),
    pytest.param(("nsd_block", "nsd"), True, id="nsd over nsd block"),
    pytest.param(("nwell",), False, id="nwell"),
    pytest.param(("pwell_block",), False, id="pwell block"),
    pytest.param(("nwell", "pwell"), True, id="pwell over nwell"),
    pytest.param(("pwell_block", "pwell"), True, id="pwell over pwell block"),
    pytest.param(("psd", "nsd", "nwell", "pwell"), True, id="nsd and pwell over psd and nwell"),
])
def test_nplus_in_pwell_derivation(tmp_path, cover, measured):
    shapes = WALL + nplus(24.5, -0.25, 25.0, 0.25)
    shapes += [(key, (23.0, -3.0, 27.0, 3.0)) for key in cover]
    result = _check(tmp_path, shapes)
    if measured:
        assert result.areas == 1 and result.failed
        assert result.worst * result.dbu == pytest.approx(25.0, abs=1e-6)
    else:
        assert result.areas == 0 and not result.failed


@pytest.mark.parametrize("cover", [("nwell", "pwell"), ("pwell_block", "pwell")],
                         ids=["pwell over nwell", "pwell over pwell block"])
def test_tie_under_drawn_pwell_counts(tmp_path, cover):
    shapes = (WALL + nplus(24.5, -0.25, 25.0, 0.25) + tie(26.0, -1.0, 27.0, 1.0)
              + [(key, (25.5, -3.0, 30.0, 3.0)) for key in cover])
    result = _check(tmp_path, shapes)
    assert result.ties == 2 and not result.failed
    assert result.worst * result.dbu == pytest.approx(1.5, abs=1e-6)


def test_nsd_block_is_not_nplus(tmp_path):
    shapes = WALL + nplus(24.5, -0.25, 25.0, 0.25) + [("nsd_block", (24.0, -1.0, 26.0, 1.0))]
    assert _check(tmp_path, shapes).areas == 0


def test_no_tie_fails(tmp_path):
    result = _check(tmp_path, nplus(1.0, 2.0, 1.5, 2.5) + tie(5.0, 5.0, 6.0, 6.0, contact=False))
    assert result.failed and result.worst is None
    assert result.line() == (f"{NAME}: N+ diffusion in PWell at (1.000, 2.000) "
                             "but no contacted substrate tie, LU.b fails")


def test_hierarchy_is_flattened(tmp_path):
    layout = _layout(nplus(0.0, -0.25, 20.1, 0.25), "strip")
    top = layout.create_cell(NAME)
    for key, box in WALL:
        top.shapes(layout.layer(*rule.GDS_LAYERS[key])).insert(db.DBox(*box))
    top.insert(db.CellInstArray(layout.cell("strip").cell_index(), db.Trans()))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    result = rule.check(path, NAME)
    assert result.failed and result.worst * result.dbu == pytest.approx(20.1, abs=1e-6)


def test_buried_layer_is_refused(tmp_path):
    path = _write(tmp_path, WALL + nplus(1.0, 0.0, 2.0, 1.0) + [("nbulay", (0.0, 0.0, 5.0, 5.0))])
    with pytest.raises(rule.InputError, match="nBuLay outside NWell"):
        rule.check(path, NAME)


def test_command_line(tmp_path):
    inside = _write(tmp_path, WALL + nplus(0.0, -0.25, 19.9, 0.25), "inside")
    past = _write(tmp_path, WALL + nplus(0.0, -0.25, 20.1, 0.25), "past")
    result = _run(inside, "inside")
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"inside: worst N\+ point \(19\.900, (-?0\.250)\) lies 19\.900 um from "
                        r"the substrate tie at \(0\.000, \1\), limit 20\.000 um, LU\.b holds "
                        r"\(1 N\+ area, 1 tie\)\n", result.stdout), result.stdout
    result = _run(past, "past")
    assert result.returncode == 1
    assert "lies 20.100 um" in result.stdout and "LU.b fails" in result.stdout


def test_build_table(tmp_path, capsys):
    folder = tmp_path / "layout"
    folder.mkdir()
    _write(folder, WALL + nplus(0.0, -0.25, 19.9, 0.25), "inside")
    _write(folder, WALL + nplus(0.0, -0.25, 20.1, 0.25), "past")
    _write(folder, [("diff", (0.0, 0.0, 1.0, 1.0)), ("nwell", (-1.0, -1.0, 2.0, 2.0))], "pmos")
    table = tmp_path / "cells.toml"
    table.write_text("[cell.inside]\n[cell.pmos]\n")
    assert rule.main(["--table", str(table), "--layout", str(folder)]) == 2
    assert "GDS files with no table" in capsys.readouterr().err
    table.write_text("[cell.inside]\n[cell.pmos]\n[cell.past]\n")
    assert rule.main(["--table", str(table), "--layout", str(folder)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and "past: " in lines[1] and "LU.b fails" in lines[1]
    (folder / "past.gds").unlink()
    with pytest.raises(rule.InputError, match="not built in .*: past"):
        rule.check_build(table, folder)
    with pytest.raises(rule.InputError, match="no GDS files"):
        rule.check_build(table, tmp_path / "empty")
    table.write_text("[cell\n")
    with pytest.raises(rule.InputError, match="cells.toml"):
        rule.check_build(table, folder)


def test_bad_input_fails_with_a_clear_message(tmp_path):
    good = _write(tmp_path, WALL + nplus(0.0, -0.25, 5.0, 0.25))
    text = tmp_path / "text.gds"
    text.write_text("this is not a layout\n")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:200])
    cases = [(tmp_path / "absent.gds", NAME, "no GDS file at"),
             (good, "no_such_cell", f"no cell no_such_cell in {good}; it holds {NAME}"),
             (text, NAME, "is not a GDSII stream"),
             (cut, NAME, "cannot read")]
    for path, cell, message in cases:
        result = _run(path, cell)
        assert result.returncode == 2, (path, result.stdout)
        assert message in result.stderr, (path, result.stderr)
        assert result.stdout == ""
    result = _run(good)
    assert result.returncode == 2 and "give GDS and CELL" in result.stderr
