import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def copy_of_good(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "good", folder)
    return folder


def edit_finish(folder, changes):
    path = folder / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics.update({f"finish__timing__{key}": value for key, value in changes.items()})
    path.write_text(json.dumps(metrics))


# KNOWN ANSWER

def test_good_run():
    # 1 DRC error, 2 antenna nets (3 pins), 4 slew, 8 capacitance and 16 fanout violators
    assert flow.figures(CASES / "good") == {
        "violations": 31,
        "setup_slack_slow_ns": pytest.approx(61.25),
        "setup_slack_fast_ns": pytest.approx(72.5),
        "hold_slack_slow_ns": pytest.approx(0.42),
        "hold_slack_fast_ns": pytest.approx(0.125),
        "cells": 433,
    }


def test_command_prints_the_figures():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), str(CASES / "good")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split("\n")[:6] == [
        "violations = 31",
        "setup_slack_slow_ns = 61.2500",
        "setup_slack_fast_ns = 72.5000",
        "hold_slack_slow_ns = 0.4200",
        "hold_slack_fast_ns = 0.1250",
        "cells = 433",
    ]


def test_negative_slack_keeps_its_sign(tmp_path):
    folder = copy_of_good(tmp_path)
    edit_finish(folder, {"hold__ws__corner:fast": -0.35, "hold__ws": -0.35})
    assert flow.figures(folder)["hold_slack_fast_ns"] == pytest.approx(-0.35)


# WORST OF THE CORNERS

@pytest.mark.parametrize("slow, fast", [(61.25, 72.5), (72.5, 61.25)])
def test_either_corner_may_hold_the_worst_setup(tmp_path, slow, fast):
    folder = copy_of_good(tmp_path)
    edit_finish(folder, {"setup__ws__corner:slow": slow, "setup__ws__corner:fast": fast,
                         "setup__ws": min(slow, fast)})
    figures = flow.figures(folder)
    assert (figures["setup_slack_slow_ns"], figures["setup_slack_fast_ns"]) == (slow, fast)


@pytest.mark.parametrize("slow, fast", [(0.42, 0.125), (0.125, 0.42)])
def test_either_corner_may_hold_the_worst_hold(tmp_path, slow, fast):
    folder = copy_of_good(tmp_path)
    edit_finish(folder, {"hold__ws__corner:slow": slow, "hold__ws__corner:fast": fast,
                         "hold__ws": min(slow, fast)})
    figures = flow.figures(folder)
    assert (figures["hold_slack_slow_ns"], figures["hold_slack_fast_ns"]) == (slow, fast)


def test_corners_that_miss_the_flows_worst_fail(tmp_path):
    folder = copy_of_good(tmp_path)
    edit_finish(folder, {"hold__ws": 0.42})
    with pytest.raises(flow.BenchError):
        flow.figures(folder)


def test_unconstrained_corner_fails(tmp_path):
    folder = copy_of_good(tmp_path)
    edit_finish(folder, {"setup__ws__corner:fast": 1e30})
    with pytest.raises(flow.BenchError):
        flow.figures(folder)


# MISSING OR GARBLED

@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json", "synth_stat.txt"])
def test_missing_report_fails(tmp_path, name):
    folder = copy_of_good(tmp_path)
    (folder / name).unlink()
    with pytest.raises(flow.BenchError):
        flow.figures(folder)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws__corner:fast", "finish__timing__drv__max_cap",
                                 "finish__timing__hold__ws"])
def test_missing_metric_fails(tmp_path, key):
    folder = copy_of_good(tmp_path)
    path = folder / "6_report.json"
    metrics = json.loads(path.read_text())
    del metrics[key]
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.BenchError):
        flow.figures(folder)


def test_garbled_metrics_fail():
    with pytest.raises(flow.BenchError):
        flow.figures(CASES / "garbled")


@pytest.mark.parametrize("value", ["0", None, -1, 2.5, True])
def test_count_that_is_not_a_count_fails(tmp_path, value):
    folder = copy_of_good(tmp_path)
    path = folder / "5_2_route.json"
    metrics = json.loads(path.read_text())
    metrics["detailedroute__route__drc_errors"] = value
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.BenchError):
        flow.figures(folder)


def test_garbled_cell_count_fails(tmp_path):
    folder = copy_of_good(tmp_path)
    path = folder / "synth_stat.txt"
    path.write_text(path.read_text().replace("433 1.29E+04 cells", "4x3 1.29E+04 cells"))
    with pytest.raises(flow.BenchError):
        flow.figures(folder)


def test_command_fails_on_a_garbled_run():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), str(CASES / "garbled")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


# SHARED COLUMN

def test_shared_option_reads_a_finished_run_alike():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--shared", str(CASES / "good")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split("\n")[:2] == ["violations = 31", "setup_slack_slow_ns = 61.2500"]


def test_shared_flow_has_its_own_design_and_folder():
    spec = importlib.util.spec_from_file_location("run", ROOT / "flow" / "run.py")
    run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(run)
    config, work = run.RUNS["shared"]
    assert work == flow.SHARED_RUN
    assert run.RUNS["3t"] == (ROOT / "flow" / "config.mk", flow.RUN)
    assert work != flow.RUN
    assert "export DESIGN_NAME = sequencer_shared" in config.read_text().splitlines()
