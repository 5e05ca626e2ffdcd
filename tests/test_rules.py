import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        return self

    def nplus(self, x1, y1, x2, y2):
        return self.box(rules.ACTIV, x1, y1, x2, y2).box(rules.NSD, x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        return self.box(rules.ACTIV, x1, y1, x2, y2).box(rules.PSD, x1, y1, x2, y2)

    def ring(self, x1, y1, x2, y2, buried=True, width=1.0):
        for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                    (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            self.box(rules.NWELL, *box)
        if buried:
            self.box(rules.NBULAY, x1, y1, x2, y2)
        return self

    def check(self):
        return rules.check(self.layout, self.top)

    def save(self, path):
        self.layout.write(str(path))
        return path


def counts(results):
    return {name: len(found) for name, found in results.items() if found}


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


# LATCH-UP

@pytest.mark.parametrize("far, expected", [(19.9, 0), (20.1, 1)])
def test_latchup_far_edge_of_nplus_beside_tie(far, expected):
    found = Drawing().tie(0, 0, 1, 1).nplus(far, 0, far + 1, 1).check()["LU.b"]
    assert len(found) == expected


def test_latchup_judges_farthest_point_not_nearest_edge():
    # near edge 5 um from the tie, far edge 20.1 um
    found = Drawing().tie(0, 0, 1, 1).nplus(6, 0, 21.1, 1).check()["LU.b"]
    assert len(found) == 1
    assert found[0].x == pytest.approx(21.05, abs=0.01)
    assert found[0].y == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("offset, expected", [(14.1, 0), (14.25, 1)])
def test_latchup_diagonal_is_euclidean(offset, expected):
    # far corner at 19.94 um and 20.15 um from the tie's corner
    found = Drawing().tie(0, 0, 1, 1).nplus(offset, offset, offset + 1, offset + 1).check()["LU.b"]
    assert len(found) == expected


@pytest.mark.parametrize("length, expected", [(39.8, 0), (40.2, 1)])
def test_latchup_strip_between_two_ties_is_judged_at_its_middle(length, expected):
    drawing = Drawing().tie(-1, 0, 0, 1).tie(length, 0, length + 1, 1).nplus(0.5, 0, length - 0.5, 1)
    found = drawing.check()["LU.b"]
    assert len(found) == expected
    if found:
        assert found[0].x == pytest.approx(length / 2, abs=0.05)


@pytest.mark.parametrize("near, expected", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("mirror", [1, -1])
def test_latchup_takes_nearest_tie_in_either_order(near, expected, near_first, mirror):
    drawing = Drawing().nplus(-0.5, 0, 0.5, 1)
    ties = [sorted((mirror * (near - 0.5), mirror * (near + 0.5))), sorted((mirror * -30.5, mirror * -29.5))]
    if not near_first:
        ties.reverse()
    for x1, x2 in ties:
        drawing.tie(x1, 0, x2, 1)
    assert len(drawing.check()["LU.b"]) == expected


def test_latchup_nplus_without_nsd_counts_when_outside_psd():
    drawing = Drawing().tie(0, 0, 1, 1).box(rules.ACTIV, 25, 0, 26, 1)
    assert len(drawing.check()["LU.b"]) == 1


def test_latchup_ignores_active_inside_nwell():
    drawing = Drawing().nplus(0, 0, 1, 1).box(rules.NWELL, -1, -1, 2, 2)
    assert counts(drawing.check()) == {}


@pytest.mark.parametrize("gap, expected", [(0.0, 1), (0.5, 0)])
def test_latchup_tap_touching_nplus_is_no_tie(gap, expected):
    drawing = Drawing().nplus(0, 0, 1, 1).tie(1 + gap, 0, 2 + gap, 1)
    assert len(drawing.check()["LU.b"]) == expected


def test_latchup_pplus_under_a_gate_is_no_tie():
    drawing = Drawing().nplus(0, 0, 1, 1).tie(3, 0, 4, 3).box(rules.GATPOLY, 2.5, 1, 4.5, 1.5)
    assert len(drawing.check()["LU.b"]) == 1


def test_latchup_isolated_well_with_own_tap_passes():
    drawing = Drawing().ring(0, 0, 60, 40).nplus(10, 10, 11, 11).tie(25, 10, 26, 11)
    assert counts(drawing.check()) == {}


def test_latchup_substrate_tie_does_not_serve_an_isolated_well():
    drawing = Drawing().ring(0, 0, 60, 40).nplus(10, 10, 11, 11).tie(-6, 10, -5, 11)
    found = drawing.check()["LU.b"]
    assert len(found) == 1
    assert "isolated well" in found[0].text
    assert found[0].x == pytest.approx(10.5, abs=0.01)


def test_latchup_well_tap_does_not_serve_the_substrate():
    drawing = (Drawing().ring(0, 0, 60, 40).nplus(10, 10, 11, 11).tie(25, 10, 26, 11)
               .nplus(70, 10, 71, 11).tie(55, 10, 56, 11))
    found = drawing.check()["LU.b"]
    assert len(found) == 1
    assert "substrate" in found[0].text
    assert found[0].x == pytest.approx(70.5, abs=0.01)


def test_latchup_tap_of_another_well_does_not_count():
    drawing = Drawing().ring(0, 0, 30, 20).ring(40, 0, 70, 20).nplus(27, 10, 28, 11).tie(42, 10, 43, 11)
    found = drawing.check()["LU.b"]
    assert len(found) == 1
    assert found[0].x == pytest.approx(27.5, abs=0.01)


def test_latchup_ring_without_nbulay_encloses_substrate():
    drawing = Drawing().ring(0, 0, 30, 20, buried=False).nplus(5, 10, 6, 11).tie(-6, 10, -5, 11)
    assert counts(drawing.check()) == {}


# WIDE METAL

@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.25, 0)])
def test_metal2_space_beside_wide_line(gap, expected):
    found = Drawing().box(METAL2, 0, 0, 0.4, 2).box(METAL2, 0.4 + gap, 0, 0.6 + gap, 2).check()
    assert counts(found) == ({"M2.e": 1} if expected else {})
    if expected:
        violation = found["M2.e"][0]
        assert violation.x == pytest.approx(0.4 + gap / 2, abs=0.002)
        assert "space 0.230 um" in violation.text


def test_metal2_line_of_038_is_not_wide():
    drawing = Drawing().box(METAL2, 0, 0, 0.38, 2).box(METAL2, 0.61, 0, 0.81, 2)
    assert counts(drawing.check()) == {}


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
@pytest.mark.parametrize("wide_is_short", [True, False])
def test_metal2_parallel_run_in_either_order(run, expected, wide_is_short):
    wide_length, narrow_length = (run, 3) if wide_is_short else (3, run)
    drawing = Drawing().box(METAL2, 0, 0, 0.4, wide_length).box(METAL2, 0.63, 0, 0.83, narrow_length)
    assert len(drawing.check()["M2.e"]) == expected


@pytest.mark.parametrize("mirror", [1, -1])
def test_metal2_unequal_neighbours_flag_only_the_close_one(mirror):
    drawing = Drawing().box(METAL2, -0.2, 0, 0.2, 2)
    for x1, x2 in ((0.43, 0.63), (-0.8, -0.5)):
        low, high = sorted((mirror * x1, mirror * x2))
        drawing.box(METAL2, low, 0, high, 2)
    found = drawing.check()["M2.e"]
    assert len(found) == 1
    assert found[0].x == pytest.approx(mirror * 0.315, abs=0.002)


def test_metal2_space_between_two_wide_lines():
    drawing = Drawing().box(METAL2, 0, 0, 0.4, 2).box(METAL2, 0.63, 0, 1.03, 2)
    assert counts(drawing.check()) == {"M2.e": 1}


def test_metal2_notch_beside_wide_arm():
    drawing = Drawing().box(METAL2, 0, 0, 0.4, 3).box(METAL2, 0, 0, 0.83, 0.2).box(METAL2, 0.63, 0, 0.83, 3)
    assert counts(drawing.check()) == {"M2.e": 1}


def test_metal2_overlapping_boxes_are_one_shape():
    drawing = Drawing().box(METAL2, 0, 0, 0.4, 2).box(METAL2, 0.3, 0, 0.7, 2).box(METAL2, 0.1, 1, 0.6, 1.5)
    assert counts(drawing.check()) == {}


def test_metal2_short_wide_stretch_of_a_narrow_line_does_not_count():
    # 0.5 um of the line is 0.4 um wide, the neighbour runs 3 um beside it
    drawing = Drawing().box(METAL2, 0, 0, 0.2, 3).box(METAL2, 0, 0, 0.4, 0.5).box(METAL2, 0.63, 0, 0.83, 3)
    assert counts(drawing.check()) == {}


@pytest.mark.parametrize("name, layer", [("M3.e", (30, 0)), ("M4.e", (50, 0)), ("M5.e", (67, 0))])
def test_upper_metals_use_their_own_layers(name, layer):
    drawing = Drawing().box(layer, 0, 0, 0.4, 2).box(layer, 0.63, 0, 0.83, 2)
    assert counts(drawing.check()) == {name: 1}


@pytest.mark.parametrize("width, gap, expected", [(0.31, 0.21, 1), (0.30, 0.21, 0), (0.31, 0.23, 0)])
def test_metal1_space_beside_wide_line(width, gap, expected):
    drawing = Drawing().box(METAL1, 0, 0, width, 2).box(METAL1, width + gap, 0, width + gap + 0.2, 2)
    assert len(drawing.check()["M1.e"]) == expected


@pytest.mark.parametrize("width, run, gap, expected", [
    (11, 11, 0.5, 1), (11, 11, 0.7, 0), (11, 9, 0.5, 0), (9.9, 11, 0.5, 0)])
@pytest.mark.parametrize("name, layer", [("M1.f", METAL1), ("M2.f", METAL2)])
def test_space_beside_very_wide_line(width, run, gap, expected, name, layer):
    drawing = Drawing().box(layer, 0, 0, width, 11).box(layer, width + gap, 0, width + gap + 0.5, run)
    found = drawing.check()
    assert len(found[name]) == expected
    assert counts(found).keys() <= {name}


@pytest.mark.parametrize("width, run, gap, expected", [
    (6, 60, 4.9, 1), (6, 60, 5.1, 0), (4.9, 60, 4.9, 0), (6, 40, 4.9, 0)])
def test_topmetal2_space_beside_wide_line(width, run, gap, expected):
    drawing = Drawing().box(TOPMETAL2, 0, 0, width, 60).box(TOPMETAL2, width + gap, 0, width + gap + 3, run)
    assert counts(drawing.check()) == ({"TM2.bR": 1} if expected else {})


# BURIED LAYER

@pytest.mark.parametrize("gap, expected", [(2.1, 1), (2.3, 0)])
def test_nbulay_to_unrelated_nwell(gap, expected):
    drawing = Drawing().box(rules.NBULAY, 0, 0, 10, 10).box(rules.NWELL, 10 + gap, 0, 12 + gap, 10)
    found = drawing.check()["NBL.d"]
    assert len(found) == expected
    if found:
        assert found[0].x == pytest.approx(10 + gap / 2, abs=0.002)
        assert "2.100 um" in found[0].text


@pytest.mark.parametrize("offset, expected", [(1.5, 1), (1.6, 0)])
def test_nbulay_corner_to_corner_is_euclidean(offset, expected):
    # 2.12 um and 2.26 um diagonally
    drawing = Drawing().box(rules.NBULAY, 0, 0, 10, 10).box(rules.NWELL, 10 + offset, 10 + offset, 12 + offset, 12 + offset)
    assert len(drawing.check()["NBL.d"]) == expected


@pytest.mark.parametrize("mirror", [1, -1])
def test_nbulay_unequal_neighbours_flag_only_the_close_one(mirror):
    drawing = Drawing().box(rules.NBULAY, -5, 0, 5, 10)
    for x1, x2 in ((7.1, 9.1), (-8, -10)):
        low, high = sorted((mirror * x1, mirror * x2))
        drawing.box(rules.NWELL, low, 0, high, 10)
    found = drawing.check()["NBL.d"]
    assert len(found) == 1
    assert found[0].x == pytest.approx(mirror * 6.05, abs=0.002)


def test_nbulay_own_ring_passes():
    drawing = Drawing().ring(0, 0, 20, 20).box(rules.NWELL, 22.3, 0, 25, 20)
    assert counts(drawing.check()) == {}


def test_nbulay_ring_touching_only_is_its_own():
    drawing = Drawing().box(rules.NBULAY, 0, 0, 10, 10).box(rules.NWELL, 10, 0, 12, 10)
    assert counts(drawing.check()) == {}


def test_nbulay_ring_of_another_well_is_unrelated():
    drawing = Drawing().ring(0, 0, 20, 20).ring(22.1, 0, 40, 20)
    found = drawing.check()["NBL.d"]
    assert found and all("2.100 um" in violation.text for violation in found)


# COMMAND LINE

def test_clean_layout_passes_and_prints_every_rule(tmp_path):
    path = Drawing().tie(0, 0, 1, 1).nplus(5, 0, 6, 1).save(tmp_path / "clean.gds")
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines == [f"{name} violations = 0" for name in
                     ["LU.b", *(rule[0] for rule in rules.WIDE_METAL), "NBL.d"]]


def test_violation_fails_and_prints_its_place(tmp_path):
    drawing = Drawing().box(rules.NBULAY, 0, 0, 10, 10).box(rules.NWELL, 12.1, 0, 14, 10)
    result = run_script(drawing.save(tmp_path / "bad.gds"))
    assert result.returncode == 1
    assert "NBL.d violations = 1" in result.stdout
    assert "  11.050, 5.000 um: nBuLay 2.100 um from an unrelated NWell" in result.stdout


def test_violation_inside_a_subcell_is_found_at_its_place(tmp_path):
    drawing = Drawing()
    child = drawing.layout.create_cell("CHILD")
    drawing.box(METAL2, 0, 0, 0.4, 2, cell=child).box(METAL2, 0.63, 0, 0.83, 2, cell=child)
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(100, 50))))
    result = run_script(drawing.save(tmp_path / "hier.gds"), "--top", "TOP")
    assert result.returncode == 1
    assert "  100.515, 51.000 um: space 0.230 um" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_file_fails():
    result = run_script(CASES / "rules_garbled")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_truncated_gds_fails(tmp_path):
    path = Drawing().tie(0, 0, 1, 1).nplus(5, 0, 6, 1).save(tmp_path / "whole.gds")
    data = path.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])
    assert run_script(cut).returncode == 2


def test_missing_top_cell_fails(tmp_path):
    path = Drawing().tie(0, 0, 1, 1).save(tmp_path / "one.gds")
    result = run_script(path, "--top", "absent_cell")
    assert result.returncode == 2
    assert "no cell absent_cell" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1)
    other = drawing.layout.create_cell("OTHER")
    drawing.box(METAL1, 0, 0, 1, 1, cell=other)
    path = drawing.save(tmp_path / "two.gds")
    assert run_script(path).returncode == 2
    assert run_script(path, "--top", "OTHER").returncode == 0


def test_empty_layout_fails(tmp_path):
    result = run_script(Drawing().save(tmp_path / "empty.gds"))
    assert result.returncode == 2
    assert "empty" in result.stderr
