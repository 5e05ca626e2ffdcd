import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import level_shifter  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# DELAYS

def test_delay_from_trigger_to_the_wanted_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    out = np.array([0.0, 0.0, 0.0, 3.0, 3.0, 0.0])
    # out rises through 1.5 V at 2.5 and falls at 4.5
    assert level_shifter.delay(time, out, 1.5, True, 0.5, 4.0) == pytest.approx(2.0)
    assert level_shifter.delay(time, out, 1.5, False, 3.5, 5.0) == pytest.approx(1.0)


def test_delay_refuses_an_output_that_answers_the_wrong_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    out = np.array([3.0, 3.0, 0.0, 3.0, 3.0])
    with pytest.raises(MeasureError):
        level_shifter.delay(time, out, 1.5, True, 0.5, 4.0)
    with pytest.raises(MeasureError):
        level_shifter.delay(time, out, 1.5, True, 0.5, 2.0)


def test_input_must_rise_then_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        level_shifter.input_edges(time, np.array([1.2, 0.0, 0.0, 1.2]), 0.6)
    assert level_shifter.input_edges(time, np.array([0.0, 1.2, 1.2, 0.0]), 0.6) == pytest.approx((0.5, 2.5))


# SETTLED STATES

def test_average_of_a_ramp_over_a_window():
    time = np.linspace(0.0, 1.0, 11)
    assert level_shifter.average(time, time, 0.25, 0.65) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        level_shifter.average(time, time, 0.5, 1.5)


def test_settled_refuses_a_crossing_inside_the_window():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 3.0, 3.0])
    level_shifter.settled(time, {"out": (signal, 1.5)}, 2.0, 3.0)
    with pytest.raises(MeasureError):
        level_shifter.settled(time, {"out": (signal, 1.5)}, 1.0, 3.0)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert level_shifter.worst({"high": 2e-9, "low": -5e-9}) == ("low", pytest.approx(5e-9))
    assert level_shifter.worst({"low": -5e-9, "high": 2e-9}) == ("low", pytest.approx(5e-9))
    assert level_shifter.worst({"a": 7.0, "b": 3.0})[1] == level_shifter.worst({"b": 3.0, "a": 7.0})[1] == 7.0
    with pytest.raises(MeasureError):
        level_shifter.worst({})


# POST

def printed_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_post_reads_the_good_case(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "level_shifter_good"))
    assert level_shifter.main(["level_shifter.py"]) == 0
    figures = printed_figures(capsys.readouterr().out)
    # in crosses 0.6 V at 20.5 and 120.5 ns, out and outb cross 1.5 V at 23, 127, 25 and 122 ns
    assert figures["rise_delay_ns"] == pytest.approx(2.5)
    assert figures["fall_delay_ns"] == pytest.approx(6.5)
    assert figures["outb_fall_delay_ns"] == pytest.approx(4.5)
    assert figures["outb_rise_delay_ns"] == pytest.approx(1.5)
    assert figures["delay_ns"] == pytest.approx(6.5)
    # the switching spikes of 100 uA lie outside both windows
    assert figures["static_vdda_high_na"] == pytest.approx(2.0)
    assert figures["static_vdda_low_na"] == pytest.approx(5.0)
    assert figures["static_vdda_na"] == pytest.approx(5.0)
    assert figures["static_vddd_high_na"] == pytest.approx(3.0)
    assert figures["static_vddd_low_na"] == pytest.approx(-1.0)
    assert figures["static_vddd_na"] == pytest.approx(3.0)


@pytest.mark.parametrize("case", ["level_shifter_missing", "level_shifter_garbled", "level_shifter_no_window",
                                  "level_shifter_swapped"])
def test_post_fails_on_bad_input(case, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert level_shifter.main(["level_shifter.py"]) == 1
