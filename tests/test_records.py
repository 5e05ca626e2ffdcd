import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import integration  # noqa: E402
import linearity  # noqa: E402
import records  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model import PARAMETERS  # noqa: E402


def write(tmp_path, **changes):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({**PARAMETERS, **changes}))
    return path


# PARAMETER FILES

def test_the_committed_file_of_a_corner_is_the_default():
    assert records.parameter_path("slow") == ROOT / "model" / "parameters" / "slow.json"


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.channel("tt", tmp_path / "tt.json")


def test_a_file_of_another_corner_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.channel("fast", write(tmp_path))


@pytest.mark.parametrize("script", [linearity, integration])
def test_a_script_without_parameters_fails(tmp_path, script, capsys):
    assert script.main(["--parameters", str(tmp_path / "tt.json"), "--out", str(tmp_path / "out.png")]) == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


# CROSSING

def test_crossing_of_a_line():
    assert records.crossing(lambda x: 3 * x, 1.5, 0.0, 2.0) == pytest.approx(0.5, rel=1e-12)


def test_crossing_of_a_curve():
    assert records.crossing(lambda x: x * x, 2.0, 0.0, 4.0) == pytest.approx(2 ** 0.5, rel=1e-12)


@pytest.mark.parametrize("target", [-1.0, 0.0, 7.0])
def test_a_target_outside_the_range_fails(target):
    with pytest.raises(records.RecordError):
        records.crossing(lambda x: 3 * x, target, 0.0, 2.0)


# LINE DEVIATION

def test_a_straight_line_deviates_by_nothing():
    residuals, _ = linearity.line_deviation([0, 1, 2, 3], [0.1, 0.3, 0.5, 0.7], 1.0)
    assert np.abs(residuals).max() < 1e-12


def test_a_known_bow():
    # y = x^2 at 0, 0.5 and 1: the best line is x - 1/12, which misses the middle by 1/6
    residuals, worst = linearity.line_deviation([0, 0.5, 1], [0, 0.25, 1], 1.0)
    assert worst == 1
    assert residuals == pytest.approx([100 / 12, -100 / 6, 100 / 12], rel=1e-9)


def test_the_bow_scales_with_full_scale():
    residuals, worst = linearity.line_deviation([0, 0.5, 1], [0, -0.25, -1], 2.0)
    assert residuals[worst] == pytest.approx(100 / 12, rel=1e-9)


def test_the_worst_point_either_way():
    # residuals 0.2, -0.1, -0.4, 0.3 of the line 0.3 x - 0.2, and the same mirrored
    residuals, worst = linearity.line_deviation([0, 1, 2, 3], [0, 0, 0, 1], 1.0)
    assert (worst, residuals[worst]) == (2, pytest.approx(-40.0, rel=1e-9))
    residuals, worst = linearity.line_deviation([0, 1, 2, 3], [1, 0, 0, 0], 1.0)
    assert (worst, residuals[worst]) == (1, pytest.approx(-40.0, rel=1e-9))


@pytest.mark.parametrize("x, y, full_scale", [
    ([0, 1], [0, 1], 1.0),
    ([0, 1, 2], [0, 1], 1.0),
    ([0, 1, 2], [0, float("nan"), 2], 1.0),
    ([1, 1, 1], [0, 1, 2], 1.0),
    ([0, 1, 2], [0, 1, 2], 0.0),
])
def test_a_garbled_sweep_fails(x, y, full_scale):
    with pytest.raises(records.RecordError):
        linearity.line_deviation(x, y, full_scale)


def test_full_scale_current(tmp_path):
    # 1 V at 10x is 101.01 mV at the column less 0.1 mV of offset, 112.12 mV at the node of 400 fF
    channel = records.channel("tt", write(tmp_path))
    expected = (1 / 9.9 - 0.1e-3) / 0.9 * 400e-15 / 20e-6
    assert linearity.full_scale_current(channel, 10, 20e-6) == pytest.approx(expected, rel=1e-9)
    expected = (0.3 / 0.98 - 0.1e-3) / 0.9 * 400e-15 / 20e-6
    assert linearity.full_scale_current(channel, 1, 20e-6) == pytest.approx(expected, rel=1e-9)


def test_linearity_of_a_straight_model(tmp_path, capsys):
    out = tmp_path / "linearity.png"
    assert linearity.main(["--parameters", str(write(tmp_path)), "--out", str(out)]) == 0
    printed = capsys.readouterr().out.split("\n")
    row = printed[3].split()
    assert row[0] == "10x" and abs(float(row[3])) < 1e-4
    assert out.stat().st_size > 0


# FILL TIME

def test_a_dark_pixel_fills_at_85c(tmp_path):
    # 2 mV/s x 0.9 x 9.9 is 17.82 mV/s at OUT, from 0.99 mV of offset (pixel 4) up to 1 V
    channel = records.channel("tt", write(tmp_path))
    assert integration.fill_time(channel, 0.0, 85) == pytest.approx((1 - 9.9e-4) / 17.82e-3, rel=1e-9)


def test_a_lit_pixel_fills_sooner_than_a_dark_one(tmp_path):
    # 1 fA adds 2.5 mV/s at the node to the 2 mV/s of dark drift
    channel = records.channel("tt", write(tmp_path))
    expected = (1 - 9.9e-4) / (9.9 * 0.9 * 4.5e-3)
    assert integration.fill_time(channel, 1e-15, 85) == pytest.approx(expected, rel=1e-9)


def test_a_pixel_below_full_scale_has_no_fill_time(tmp_path):
    channel = records.channel("tt", write(tmp_path))
    assert integration.fill_time(channel, 0.0, 27) is None
    assert integration.fill_time(channel, 0.0, 85, longest=30.0) is None


def test_a_pixel_at_full_scale_from_the_start_fails(tmp_path):
    channel = records.channel("tt", write(tmp_path, offset_column_mv=[0.1] * 4 + [200.0] + [0.1] * 5))
    with pytest.raises(records.RecordError):
        integration.fill_time(channel, 0.0, 85)


def test_integration_prints_its_table(tmp_path, capsys):
    out = tmp_path / "integration.png"
    assert integration.main(["--parameters", str(write(tmp_path)), "--out", str(out)]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert printed[1].split() == ["integration", "dark", "27", "C", "lit", "27", "C", "dark", "85", "C", "lit", "85", "C"]
    assert printed[9].split()[:4] == ["full", "scale", ">", "60"]
    assert out.stat().st_size > 0
