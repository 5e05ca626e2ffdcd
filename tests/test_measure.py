import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import sequence  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# NOMINAL READ

def test_nominal_window_is_frame_less_18_cycles():
    # 1 nA for 23.2 us on 410 fF is 56.59 mV at the column, 565.9 mV at 10x
    assert measure.nominal(1e-9, 250, 10) == pytest.approx(0.56585, rel=1e-4)
    assert measure.nominal(1e-9, 500, 1) == pytest.approx(1e-9 * 48.2e-6 / 410e-15, rel=1e-6)


# EDGES AND READS

def pulse_record(samples, out_levels, gain_high=True, valid=True):
    time = np.linspace(0, 10e-6, 10001)
    data = {name: np.zeros_like(time) for name in ("sample", "valid", "gain", "pixel0", "pixel1", "pixel2", "pixel3")}
    data["time"] = time
    data["vcm"] = np.full_like(time, 1.5)
    data["out"] = np.full_like(time, 1.5)
    data["valid"][:] = 1.2 * valid
    data["gain"][:] = 1.2 * gain_high
    for (start, pixel), level in zip(samples, out_levels):
        inside = (time >= start) & (time < start + 100e-9)
        data["sample"][inside] = 1.2
        data["out"][(time >= start - 1e-6) & (time < start + 200e-9)] = level
        for bit in range(4):
            data[f"pixel{bit}"][(time >= start - 1e-6) & (time < start + 200e-9)] = 1.2 * ((pixel >> bit) & 1)
    return data


def test_edges_rising_and_falling_are_told_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.edges(time, signal, 0.5) == pytest.approx([0.5])
    assert measure.edges(time, signal, 0.5, rising=False) == pytest.approx([2.5])


def test_reads_take_vcm_less_out_with_pixel_and_gain():
    data = pulse_record([(2e-6, 3), (5e-6, 6)], [1.2, 0.9])
    found = measure.reads(data, 0.6)
    assert [entry["pixel"] for entry in found] == [3, 6]
    assert [entry["read"] for entry in found] == pytest.approx([0.3, 0.6], abs=1e-6)
    assert all(entry["gain"] == 10 and entry["valid"] for entry in found)


def test_judge_counts_only_valid_reads_within_ten_percent():
    currents = [0.0] * 10
    currents[3] = 0.3 / measure.nominal(1.0, 250, 10)
    found = [dict(pixel=3, gain=10, valid=True, read=0.3 + 0.09),
             dict(pixel=3, gain=10, valid=True, read=0.3 - 0.11),
             dict(pixel=3, gain=1, valid=True, read=0.03 + 0.029),
             dict(pixel=3, gain=10, valid=False, read=0.3)]
    judged = measure.judge_reads(found, currents, 250)
    assert [entry["ok"] for entry in judged] == [True, False, True]


def test_judge_refuses_a_pixel_without_current():
    with pytest.raises(measure.MeasureError):
        measure.judge_reads([dict(pixel=12, gain=10, valid=True, read=0.0)], [0.0] * 10, 250)


# RIPPLE FIT

def test_quadrature_fit_finds_peak_between_phases():
    # a 4 mV sinusoid offset by 45 degrees: the worst single phase would read 2.83 mV
    errors = [4e-3 * math.cos(math.radians(phase - 45)) + 1e-4 for phase in (0, 90, 180, 270)]
    assert measure.phase_amplitude(errors) == pytest.approx(4e-3, rel=1e-9)
    assert max(map(abs, errors)) < 3e-3


def test_rejection_of_a_known_case():
    # 4 mV sampled error from 20 mV at gain 10 is 20 log10(10 / 0.2) = 33.98 dB
    errors = [4e-3, 0.0, -4e-3, 0.0]
    assert measure.rejection_db(10.0, errors) == pytest.approx(33.979, abs=1e-3)


def test_fit_needs_four_phases():
    with pytest.raises(measure.MeasureError):
        measure.phase_amplitude([1e-3, 0.0, -1e-3])


def ripple_case(folder, amplitude=4e-3, gain=10.0, drop=None, phases=(0, 90, 180, 270)):
    """A ripple record: reads offset by 0.3 V with a sinusoid 30 degrees off the clamp phase, and each
    phase's gain moved by the ripple in proportion to its read."""
    lines = ["ripple_v 0.02"]
    for phase in phases:
        error = amplitude * math.cos(math.radians(phase - 30))
        lines += [f"signal_gain_{phase} {gain * (1 + error)!r}", f"read_{phase} {0.3 + error!r}"]
    lines = [line for line in lines if drop is None or not line.startswith(drop + " ")]
    (folder / "ripple.txt").write_text("\n".join(lines) + "\n")


def test_post_ripple_of_a_known_case(tmp_path, capsys):
    # 4 mV at the output from 20 mV at gain 10 is 33.98 dB; the 0.3 V offset and the gain's ripple
    # drop out of the four phases
    ripple_case(tmp_path)
    measure.post_ripple(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["ripple_amplitude_mv"]) == pytest.approx(4.0, abs=1e-4)
    assert float(printed["rejection_db"]) == pytest.approx(33.98, abs=0.006)


def test_post_ripple_tells_a_factor_of_two(tmp_path, capsys):
    # twice the ripple at the output is 6.02 dB less rejection; twice the gain, 6.02 dB more
    ripple_case(tmp_path, amplitude=8e-3)
    measure.post_ripple(tmp_path)
    ripple_case(tmp_path, gain=20.0)
    measure.post_ripple(tmp_path)
    found = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.split("\n") if line.startswith("rejection_db")]
    assert found == pytest.approx([27.96, 39.999], abs=0.006)


def test_post_ripple_fails_on_a_missing_phase(tmp_path):
    ripple_case(tmp_path, drop="read_180")
    with pytest.raises(measure.MeasureError, match="read_180"):
        measure.post_ripple(tmp_path)


def test_three_phase_fit_finds_the_amplitude_at_any_phase():
    # 4 mV at 0, 45 and 100 degrees off the first phase, on a 1 mV offset
    for shift in (0, 45, 100):
        errors = [4e-3 * math.cos(math.radians(phase - shift)) + 1e-3 for phase in (0, 120, 240)]
        assert measure.phase_amplitude(errors, (0, 120, 240)) == pytest.approx(4e-3, rel=1e-9)


def test_phase_fit_refuses_uneven_or_too_few_phases():
    with pytest.raises(measure.MeasureError, match="evenly"):
        measure.phase_amplitude([1e-3, 0.0, -1e-3], (0, 90, 180))
    with pytest.raises(measure.MeasureError, match="three or more"):
        measure.phase_amplitude([1e-3, -1e-3], (0, 180))
    with pytest.raises(measure.MeasureError, match="one error each"):
        measure.phase_amplitude([1e-3, 0.0], (0, 120, 240))


def test_shared_ripple_post_of_known_cases(tmp_path, capsys):
    # three phases: 4 mV from 20 mV at gain 10 is 33.98 dB, twice the ripple 6.02 dB less, twice the
    # gain 6.02 dB more
    for amplitude, gain in ((4e-3, 10.0), (8e-3, 10.0), (4e-3, 20.0)):
        ripple_case(tmp_path, amplitude=amplitude, gain=gain, phases=(0, 120, 240))
        measure.POSTS["ripple_shared"](tmp_path)
    found = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.split("\n") if line.startswith("rejection_db")]
    assert found == pytest.approx([33.98, 27.96, 39.999], abs=0.006)


def test_shared_ripple_post_fails_on_a_missing_or_four_phase_record(tmp_path):
    ripple_case(tmp_path, drop="read_240", phases=(0, 120, 240))
    with pytest.raises(measure.MeasureError, match="read_240"):
        measure.POSTS["ripple_shared"](tmp_path)
    ripple_case(tmp_path)
    with pytest.raises(measure.MeasureError, match="read_120"):
        measure.POSTS["ripple_shared"](tmp_path)


def test_post_ripple_fails_on_a_garbled_line(tmp_path):
    ripple_case(tmp_path)
    (tmp_path / "ripple.txt").write_text((tmp_path / "ripple.txt").read_text().replace("read_90 ", "read_90 x"))
    with pytest.raises(measure.MeasureError):
        measure.post_ripple(tmp_path)


# NOISE

def test_autozero_ktc_of_two_picofarads():
    # sqrt(kT x 2.2 pF) / 2 pF at 27 C
    assert measure.autozero_ktc(2e-12, 2.2e-12, 27) == pytest.approx(47.7e-6, rel=2e-3)


def test_reset_ktc_of_a_pixel_node():
    # sqrt(kT / 420 fF) at 27 C is 99.3 uV, and twice the capacitance gives 1/sqrt(2) of it
    assert measure.reset_ktc(420e-15, 27.0) == pytest.approx(99.3e-6, rel=2e-3)
    assert measure.reset_ktc(840e-15, 27.0) == pytest.approx(99.3e-6 / math.sqrt(2), rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.reset_ktc(0.0, 27.0)


def test_vrst_noise_counts_two_releases():
    # 50 uVrms at each of two independent releases is 70.7 uVrms, not 100 and not 50
    assert measure.vrst_noise() == pytest.approx(70.71e-6, rel=1e-3)
    assert measure.vrst_noise(50e-6, 1) == pytest.approx(50e-6)
    with pytest.raises(measure.MeasureError):
        measure.vrst_noise(50e-6, 0)


def test_read_noise_is_root_sum_of_squares():
    assert measure.read_noise(3e-6, 4e-6, [12e-6]) == pytest.approx(13e-6)
    with pytest.raises(measure.MeasureError):
        measure.read_noise(3e-6, -4e-6, [])


# DRIFT

def test_drift_picks_the_larger_level_in_either_order():
    # 0.41 fA on 410 fF is 1 mV/s; 0.82 fA is 2 mV/s
    first = (0.41e-15, 410e-15, 1.2)
    second = (-0.82e-15, 410e-15, 1.55)
    assert measure.drift([first, second])[0] == pytest.approx(2.0)
    assert measure.drift([second, first])[0] == pytest.approx(2.0)
    assert measure.drift([second, first])[1][2] == 1.55


def test_dark_post_reads_a_case(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "dark_good"))
    assert measure.main(["measure.py", "dark"]) == 0
    printed = capsys.readouterr().out
    # 0.8 fA on 400 fF at 1.55 V with the well at 1.18 V is the worst, 2 mV/s
    assert "drift_mv_s = 2\n" in printed
    assert "drift_level_v = 1.55\n" in printed
    assert "drift_vpw_v = 1.18\n" in printed
    assert "drift_raw_mv_s = 2.1\n" in printed
    assert "drift_same_sign = 1" in printed


def test_dark_post_reads_a_sweep_of_levels(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "dark_sweep"))
    assert measure.main(["measure.py", "dark"]) == 0
    printed = capsys.readouterr().out
    # 0.82 fA on 410 fF at 1.4 V with the well at 1.18 V is the worst, 2 mV/s; 1.2 V leaks into the node
    assert "drift_mv_s = 2\n" in printed
    assert "drift_level_v = 1.4\n" in printed
    assert "drift_vpw_v = 1.18\n" in printed
    assert "drift_same_sign = 0" in printed


@pytest.mark.parametrize("case", ["dark_missing", "dark_garbled", "dark_no_header"])
def test_dark_post_fails_on_bad_input(case, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert measure.main(["measure.py", "dark"]) == 1


# SETTLING AND START-UP

def test_settle_time_of_an_exponential():
    # 1 V step from 0.55 us with tau 240 ns: 1 mV is reached ln(1000) tau later
    time = np.linspace(0, 6e-6, 60001)
    signal = np.where(time < 0.55e-6, 1.5, 0.5 + np.exp(-(time - 0.55e-6) / 240e-9))
    settle, final = measure.settle_time(time, signal, 0.0, 1e-3, 5.5e-6)
    assert final == pytest.approx(0.5, abs=1e-6)
    assert settle == pytest.approx(0.55e-6 + 240e-9 * math.log(1000), rel=2e-3)


def test_settle_final_value_from_a_short_record_is_refused():
    time = np.linspace(0, 2.1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.zeros_like(time), 0.0, 1e-3, 2.2e-6)


def test_startup_takes_the_latest_signal_in_either_order():
    time = np.linspace(0, 10e-6, 1001)
    early = np.where(time < 3e-6, 0.0, 1.0)
    late = np.where(time < 6e-6, 0.0, 1.0)
    first = measure.startup_time(time, {"a": (early, 0.9, 1.1), "b": (late, 0.9, 1.1)}, 1e-6)
    second = measure.startup_time(time, {"b": (late, 0.9, 1.1), "a": (early, 0.9, 1.1)}, 1e-6)
    assert first == second == pytest.approx(5e-6, abs=2e-8)


# AMPLIFIER GAIN

def amplifier_case(folder, out_step=-0.5, setup="clamp 4e-06\nsample 5.7e-06\n"):
    # A 50 mV step on the signal column at 4.1 us; OUT moves by out_step. Both inputs move by
    # 30 mV during autozero, which must not count.
    time = np.linspace(0, 6e-6, 601)
    common = np.where(time < 2e-6, 0.0, 0.03)
    column = 2.2 + common + np.where(time < 4.1e-6, 0.0, 0.05)
    reference = 2.2 + common
    out = 1.5 + 0.002 * (time > 2e-6) + out_step * np.clip((time - 4.1e-6) / 0.3e-6, 0, 1)
    rows = "\n".join(f"{t:.6e} {o:.6e} {c:.6e} {r:.6e}" for t, o, c, r in zip(time, out, column, reference))
    (folder / "amplifier_gain.txt").write_text("time out column reference\n" + rows + "\n")
    if setup is not None:
        (folder / "amplifier_gain_setup.txt").write_text(setup)


def test_amplifier_gain_of_a_known_step(tmp_path, capsys, monkeypatch):
    amplifier_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "amplifier_gain"]) == 0
    printed = capsys.readouterr().out
    assert "column_step_mv = 50.000\n" in printed
    assert "gain_10x = 10.0000\n" in printed


def test_amplifier_gain_keeps_its_sign(tmp_path, capsys, monkeypatch):
    # OUT rising with the column is a gain of -10, never +10
    amplifier_case(tmp_path, out_step=0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "amplifier_gain"]) == 0
    assert "gain_10x = -10.0000\n" in capsys.readouterr().out


@pytest.mark.parametrize("setup", [None, "clamp 4e-06\n", "clamp 4e-06\nsample soon\n", "clamp 4e-06\nsample 9e-06\n"])
def test_amplifier_gain_fails_on_bad_input(setup, tmp_path, monkeypatch):
    amplifier_case(tmp_path, setup=setup)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "amplifier_gain"]) == 1


def test_amplifier_gain_fails_without_a_table(tmp_path, monkeypatch):
    (tmp_path / "amplifier_gain_setup.txt").write_text("clamp 4e-06\nsample 5.7e-06\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "amplifier_gain"]) == 1


# FILES

def test_table_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.table(tmp_path / "none.txt", ["time"])
    path = tmp_path / "bad.txt"
    path.write_text("time out\n0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.table(path, ["time", "out"])
    path.write_text("time out\n0 1\n1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.table(path, ["time", "vcm"])


# LEVEL SHIFTER START-UP

SUPPLY = 3.3


def shifter_case(folder, case, out, outb, state):
    """Files as the start-up deck writes them, with the bands of the input's state."""
    low, high = (-1, 0.1 * SUPPLY), (0.9 * SUPPLY, 10)
    bands = {"out": high, "outb": low} if state == "high" else {"out": low, "outb": high}
    lines = ["supplies_up 7.8E-06"] + [f"{side}_{name} {bands[name][index]}"
                                       for name in ("out", "outb") for index, side in enumerate(("low", "high"))]
    (folder / f"setup_{case}.txt").write_text("\n".join(lines) + "\n")
    time = np.linspace(0, 30e-6, 3001)
    rows = [" time out outb"] + [f" {t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(time, out(time), outb(time))]
    (folder / f"startup_{case}.txt").write_text("\n".join(rows) + "\n")


def step(at, before, after):
    return lambda time: np.where(time < at, before, after)


def shifter_folder(folder, late=9.0e-6):
    # input high, analog first: out rises and outb falls only at `late`, all others at 7 us
    for case in measure.SHIFTER_CASES:
        state = case.split("_")[0]
        at = late if case == "high_analog_first" else 7e-6
        high, low = step(at, 0.0, SUPPLY), step(at, SUPPLY, 0.0)
        out, outb = (high, low) if state == "high" else (low, high)
        shifter_case(folder, case, out, outb, state)


def test_shifter_startup_is_the_latest_case(tmp_path, capsys):
    shifter_folder(tmp_path)
    measure.post_startup(tmp_path, measure.SHIFTER_CASES)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["startup_us"]) == pytest.approx(1.2, abs=0.02)
    assert float(printed["startup_high_analog_first_us"]) == pytest.approx(1.2, abs=0.02)
    assert float(printed["startup_low_digital_first_us"]) == 0.0
    assert len(printed) == 5


def test_shifter_output_on_the_wrong_rail_fails(tmp_path):
    shifter_folder(tmp_path)
    # input high, but outb ends high and out low, as if the latch had kept the wrong state
    shifter_case(tmp_path, "high_digital_first", step(7e-6, SUPPLY, 0.0), step(7e-6, 0.0, SUPPLY), "high")
    with pytest.raises(measure.MeasureError, match="outb? is still outside"):
        measure.post_startup(tmp_path, measure.SHIFTER_CASES)


def test_shifter_startup_fails_on_missing_or_garbled_files(tmp_path, monkeypatch):
    shifter_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "level_shifter_startup"]) == 0

    (tmp_path / "startup_low_digital_first.txt").unlink()
    assert measure.main(["measure.py", "level_shifter_startup"]) == 1

    shifter_folder(tmp_path)
    (tmp_path / "setup_high_digital_first.txt").write_text("supplies_up 7.8E-06\nlow_out 2.97\n")
    with pytest.raises(measure.MeasureError, match="high_out"):
        measure.post_startup(tmp_path, measure.SHIFTER_CASES)

    (tmp_path / "setup_high_digital_first.txt").write_text("supplies_up\n")
    assert measure.main(["measure.py", "level_shifter_startup"]) == 1

    shifter_folder(tmp_path)
    path = tmp_path / "startup_low_analog_first.txt"
    path.write_text(path.read_text().replace("3.300000e+00", "nan", 1))
    assert measure.main(["measure.py", "level_shifter_startup"]) == 1


# OFFSET

def offset_record(path, scenario, offsets_mv, end=None):
    """vcm less out at each read's sample is ten times the pixel's offset, and something else between."""
    slots = sequence.times(sequence.SCENARIOS[scenario]())[-10:]
    time = np.arange(0, end or slots[-1]["sample"] + 1e-6, 10e-9)
    out = np.full_like(time, 1.4)
    for slot in slots:
        inside = np.abs(time - slot["sample"]) < 200e-9
        out[inside] = 1.5 - 10 * offsets_mv[slot["pixel"]] * 1e-3
    rows = ["time out vcm"] + [f"{t:.9e} {v:.9e} 1.5" for t, v in zip(time, out)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("post, scenario", [("offset", "lead"), ("offset_frames", "frames")])
def test_offset_post_reads_each_pixel_at_its_own_sample(post, scenario, tmp_path, capsys):
    offsets = [0.3 + 0.01 * k for k in range(10)]
    offsets[4] = -0.2
    offset_record(tmp_path / "offset.txt", scenario, offsets)
    measure.POSTS[post](tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["offset_p4_mv"]) == pytest.approx(-0.2, abs=1e-4)
    assert float(printed["offset_p9_mv"]) == pytest.approx(0.39, abs=1e-4)
    assert float(printed["offset_p0_less_rest_mv"]) == pytest.approx(0.3 - (sum(offsets) - 0.3) / 9, abs=1e-4)


def test_offset_post_fails_on_a_short_or_missing_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.post_offset(tmp_path)
    offset_record(tmp_path / "offset.txt", "lead", [0.3] * 10, end=20e-6)
    with pytest.raises(measure.MeasureError):
        measure.post_offset(tmp_path)


# SHARED COLUMN OFFSETS

def shared_record(folder, offsets_mv, drop=None):
    """A short-column record in which OUT sits 10 x offset below VCM through each slot's sample."""
    states = sequence.SCENARIOS["shared_full"]()
    slots = sequence.times(states)
    time = np.arange(0, len(states) * 100e-9, 10e-9)
    out = np.full_like(time, 1.5)
    for slot, offset in zip(slots, offsets_mv):
        out[(time > slot["sample"] - 50e-9) & (time < slot["sample"] + 50e-9)] = 1.5 - 10 * offset * 1e-3
    lines = ["time out vcm"] + [f"{a:.9g} {b:.9g} 1.5" for a, b in zip(time, out)]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    (folder / "short.txt").write_text("\n".join(lines) + "\n")


def test_shared_offsets_in_slot_order(tmp_path, capsys):
    # unequal offsets, so a swapped slot or a factor of 10 shows
    offsets = [0.5, -1.0, 2.0, -3.0, 0.25, 4.0, -0.75, 1.5]
    shared_record(tmp_path, offsets)
    measure.post_shared_offset(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    names = [f"offset_p{pixel}{letter}_mv" for pixel in (0, 1) for letter in "abcd"]
    assert list(printed) == names
    assert [float(printed[name]) for name in names] == pytest.approx(offsets, abs=1e-4)


def test_shared_offsets_fail_on_a_missing_column(tmp_path):
    shared_record(tmp_path, [0.0] * 8)
    text = (tmp_path / "short.txt").read_text().replace("time out vcm", "time out")
    (tmp_path / "short.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.post_shared_offset(tmp_path)


def test_shared_reads_of_the_first_slot_alone(tmp_path):
    shared_record(tmp_path, [2.0, -1.0])
    data = measure.table(tmp_path / "short.txt", ["time", "out", "vcm"])
    reads = measure.shared_reads(data, "full_slot")
    assert [(pixel, diodes) for pixel, diodes, _ in reads] == [(0, [0])]
    assert reads[0][2] == pytest.approx(20e-3, abs=1e-7)


# WHOLE SHARED CHANNEL

def shared_readout_case(folder, binned, reads_v, drop=None):
    """A record with one valid sample per read: (pixel, photodiode, gain, VCM less OUT in V)."""
    time = np.arange(0, 2e-6 * (len(reads_v) + 1), 10e-9)
    columns = {name: np.zeros_like(time) for name in ("sample", "valid", "gain", "pixel0", "pixel1", "pixel2",
                                                       "pixel3", "photodiode0", "photodiode1")}
    columns["vcm"] = np.full_like(time, 1.5)
    columns["out"] = np.full_like(time, 1.5)
    columns["valid"][:] = 1.2
    for index, (pixel, diode, gain, read) in enumerate(reads_v):
        window = (time >= (index + 0.5) * 2e-6) & (time < (index + 1.5) * 2e-6)
        for bit in range(4):
            columns[f"pixel{bit}"][window] = 1.2 * ((pixel >> bit) & 1)
        for bit in range(2):
            columns[f"photodiode{bit}"][window] = 1.2 * ((diode >> bit) & 1)
        columns["gain"][window] = 1.2 if gain == 10 else 0.0
        columns["out"][window] = 1.5 - read
        columns["sample"][(time >= (index + 1) * 2e-6) & (time < (index + 1) * 2e-6 + 100e-9)] = 1.2
    names = ["time", "out", "vcm", "sample", "valid", "gain", "pixel0", "pixel1", "pixel2", "pixel3",
             "photodiode0", "photodiode1"]
    lines = [" ".join(names)] + [" ".join(f"{(time if name == 'time' else columns[name])[k]:.9g}" for name in names)
                                 for k in range(len(time))]
    (folder / "readout.txt").write_text("\n".join(lines) + "\n")
    setup = {"frame_cycles": 250, "vddd": 1.2, "light": 1e-9, "binned": int(binned), "power_w": 7e-4}
    (folder / "readout_setup.txt").write_text("".join(f"{k} {v}\n" for k, v in setup.items() if k != drop))


def test_shared_readout_against_its_nominal(tmp_path, capsys):
    # pixel 2 binned: 10 x 2 nA x 23 us / 410 fF = 1.122 V, read 2% of full scale low; pixel 1 at 1x on
    # 0.3 V full scale, 1 nA: 56.1 mV, read exact
    nominal_2 = 10 * 2e-9 * 23e-6 / 410e-15
    shared_readout_case(tmp_path, True, [(2, 0, 10, nominal_2 - 0.02), (1, 0, 1, 1e-9 * 23e-6 / 410e-15)])
    measure.post_shared_readout(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["nominal_p2_10x_mv"]) == pytest.approx(nominal_2 * 1e3, abs=1e-3)
    assert float(printed["error_p2_10x_fs_pct"]) == pytest.approx(-2.0, abs=0.01)
    assert float(printed["error_p1_1x_fs_pct"]) == pytest.approx(0.0, abs=0.01)
    assert printed["reads"] == "2" and printed["reads_ok"] == "2"
    assert float(printed["power_mw"]) == pytest.approx(0.7)


def test_shared_readout_takes_each_photodiodes_light_in_full_mode(tmp_path, capsys):
    # photodiode d of pixel 3 takes 1.3 x 3 x 1 nA; a read of photodiode a's level misses by 0.6 x 3 nA
    level_d = 10 * 3.9e-9 * 23e-6 / 410e-15
    shared_readout_case(tmp_path, False, [(3, 3, 10, level_d / 10), (3, 0, 10, level_d / 10)])
    measure.post_shared_readout(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["nominal_p3d_10x_mv"]) == pytest.approx(level_d * 1e3, rel=1e-6)
    assert float(printed["nominal_p3a_10x_mv"]) == pytest.approx(level_d * 0.7 / 1.3 * 1e3, rel=1e-6)


def test_shared_readout_fails_without_its_power(tmp_path):
    shared_readout_case(tmp_path, True, [(1, 0, 10, 0.05)], drop="power_w")
    with pytest.raises(measure.MeasureError, match="power_w"):
        measure.post_shared_readout(tmp_path)


# LONG FRAME OF THE SHARED COLUMN

def long_case(folder, reference=(0.02e-3, -0.01e-3, 0.0, 0.03e-3), column=1.9e-3, swap=False, drop=None):
    """A long-frame record: each column step grows by 1.9 mV over the long frame, each reference step by
    the given shift, and each read at 10x by ten times their difference."""
    lines = ["long_stretch_s 0.99997"]
    for slot in range(1, 5):
        base = {"reference": 0.050 + 0.001 * slot, "column": 0.060 + 0.002 * slot, "read": 0.1 + 0.01 * slot}
        long = {"reference": base["reference"] + reference[slot - 1], "column": base["column"] + column,
                "read": base["read"] + 10 * (column - reference[slot - 1])}
        runs = (long, base) if swap else (base, long)
        for run, values in enumerate(runs):
            lines += [f"{kind}:{run}:{slot} {values[kind]!r}" for kind in values]
    lines = [line for line in lines if drop is None or not line.startswith(drop + " ")]
    (folder / "long.txt").write_text("\n".join(lines) + "\n")


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)}


def test_long_frame_post_of_a_known_case(tmp_path, capsys):
    long_case(tmp_path)
    measure.post_shared_long(tmp_path)
    found = printed_figures(capsys)
    assert found["reference_shift_p0a_mv"] == pytest.approx(0.02, abs=1e-6)
    assert found["reference_shift_p0b_mv"] == pytest.approx(-0.01, abs=1e-6)
    assert found["column_shift_p0c_mv"] == pytest.approx(1.9, abs=1e-6)
    # the read at 10x, referred to the column: the column step less the reference step
    assert found["read_shift_p0d_mv"] == pytest.approx(1.87, abs=1e-6)
    assert found["reference_shift_mv"] == pytest.approx(0.03, abs=1e-6)


def test_long_frame_post_keeps_the_sign_of_the_long_run(tmp_path, capsys):
    # the long frame written as run 0: every shift changes sign, and the worst is still the largest
    long_case(tmp_path, reference=(0.02e-3, -0.05e-3, 0.0, 0.03e-3), swap=True)
    measure.post_shared_long(tmp_path)
    found = printed_figures(capsys)
    assert found["column_shift_p0a_mv"] == pytest.approx(-1.9, abs=1e-6)
    assert found["reference_shift_p0b_mv"] == pytest.approx(0.05, abs=1e-6)
    assert found["reference_shift_mv"] == pytest.approx(0.05, abs=1e-6)


def test_long_frame_post_fails_on_a_missing_or_garbled_record(tmp_path):
    long_case(tmp_path, drop="reference:1:3")
    with pytest.raises(measure.MeasureError, match="reference:1:3"):
        measure.post_shared_long(tmp_path)
    long_case(tmp_path)
    (tmp_path / "long.txt").write_text((tmp_path / "long.txt").read_text().replace("column:0:1 ", "column:0:1 x"))
    with pytest.raises(measure.MeasureError):
        measure.post_shared_long(tmp_path)
    long_case(tmp_path)
    (tmp_path / "long.txt").write_text((tmp_path / "long.txt").read_text().replace("long_stretch_s 0.99997", "long_stretch_s 0"))
    with pytest.raises(measure.MeasureError, match="stretch"):
        measure.post_shared_long(tmp_path)
