import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sequence  # noqa: E402


def points(line):
    words = line.split("pwl(")[1].rstrip(")").split()
    return [(float(words[k].rstrip("n")), words[k + 1]) for k in range(0, len(words), 2)]


def test_rising_and_falling_edges_carry_the_buffer_timing():
    states = [{"az": 0}, {"az": 1}, {"az": 1}, {"az": 0}]
    line = sequence.pwl(states, "az")
    assert line.startswith("vcontrol_az control_az 0 pwl(")
    assert points(line) == [
        (0.0, "{0*vddd}"),
        (pytest.approx(103.165), "{0*vddd}"), (pytest.approx(103.345), "{1*vddd}"),
        (pytest.approx(303.175), "{1*vddd}"), (pytest.approx(303.325), "{0*vddd}"),
    ]


def test_edge_times_keep_picoseconds_late_in_a_long_frame():
    states = [{"sel0": 0}] * 2000 + [{"sel0": 1}]
    assert points(sequence.pwl(states, "sel0"))[-1][0] == pytest.approx(200003.345, abs=1e-4)


def test_a_constant_control_has_one_point():
    assert points(sequence.pwl([{"gain": 1}] * 5, "gain")) == [(0.0, "{1*vddd}")]
