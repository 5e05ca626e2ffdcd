import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
import ductreadout  # noqa: E402

# benches/model.py is loaded by its path, because the name model is also the folder of the model
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
import measure  # noqa: E402

# Round values that keep every answer below easy to work by hand. The two gains, the follower
# gain and the offsets are all unequal, so a swapped or dropped term moves every answer.
PARAMETERS = dict(
    corner="tt", temp_c=27.0, run="tests/test_model.py", source="values typed for the tests",
    gain_10x=9.9, gain_1x=0.98,
    follower_gain=0.9, follower_step_v=0.05, follower_curvature=0.0,
    node_cap_f=400e-15, node_cap_slope_f_v=0.0,
    offset_column_mv=[0.5, -0.4, 0.3, 0.2, 0.1, -0.1, -0.2, -0.3, 0.4, -0.5],
    read_noise_uv=150.0, reset_ktc_uv=100.0,
    dark_drift_mv_s=0.0, dark_drift_85c_mv_s=2.0,
    ripple_gain_10x=0.02,
)


def write(tmp_path, **changes):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({**PARAMETERS, **changes}))
    return path


def channel(tmp_path, **changes):
    return ductreadout.Channel(ductreadout.load(write(tmp_path, **changes), "tt"))


# READS

def test_zero_light_reads_the_offset(tmp_path):
    model = channel(tmp_path)
    assert model.read(1, 0.0, 23.2e-6) == pytest.approx(9.9 * -0.4e-3, rel=1e-9)
    assert model.read(1, 0.0, 23.2e-6, setting=1) == pytest.approx(0.98 * -0.4e-3, rel=1e-9)


def test_known_signal(tmp_path):
    # 1 nA for 20 us on 400 fF is 50 mV at the node and 45 mV at the column, plus 0.5 mV of offset
    model = channel(tmp_path)
    assert model.read(0, 1e-9, 20e-6) == pytest.approx(9.9 * 45.5e-3, rel=1e-9)
    assert model.read(0, 1e-9, 20e-6, setting=1) == pytest.approx(0.98 * 45.5e-3, rel=1e-9)


def test_twice_the_current_gives_twice_the_signal(tmp_path):
    model = channel(tmp_path)
    offset = 9.9 * -0.5e-3
    once = model.read(9, 1e-9, 20e-6) - offset
    twice = model.read(9, 2e-9, 20e-6) - offset
    assert twice == pytest.approx(2 * once, rel=1e-9)
    assert once == pytest.approx(9.9 * 45e-3, rel=1e-9)


def test_gains_differ_by_their_ratio(tmp_path):
    model = channel(tmp_path)
    ratio = model.read(2, 0.5e-9, 20e-6, setting=10) / model.read(2, 0.5e-9, 20e-6, setting=1)
    assert ratio == pytest.approx(9.9 / 0.98, rel=1e-9)


def test_reads_clip_at_full_scale(tmp_path):
    model = channel(tmp_path)
    assert model.read(0, 10e-9, 20e-6) == 1.0
    assert model.read(0, 10e-9, 20e-6, setting=1) == 0.3
    assert model.read(0, 10e-9, 20e-6, setting=1, clip=False) == pytest.approx(0.98 * 0.4505, rel=1e-9)


def test_follower_curvature_bends_the_step(tmp_path):
    # 0.1 V at the node, 0.05 V past the step where the follower gain was taken
    model = channel(tmp_path, follower_curvature=-0.1)
    assert model.read(0, 2e-9, 20e-6) == pytest.approx(9.9 * (0.9 * 0.995 * 0.1 + 0.5e-3), rel=1e-9)


def test_node_capacitance_slope(tmp_path):
    # 400 fF x 0.1 V + 100 fF/V x (0.1 V)^2 / 2 = 40.5 fC
    model = channel(tmp_path, node_cap_slope_f_v=100e-15)
    assert model.read(0, 1e-9, 40.5e-6) == pytest.approx(9.9 * (0.09 + 0.5e-3), rel=1e-9)


def test_frame_reads_every_pixel_over_the_window(tmp_path):
    model = channel(tmp_path)
    currents = [k * 0.1e-9 for k in range(10)]
    expected = [9.9 * (0.9 * current * 23.2e-6 / 400e-15 + offset * 1e-3)
                for current, offset in zip(currents, PARAMETERS["offset_column_mv"])]
    assert model.read_frame(currents, 250) == pytest.approx(expected, rel=1e-9)


def test_an_unknown_gain_fails(tmp_path):
    with pytest.raises(ductreadout.ModelError):
        channel(tmp_path).read(0, 1e-9, 20e-6, setting=5)


@pytest.mark.parametrize("pixel", [-1, 10])
def test_a_pixel_outside_the_column_fails(tmp_path, pixel):
    with pytest.raises(ductreadout.ModelError):
        channel(tmp_path).read(pixel, 1e-9, 20e-6)


# DARK DRIFT

def test_dark_drift_at_85c(tmp_path):
    # 2 mV/s for 1 s is 2 mV at the node and 1.8 mV at the column
    model = channel(tmp_path)
    assert model.read(0, 0.0, 1.0, temp_c=85) == pytest.approx(9.9 * 2.3e-3, rel=1e-9)
    assert model.read(0, 0.0, 1.0, temp_c=27) == pytest.approx(9.9 * 0.5e-3, rel=1e-9)


def test_dark_drift_adds_to_the_light(tmp_path):
    model = channel(tmp_path, dark_drift_mv_s=1000.0)
    assert model.read(0, 1e-9, 20e-6) == pytest.approx(9.9 * (0.9 * 50.02e-3 + 0.5e-3), rel=1e-9)


def test_dark_drift_only_where_it_was_simulated(tmp_path):
    with pytest.raises(ductreadout.ModelError):
        channel(tmp_path).dark_drift(50)


# NOISE AND SUPPLY

def test_noise_adds_read_noise_and_one_reset(tmp_path):
    model = channel(tmp_path)
    column = math.hypot(150e-6, 0.9 * 100e-6)
    assert model.noise(10) == pytest.approx(9.9 * column, rel=1e-9)
    assert model.noise(1) == pytest.approx(0.98 * column, rel=1e-9)


def test_supply_error(tmp_path):
    model = channel(tmp_path)
    assert model.supply_error(0.02, 10) == pytest.approx(0.4e-3, rel=1e-9)
    with pytest.raises(ductreadout.ModelError):
        model.supply_error(0.02, 5)


# PARAMETER FILES

def test_saved_parameters_load_back(tmp_path):
    parameters = ductreadout.load(write(tmp_path), "tt")
    again = tmp_path / "again.json"
    ductreadout.save(parameters, again)
    assert ductreadout.load(again, "tt") == parameters


def test_another_corner_is_refused(tmp_path):
    path = write(tmp_path)
    with pytest.raises(ductreadout.ModelError):
        ductreadout.load(path, "slow")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ductreadout.ModelError):
        ductreadout.load(tmp_path / "nothing.json", "tt")


def test_bad_json_fails():
    with pytest.raises(ductreadout.ModelError):
        ductreadout.load(CASES / "garbled.json", "tt")


def test_a_missing_field_fails(tmp_path):
    data = dict(PARAMETERS)
    del data["gain_1x"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ductreadout.ModelError):
        ductreadout.load(path, "tt")


def test_an_unknown_field_fails(tmp_path):
    with pytest.raises(ductreadout.ModelError):
        ductreadout.load(write(tmp_path, gain_100x=99.0), "tt")


@pytest.mark.parametrize("value", ["9.9", None, True, float("nan"), float("inf")])
def test_a_gain_that_is_not_a_finite_number_fails(tmp_path, value):
    with pytest.raises(ductreadout.ModelError):
        ductreadout.load(write(tmp_path, gain_10x=value), "tt")


def test_a_negative_capacitance_fails(tmp_path):
    with pytest.raises(ductreadout.ModelError):
        ductreadout.load(write(tmp_path, node_cap_f=-400e-15), "tt")


@pytest.mark.parametrize("offsets", [[0.1] * 9, [0.1] * 9 + ["0.1"]])
def test_offsets_of_every_pixel_are_needed(tmp_path, offsets):
    with pytest.raises(ductreadout.ModelError):
        ductreadout.load(write(tmp_path, offset_column_mv=offsets), "tt")


def test_a_non_finite_offset_fails(tmp_path):
    with pytest.raises(ductreadout.ModelError):
        ductreadout.load(write(tmp_path, offset_column_mv=[0.1] * 9 + [float("nan")]), "tt")


# INTEGRATION WINDOW

def test_window_of_a_250_cycle_frame():
    # 250 cycles less the 18 from RESET_OFF to CLAMP, at 100 ns
    assert ductreadout.window(250) == pytest.approx(23.2e-6, rel=1e-12)


def test_window_follows_the_slot_events():
    # CLAMP 5 and RESET_OFF 20 leave 15 cycles out of the frame
    assert ductreadout.window(300, CASES / "sequencer_moved.sv") == pytest.approx(28.5e-6, rel=1e-12)


def test_a_frame_shorter_than_ten_slots_fails():
    with pytest.raises(ductreadout.ModelError):
        ductreadout.window(249)
    with pytest.raises(ductreadout.ModelError):
        ductreadout.window(299, CASES / "sequencer_moved.sv")


def test_a_garbled_sequencer_fails():
    with pytest.raises(ductreadout.ModelError):
        ductreadout.window(250, CASES / "sequencer_garbled.sv")


def test_a_missing_sequencer_fails(tmp_path):
    with pytest.raises(ductreadout.ModelError):
        ductreadout.window(250, tmp_path / "sequencer.sv")


# RAMP FIT

def ramp_table(path, current, cap=410e-15, cap_slope=20e-15, follower=0.99, curvature=-0.02, step=10e-9):
    """gain.txt with pixel 0 ramping from the first point of the fit window, at 4.2 us."""
    start = 4.2e-6
    time = np.concatenate([[0.0, 1e-6, 2e-6, 3e-6, 4e-6], np.arange(start, 11.1e-6, step), [11.5e-6, 12e-6]])
    charge = current * np.clip(time - start, 0, None)
    if cap_slope:
        swing = (np.sqrt(cap ** 2 + 2 * cap_slope * charge) - cap) / cap_slope
    else:
        swing = charge / cap
    swing[-2:] = 0.0
    pixel = 2.2 - swing
    column = 1.5 - follower * swing * (1 + curvature * swing)
    flat = np.full_like(time, 1.65)
    rows = np.column_stack([time, flat, flat, pixel, column, flat, np.full_like(time, 3.3)])
    lines = ["time out vcm pixel column reference supply"] + [" ".join(f"{v:.12e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ramp_fit_known_node_and_follower(tmp_path):
    path = ramp_table(tmp_path / "gain.txt", 16e-9)
    found = bench.ramp_fit(path, 16e-9)
    assert found["node_cap_f"] == pytest.approx(410e-15, rel=1e-6)
    assert found["node_cap_slope_f_v"] == pytest.approx(20e-15, rel=1e-3)
    assert found["follower_curvature"] == pytest.approx(-0.02, rel=1e-4)
    assert 0.26 < found["ramp_swing_v"] < 0.28


def test_ramp_fit_scales_with_the_current(tmp_path):
    path = ramp_table(tmp_path / "gain.txt", 16e-9, cap_slope=0.0, curvature=0.0)
    assert bench.ramp_fit(path, 32e-9)["node_cap_f"] == pytest.approx(820e-15, rel=1e-6)


def test_a_small_ramp_fails(tmp_path):
    # 1 nA moves 410 fF by 17 mV over the window
    path = ramp_table(tmp_path / "gain.txt", 1e-9)
    with pytest.raises(bench.BenchError):
        bench.ramp_fit(path, 1e-9)


def test_a_sparse_ramp_fails(tmp_path):
    path = ramp_table(tmp_path / "gain.txt", 16e-9, step=0.5e-6)
    with pytest.raises(bench.BenchError):
        bench.ramp_fit(path, 16e-9)


def test_a_missing_ramp_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.ramp_fit(tmp_path / "gain.txt", 16e-9)


# COMPARISON

def test_compare_picks_the_larger_error_either_way():
    transistor = {0: 0.5, 1: 0.2}
    errors, worst = bench.compare({0: 0.503, 1: 0.195}, transistor)
    assert worst == 1
    assert errors[worst] == pytest.approx(-0.005, rel=1e-9)
    errors, worst = bench.compare({0: 0.497, 1: 0.205}, transistor)
    assert worst == 1
    assert errors[worst] == pytest.approx(0.005, rel=1e-9)


def test_compare_picks_the_larger_error_in_the_first_pixel():
    errors, worst = bench.compare({0: 0.505, 1: 0.197}, {0: 0.5, 1: 0.2})
    assert worst == 0
    assert errors[0] == pytest.approx(0.005, rel=1e-9)


def test_compare_at_1x_is_a_share_of_0_3_v():
    errors, worst = bench.compare({0: 0.103}, {0: 0.1}, setting=1)
    assert errors[worst] == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("model_reads", [{0: 0.5}, {0: 0.5, 1: 0.2, 2: 0.1}, {}])
def test_compare_fails_on_other_pixels(model_reads):
    with pytest.raises(bench.BenchError):
        bench.compare(model_reads, {0: 0.5, 1: 0.2} if model_reads else {})


# DECKS AND FIGURES

def test_deck_replaces_a_param(tmp_path):
    text = bench.deck("gain.sp", tmp_path / "cells.spice", tmp_path / "header.spice", {"iph0": "16n"})
    assert ".param iph0=16n" in text.split("\n")
    assert text.split("\n")[1] == f".include {tmp_path / 'header.spice'}"


def test_deck_with_a_missing_param_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.deck("gain.sp", tmp_path / "cells.spice", tmp_path / "header.spice", {"iph99": "1n"})


def printing(*lines):
    def post(folder):
        print("\n".join(lines))
    return post


def test_figures_reads_a_post():
    assert bench.figures(printing("gain_10x = 9.9327", "follower_gain = 0.9918"), None) == \
        {"gain_10x": 9.9327, "follower_gain": 0.9918}


def test_figures_with_a_garbled_line_fails():
    with pytest.raises(bench.BenchError):
        bench.figures(printing("gain_10x = 9.9327", "gain at 1x: 0.9967"), None)


def test_figures_with_a_word_for_a_number_fails():
    with pytest.raises(bench.BenchError):
        bench.figures(printing("gain_10x = abc"), None)


def test_figures_with_nan_fails():
    with pytest.raises(bench.BenchError):
        bench.figures(printing("gain_10x = nan"), None)


# OFFSET SPREAD

def test_spread_of_the_offsets_is_the_largest_difference():
    offsets = [0.139] * 10
    offsets[0], offsets[9] = -0.258, 0.536
    assert bench.spread(offsets) == pytest.approx(0.794)
    assert bench.spread(offsets[::-1]) == pytest.approx(0.794)


def test_spread_of_equal_offsets_is_zero():
    assert bench.spread([0.1] * 10) == 0


@pytest.mark.parametrize("offsets", [[0.1] * 9, [0.1] * 9 + [float("nan")], []])
def test_spread_needs_ten_finite_offsets(offsets):
    with pytest.raises(bench.BenchError):
        bench.spread(offsets)


# SIDE BY SIDE RUNS

def test_side_by_side_keeps_each_result_under_its_name():
    jobs = {"slow": (lambda value: value * 2, (21,)), "quick": (lambda value: -value, (3,))}
    assert bench.side_by_side(jobs) == {"slow": 42, "quick": -3}


def test_side_by_side_raises_the_first_failure_after_every_job_ends(tmp_path):
    def fail(message):
        raise bench.BenchError(message)

    def mark(name):
        (tmp_path / name).write_text("ran")

    jobs = {"first": (fail, ("first failed",)), "second": (fail, ("second failed",)), "third": (mark, ("third",))}
    with pytest.raises(bench.BenchError, match="first failed"):
        bench.side_by_side(jobs, workers=1)
    assert (tmp_path / "third").read_text() == "ran"


def test_side_by_side_names_the_run_that_printed_no_figure():
    def missing():
        return {}["gain_10x"]

    with pytest.raises(bench.BenchError, match="gain run printed no figure"):
        bench.side_by_side({"gain": (missing, ())})


def block_results(**changes):
    runs = dict(
        gain=dict(gain_10x=9.9, gain_1x=0.99, follower_gain=0.98, follower_step_v=0.05),
        ramp=dict(node_cap_f=412e-15, node_cap_slope_f_v=1e-15, follower_curvature=0.01),
        dark=1.0, dark85=1.8,
        offset=[0.1 * k for k in range(10)],
        noise=dict(read_noise_uv=150.0, reset_ktc_uv=100.0),
        ripple=2e-4)
    runs.update(changes)
    return runs


def test_block_runs_refers_offsets_to_the_column_less_dark_drift():
    found = bench.block_runs(block_results())
    windows = bench.sequence.windows(bench.sequence.SCENARIOS[bench.OFFSET_SCENARIO]())
    assert found["offset_column_mv"][0] == pytest.approx(-0.98 * 1.0 * windows[0], rel=1e-9)
    assert found["offset_column_mv"][9] == pytest.approx(0.9 * 10 / 9.9 - 0.98 * 1.0 * windows[9], rel=1e-9)
    assert found["dark_drift_mv_s"] == 1.0 and found["dark_drift_85c_mv_s"] == 1.8
    assert found["ripple_gain_10x"] == 2e-4 and found["reset_ktc_uv"] == 100.0


def test_block_runs_fails_without_a_run():
    runs = block_results()
    del runs["noise"]
    with pytest.raises(KeyError):
        bench.block_runs(runs)


# SHARED COLUMN

def shared_gains(cpd=410e-15, csn=12e-15):
    return cpd / (cpd + csn), 4 * cpd / (4 * cpd + csn)


def test_shared_column_recovers_its_node_and_ratio():
    full, binned = shared_gains()
    column = ductreadout.SharedColumn(full, binned, 410e-15)
    assert column.sn_capacitance() == pytest.approx(12e-15, rel=1e-9)
    # 4 (Cpd + Csn) / (4 Cpd + Csn) with Csn 12 fF
    assert column.binned_ratio() == pytest.approx(4 * 422 / 1652, rel=1e-9)


def test_shared_read_of_one_photodiode_and_of_four():
    full, binned = shared_gains()
    column = ductreadout.SharedColumn(full, binned, 410e-15)
    # 1 nA for 8 us on 410 fF drops the photodiode by 19.51 mV
    one = column.read([1e-9], 8e-6, 10.0, False)
    assert one == pytest.approx(10 * full * 8e-15 / 410e-15, rel=1e-9)
    four = column.read([1e-9, 0.0, 2e-9, 1e-9], 8e-6, 10.0, True)
    assert four == pytest.approx(10 * binned * 8e-15 / 410e-15, rel=1e-9)
    assert four > one


def test_shared_column_refuses_bad_gains_and_counts():
    full, binned = shared_gains()
    with pytest.raises(ductreadout.ModelError):
        ductreadout.SharedColumn(binned, full, 410e-15)
    with pytest.raises(ductreadout.ModelError):
        ductreadout.SharedColumn(full, binned, 0.0)
    column = ductreadout.SharedColumn(full, binned, 410e-15)
    with pytest.raises(ductreadout.ModelError):
        column.read([1e-9, 1e-9], 8e-6, 10.0, True)
    with pytest.raises(ductreadout.ModelError):
        column.read([1e-9, 1e-9], 8e-6, 10.0, False)
