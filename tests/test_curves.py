import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import ductreadout  # noqa: E402
import measure  # noqa: E402
import plot_dark  # noqa: E402
import plot_transfer  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ideal_channel():
    """Gains of exactly 10 and 1, a unity follower and 400 fF, with no offset or leakage."""
    parameters = ductreadout.Parameters(
        corner="tt", temp_c=27.0, run="test", source="test", gain_10x=10.0, gain_1x=1.0, follower_gain=1.0,
        follower_step_v=0.05, follower_curvature=0.0, node_cap_f=400e-15, node_cap_slope_f_v=0.0,
        offset_column_mv=[0.0] * 10, read_noise_uv=0.0, reset_ktc_uv=0.0, dark_drift_mv_s=0.0,
        dark_drift_85c_mv_s=0.0, ripple_gain_10x=0.0)
    return ductreadout.Channel(parameters)


def read(pixel, gain, value):
    return dict(pixel=pixel, gain=gain, read=value, valid=True)


# TRANSFER PAIRS

def test_pairs_of_a_known_case():
    # 1 nA over 250 - 18 cycles of 100 ns on 400 fF is 58 mV at the node
    judged = [read(0, 10, 0.0), read(1, 10, 0.57), read(0, 1, 0.0), read(1, 1, 0.0551)]
    rows = plot_transfer.pairs(judged, [0.0, 1e-9], 250, ideal_channel())
    assert [(row["gain"], row["pixel"]) for row in rows] == [(10, 0), (10, 1), (1, 0), (1, 1)]
    assert rows[1]["model"] == pytest.approx(0.58, rel=1e-6)
    assert rows[3]["model"] == pytest.approx(0.058, rel=1e-6)
    # model less transistor, over 1 V at 10x and 0.3 V at 1x
    assert rows[1]["difference_pct"] == pytest.approx(1.0, rel=1e-4)
    assert rows[3]["difference_pct"] == pytest.approx(0.9667, rel=1e-3)
    assert rows[0]["difference_pct"] == pytest.approx(0.0, abs=1e-9)


def test_pairs_do_not_depend_on_the_order_of_the_reads():
    judged = [read(0, 10, 0.0), read(1, 10, 0.57), read(0, 1, 0.0), read(1, 1, 0.0551)]
    forward = plot_transfer.pairs(judged, [0.0, 1e-9], 250, ideal_channel())
    backward = plot_transfer.pairs(judged[::-1], [0.0, 1e-9], 250, ideal_channel())
    assert forward == backward


def test_pairs_need_both_gains_of_every_pixel():
    judged = [read(0, 10, 0.0), read(1, 10, 0.57), read(0, 1, 0.0)]
    with pytest.raises(plot_transfer.CurveError):
        plot_transfer.pairs(judged, [0.0, 1e-9], 250, ideal_channel())


def test_pairs_refuse_a_pixel_read_twice():
    judged = [read(0, 10, 0.0), read(1, 10, 0.57), read(1, 10, 0.56), read(0, 1, 0.0), read(1, 1, 0.0551)]
    with pytest.raises(plot_transfer.CurveError):
        plot_transfer.pairs(judged, [0.0, 1e-9], 250, ideal_channel())


def test_transfer_fails_without_parameters_or_run(tmp_path):
    output = tmp_path / "transfer.png"
    assert plot_transfer.main([str(tmp_path), str(output), "--parameters", str(tmp_path / "tt.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"corner\": \"tt\"")
    assert plot_transfer.main([str(tmp_path), str(output), "--parameters", str(garbled)]) == 1
    assert not output.exists()


def test_transfer_fails_on_a_run_without_reads(tmp_path):
    parameters = tmp_path / "tt.json"
    ductreadout.save(ideal_channel().p, parameters)
    output = tmp_path / "transfer.png"
    assert plot_transfer.main([str(tmp_path), str(output), "--parameters", str(parameters)]) == 1
    (tmp_path / "readout.txt").write_text("time out vcm\n0 1 2\n")
    assert plot_transfer.main([str(tmp_path), str(output), "--parameters", str(parameters)]) == 1
    assert not output.exists()


# DARK SWEEP

def test_sweep_of_a_known_case():
    wells = plot_dark.sweep(CASES / "dark_sweep")
    assert list(wells) == [1.18, 1.22]
    assert [row["level"] for row in wells[1.18]] == [1.2, 1.3, 1.4]
    # 0.4 fA on 400 fF is 1 mV/s out of the node, and -0.2 fA is 0.5 mV/s into it
    assert [row["drift"] for row in wells[1.18]] == pytest.approx([-0.5, 1.0, 2.0])
    assert wells[1.18][1]["drift_raw"] == pytest.approx(1.5)
    assert wells[1.22][2]["physical"] == pytest.approx(0.3e-15)


def test_sweep_does_not_depend_on_the_order_of_the_rows(tmp_path):
    lines = (CASES / "dark_sweep" / "dark.txt").read_text().strip().split("\n")
    (tmp_path / "dark.txt").write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    assert plot_dark.sweep(tmp_path) == plot_dark.sweep(CASES / "dark_sweep")


@pytest.mark.parametrize("case", ["dark_missing", "dark_garbled", "dark_no_header"])
def test_sweep_fails_on_bad_input(case):
    with pytest.raises(measure.MeasureError):
        plot_dark.sweep(CASES / case)


@pytest.mark.parametrize("change", [("1.3 1.22 2.0e-16", "1.2 1.22 2.0e-16"), ("4.1e-13", "0"),
                                    ("1.2 1.22 1.0e-16", "1.2 1.26 1.0e-16")])
def test_sweep_refuses_a_repeated_level_a_dead_capacitance_or_a_lone_level(tmp_path, change):
    text = (CASES / "dark_sweep" / "dark.txt").read_text()
    assert change[0] in text
    (tmp_path / "dark.txt").write_text(text.replace(*change))
    with pytest.raises(measure.MeasureError):
        plot_dark.sweep(tmp_path)


def test_dark_plot_fails_without_a_run(tmp_path):
    assert plot_dark.main([str(tmp_path), str(tmp_path / "dark.png")]) == 1
    assert not (tmp_path / "dark.png").exists()
