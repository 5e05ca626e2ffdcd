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


LEAD = sequence.LEAD_SLOT * 10


# LEAD-IN

def test_lead_in_releases_each_pixel_while_it_alone_is_selected():
    states = sequence.SCENARIOS["lead"]()
    for pixel in range(10):
        releases = [cycle for cycle in range(1, LEAD) if states[cycle - 1][f"rst{pixel}"] and not states[cycle][f"rst{pixel}"]]
        assert releases == [sequence.LEAD_SLOT * (pixel + 1) - 1]
        selected = [k for k in range(10) if states[releases[0]][f"sel{k}"]]
        assert selected == [pixel]


def test_lead_in_hands_over_make_before_break_from_pixel_9_to_0():
    states = sequence.SCENARIOS["lead"]()
    for cycle, state in enumerate(states):
        assert any(state[f"sel{k}"] for k in range(10)), f"the column floats at cycle {cycle}"
    assert states[LEAD]["sel0"] and states[LEAD]["sel9"]
    assert states[LEAD + 1]["sel0"] and not states[LEAD + 1]["sel9"]
    slot = sequence.LEAD_SLOT
    assert states[slot]["sel0"] and states[slot]["sel1"] and states[slot + 1]["sel1"] and not states[slot + 1]["sel0"]


def test_lead_in_read_frame_matches_the_flush_frames_read_frame():
    lead, frames = sequence.SCENARIOS["lead"](), sequence.SCENARIOS["frames"]()
    assert len(lead) == LEAD + 250
    assert lead[LEAD + 1:] == frames[len(frames) - 250 + 1:]
    reference = [cycle for cycle in range(1, LEAD + 1) if lead[cycle - 1]["rstref"] and not lead[cycle]["rstref"]]
    assert reference == [LEAD + sequence.CLAMP - sequence.REFERENCE_LEAD]


def test_read_windows_of_the_lead_in_and_of_the_flush_frame():
    lead = sequence.windows(sequence.SCENARIOS["lead"]())
    assert lead[0] == pytest.approx(5.8e-6) and lead[9] == pytest.approx(22.9e-6)
    assert lead[5] - lead[4] == pytest.approx(1.9e-6)
    assert list(sequence.windows(sequence.SCENARIOS["frames"]()).values()) == pytest.approx([23.2e-6] * 10)


def test_a_read_without_a_release_fails():
    states = sequence.SCENARIOS["lead"]()
    for state in states:
        state["rst3"] = 0
    with pytest.raises(ValueError, match="pixel 3"):
        sequence.windows(states)


# LINE SOURCES

def test_line_places_each_edge_by_its_own_parameters():
    states = [dict(rst4=0), dict(rst4=1), dict(rst4=1), dict(rst4=0)]
    text = sequence.line(states, "rst4")
    assert text.startswith("vline_rst4 line_rst4 0 pwl(0 0 {1e-07+reset_rise_0} 0 {1e-07+reset_rise_10} 0.1 ")
    assert "{3e-07+reset_fall_100} 1 {3e-07+reset_fall_90} 0.9" in text and text.endswith("{3e-07+reset_fall_0} 0)")
    assert "fall" not in text.split("3e-07")[0]


def test_each_line_takes_the_shifter_output_measured_with_its_load():
    assert [sequence.load(name) for name in ("rst0", "rstref", "sel9", "selref", "az", "gain")] == \
        ["reset", "reset", "select", "select", "az", "az"]
    assert sequence.load("gain", complement=True) == "azb"
    with pytest.raises(KeyError):
        sequence.load("sample")


def test_complement_line_is_inverted_with_the_azb_parameters():
    states = [dict(gain=1), dict(gain=0)]
    text = sequence.line(states, "gain", complement=True)
    assert text.startswith("vline_gainb line_gainb 0 pwl(0 0 {1e-07+azb_rise_0} 0 ")
    assert "az_" not in text


def test_lines_take_the_autozero_pair_from_a_drawn_shifter(tmp_path, monkeypatch):
    out = tmp_path / "lines.inc"
    monkeypatch.setattr(sys, "argv", ["sequence.py", "slot", "--lines", "--out", str(out)])
    sequence.main()
    text = out.read_text()
    assert "vcontrol_az control_az 0 pwl(" in text
    assert "vline_az " not in text and "vline_azb " not in text
    assert "vline_gainb line_gainb 0 pwl(" in text and "vline_rst0 line_rst0 0 pwl(" in text


# SHARED COLUMN

@pytest.mark.parametrize("mode", ["full", "binned"])
def test_shared_windows_are_equal(mode):
    states = sequence.shared_run(mode)
    assert set(sequence.shared_windows(states).values()) == {80}


@pytest.mark.parametrize("mode, release", [("full", 80), ("binned", 5)])
def test_shared_reference_released_a_fixed_time_before_each_transfer(mode, release):
    states = sequence.shared_run(mode)
    for diode in range(4):
        name = f"txref{diode}"
        changes = [cycle for cycle in range(1, len(states)) if states[cycle][name] != states[cycle - 1][name]]
        rises = [cycle for cycle in changes if states[cycle][name]]
        for rise in rises:
            falls = [cycle for cycle in changes if not states[cycle][name] and cycle < rise]
            assert rise - falls[-1] == release


def test_shared_full_mode_opens_one_transfer_switch_of_a_pixel_at_a_time():
    states = sequence.shared_run("full")
    for state in states[sequence.PRIME:]:
        for pixel in (0, 1):
            assert sum(state[f"tx{4 * pixel + diode}"] for diode in range(4)) <= 1


def test_shared_node_held_unless_its_pixel_is_read():
    states = sequence.shared_run("binned")
    for state in states:
        for pixel in (0, 1):
            if not state[f"sel{pixel}"]:
                assert state[f"rst{pixel}"] == 1


def test_shared_lead_in_too_short_fails():
    with pytest.raises(ValueError):
        sequence.shared_run("full", lead_in=50)


# LONG FRAME OF THE SHARED COLUMN

def test_long_frame_holds_the_reference_through_the_idle_and_releases_it_80_cycles_before():
    states = sequence.SCENARIOS["shared_long"]()
    idle = sequence.SHARED_LEAD + 8 * sequence.SLOT
    second = idle + sequence.LONG_IDLE
    assert len(states) == second + 4 * sequence.SLOT
    for diode in range(4):
        name = f"txref{diode}"
        transfer = second + diode * sequence.SLOT + sequence.TRANSFER_ON
        release = transfer - 80
        assert all(states[cycle][name] for cycle in range(idle, release))
        assert not any(states[cycle][name] for cycle in range(release, transfer))
        assert states[transfer][name] == 1
    # pixel 0's photodiodes keep their transfer switches off from their first-frame reads to the second frame
    for diode in range(4):
        name = f"tx{diode}"
        assert not any(states[cycle][name] for cycle in range(idle, second + diode * sequence.SLOT + 1))
        assert states[second + diode * sequence.SLOT + sequence.TRANSFER_ON][name] == 1


def test_long_frame_stretch_starts_after_the_handover_and_before_any_release():
    states = sequence.SCENARIOS["shared_long"]()
    at = sequence.STRETCHED["shared_long"]
    names = [name for name in states[0] if name not in ("sample", "pixel", "photodiode")]
    assert all(states[at - 1][name] == states[at][name] for name in names)
    assert states[at]["sel0"] == 1 and states[at]["sel1"] == 0
    first_release = min(cycle for cycle in range(at, len(states)) for name in names
                        if states[cycle][name] != states[cycle - 1][name])
    assert first_release > at


def test_long_frame_lines_stretch_only_the_later_edges(tmp_path, monkeypatch):
    out = tmp_path / "lines.inc"
    monkeypatch.setattr(sys, "argv", ["sequence.py", "shared_long", "--lines", "--out", str(out)])
    sequence.main()
    text = out.read_text()
    assert ".param long_stretch=0.99997\n" in text and ".param stretch=0\n" in text
    tx0 = next(line for line in text.split("\n") if line.startswith("vline_tx0 "))
    assert "{2.1e-06+reset_fall_100}" in tx0 and "{4.01e-05+stretch+reset_rise_0}" in tx0
    mark = next(line for line in text.split("\n") if line.startswith("vmark "))
    # a rise 50 ns after each clamp and a fall at each sample, four reads
    assert mark.count("+stretch+0}") == 8 and mark.count("+stretch+10p}") == 8
    assert "{4.0352e-05+stretch+0} 0 {4.0352e-05+stretch+10p} 1" in mark
