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


# KNOWN STATE

def bank(high_out, low_out):
    """A record of one shifter each way, out as given and outb at the 3 V rail."""
    time = np.array([0.0, 1.0, 2.0])
    return {"time": time, "vdda": np.full(3, 3.0),
            "out_high0": np.full(3, high_out), "outb_high0": np.full(3, 3.0),
            "out_low0": np.full(3, low_out), "outb_low0": np.full(3, 3.0)}


def test_known_state_levels_keep_each_input_apart_in_either_order():
    levels = level_shifter.known_state_levels(bank(0.02, 0.07), 1, 0.0, 2.0)
    assert levels["high"] == pytest.approx((0.02, 0.0))
    assert levels["low"] == pytest.approx((0.07, 0.0))
    levels = level_shifter.known_state_levels(bank(0.07, 0.02), 1, 0.0, 2.0)
    assert levels["high"] == pytest.approx((0.07, 0.0))
    assert levels["low"] == pytest.approx((0.02, 0.0))


def test_window_extremes_take_the_magnitude():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found = level_shifter.window_extremes(time, {"a": np.array([0.0, -0.3, 0.2, 5.0])}, 0.0, 2.0)
    assert found["a"] == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        level_shifter.window_extremes(time, {"a": time}, 2.0, 4.0)


def test_known_state_post_reads_the_good_case(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "known_state_good"))
    assert level_shifter.main(["level_shifter.py", "known_state"]) == 0
    figures = printed_figures(capsys.readouterr().out)
    # held: out worst on a low-input shifter, outb worst on a high-input one
    assert figures["held_out_v"] == pytest.approx(0.06)
    assert figures["held_outb_drop_v"] == pytest.approx(0.05)
    assert figures["fall_high_out_v"] == pytest.approx(0.04)
    assert figures["fall_high_outb_drop_v"] == pytest.approx(0.1)
    assert figures["fall_low_out_v"] == pytest.approx(0.005)
    assert figures["fall_low_outb_drop_v"] == pytest.approx(0.03)
    # the 1 mA spikes between the windows stay out of every average
    assert figures["held_vdda_ua"] == pytest.approx(0.002)
    assert figures["operating_vdda_ua"] == pytest.approx(1.0)
    assert figures["fallen_vdda_ua"] == pytest.approx(0.004)
    assert figures["known_state_vdda_ua"] == pytest.approx(0.004)


@pytest.mark.parametrize("case", ["known_state_missing", "known_state_garbled", "known_state_no_window",
                                  "known_state_swapped"])
def test_known_state_post_fails_on_bad_input(case, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert level_shifter.main(["level_shifter.py", "known_state"]) == 1


def test_post_names_a_known_mode():
    assert level_shifter.main(["level_shifter.py", "static"]) == 2
