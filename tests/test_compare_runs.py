import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import compare_runs  # noqa: E402


def run(folder, name, text):
    (folder / name).mkdir()
    (folder / name / "post.log").write_text(text)
    return folder / name


def test_known_differences_and_the_worst_in_either_order(tmp_path, capsys):
    first = run(tmp_path, "a", "offset_p0_mv = 0.3000\noffset_p1_mv = 0.2500\noffset_p0_less_rest_mv = 0.05\n")
    second = run(tmp_path, "b", "offset_p0_mv = 0.3040\noffset_p1_mv = 0.2380\noffset_p0_less_rest_mv = 0.06\n")
    assert compare_runs.main([str(first), str(second), "--figure", "offset_p?_mv", "--tolerance", "0.02"]) == 0
    printed = capsys.readouterr().out
    assert "worst_difference = -0.012 (offset_p1_mv" in printed and "less_rest" not in printed
    assert compare_runs.main([str(second), str(first), "--figure", "offset_p?_mv", "--tolerance", "0.01"]) == 1
    assert "worst_difference = +0.012 (offset_p1_mv" in capsys.readouterr().out


def test_a_figure_on_one_side_only_fails(tmp_path):
    first = run(tmp_path, "a", "rejection_db = 54.88\nripple_amplitude_mv = 0.35\n")
    second = run(tmp_path, "b", "ripple_amplitude_mv = 0.35\n")
    assert compare_runs.main([str(first), str(second), "--figure", "rejection_db", "--tolerance", "0.3"]) == 1
    assert compare_runs.main([str(first), str(second), "--figure", "*", "--tolerance", "0.3"]) == 1


def test_missing_or_garbled_runs_fail(tmp_path):
    good = run(tmp_path, "good", "rejection_db = 54.88\n")
    garbled = run(tmp_path, "garbled", "rejection_db = 54.88\nerror: the table is missing\n")
    nan = run(tmp_path, "nan", "rejection_db = nan\n")
    for other in (tmp_path / "missing", garbled, nan):
        assert compare_runs.main([str(good), str(other), "--figure", "rejection_db", "--tolerance", "0.3"]) == 1


def test_compare_keeps_the_sign_of_second_less_first():
    differences, worst, within = compare_runs.compare({"x": 1.0, "y": 2.0}, {"x": 1.5, "y": 1.0}, 0.6)
    assert differences == pytest.approx({"x": 0.5, "y": -1.0}) and worst == "y" and not within
