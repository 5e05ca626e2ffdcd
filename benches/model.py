#!/usr/bin/env python3
import concurrent.futures
import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import dark  # noqa: E402
import ductreadout  # noqa: E402
import measure  # noqa: E402
import sequence  # noqa: E402

BENCHES = ROOT / "benches"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
READOUT_STOP = "54u"      # the flush frame and the 10x frame
RAMP_CURRENT = "16n"      # about 0.32 V of node swing over the 8.2 us window, 1x full scale
RAMP_SETTLE = 1e-6        # the column still moves from the release before this
RAMP_MARGIN = 0.2e-6      # kept clear of the next reset
OFFSET_SCENARIO = "lead"  # as scripts/sequence.py writes controls_lead.inc
BLOCK_CELLS = ("core", "amplifier", "level_shifter", "supply_detector")
WORKERS = 2               # the readout beside the block runs


class BenchError(Exception):
    pass


# DECKS

def expand(path, cells):
    """Lines of a bench file with its own includes inlined and the core taken from the netlist."""
    lines = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if words[:1] == [".include"]:
            target = (path.parent / words[1]).resolve()
            if words[1] == "../spice/core.sp":
                line = f".include {cells}"
            elif target.parent == BENCHES:
                lines += expand(target, cells)
                continue
            else:
                line = f".include {target}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def deck(template, cells, header, params=None):
    """A bench deck on the given netlist and corner, with some .param values replaced."""
    params = dict(params or {})
    title, *lines = expand(BENCHES / template, cells)
    body = []
    for line in lines:
        if line.split()[:1] == [".param"]:
            for name in list(params):
                pattern = rf"(\b{name}\s*=\s*)\S+"
                if re.search(pattern, line):
                    line = re.sub(pattern, rf"\g<1>{params.pop(name)}", line)
        body.append(line)
    if params:
        raise BenchError(f"{template} sets no .param {', '.join(params)}")
    return "\n".join([title, f".include {header}"] + body) + "\n"


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.split("\n") if re.match(r"\s*error", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name} ({run.returncode}): {'; '.join(errors[:3])}")
    return output


def figures(post, folder):
    """The figures that a post of the measurement module prints, as numbers."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        post(folder)
    found = {}
    for line in printed.getvalue().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"unreadable line from {post.__name__}: '{line}'")
        found[match.group(1)] = value
    if not found:
        raise BenchError(f"{post.__name__} printed no figures")
    return found


# BLOCK RUNS

def ramp_fit(path, current):
    """Node capacitance and follower curvature from a known current on pixel 0 between two resets."""
    data = measure.table(path, ["time", "out", "vcm", "pixel", "column", "reference", "supply"])
    slots = sequence.times(sequence.SCENARIOS["single"]())
    release = slots[0]["reset"] + (sequence.RESET_OFF - sequence.RESET_ON) * sequence.CLOCK_NS * 1e-9
    start, stop = release + RAMP_SETTLE, slots[1]["reset"] - RAMP_MARGIN
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if inside.sum() < 50:
        raise BenchError(f"{path} holds {inside.sum()} points between {start:.3g} and {stop:.3g} s")
    time = data["time"][inside]
    swing = data["pixel"][inside][0] - data["pixel"][inside]
    drop = data["column"][inside][0] - data["column"][inside]
    charge = current * (time - time[0])
    if swing[-1] < 0.1:
        raise BenchError(f"the ramp moved the node by {swing[-1] * 1e3:.1f} mV only")
    (cap, slope), *_ = np.linalg.lstsq(np.column_stack([swing, swing ** 2 / 2]), charge, rcond=None)
    (linear, square), *_ = np.linalg.lstsq(np.column_stack([swing, swing ** 2]), drop, rcond=None)
    return dict(node_cap_f=cap, node_cap_slope_f_v=slope, follower_curvature=square / linear, ramp_swing_v=swing[-1])


def gain_run(folder, cells, header):
    run = folder / "gain"
    simulate(run, "gain", deck("gain.sp", cells, header))
    gain = figures(measure.post_gain, run)
    return dict(gain_10x=gain["gain_10x"], gain_1x=gain["gain_1x"], follower_gain=gain["follower_gain"],
                follower_step_v=gain["pixel_step_mv"] * 1e-3)


def ramp_run(folder, cells, header):
    run = folder / "ramp"
    simulate(run, "gain", deck("gain.sp", cells, header, {"iph0": RAMP_CURRENT}))
    ramp = ramp_fit(run / "gain.txt", float(RAMP_CURRENT[:-1]) * 1e-9)
    return {name: ramp[name] for name in ("node_cap_f", "node_cap_slope_f_v", "follower_curvature")}


def dark_run(folder, cells, header, name, temp_c):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    corner_header = run / "header.spice"
    text = Path(header).read_text()
    if not re.search(r"^\.temp .*$", text, re.MULTILINE):
        raise BenchError(f"{header} sets no .temp")
    corner_header.write_text(re.sub(r"^\.temp .*$", f".temp {temp_c:g}", text, flags=re.MULTILINE))
    text, _, _ = dark.deck(Path(cells), corner_header)
    simulate(run, "dark", text)
    return figures(measure.post_dark, run)["drift_mv_s"]


def offset_run(folder, cells, header):
    run = folder / "offset"
    simulate(run, "offset", deck("offset.sp", cells, header))
    offset = figures(measure.post_offset, run)
    return [offset[f"offset_p{k}_mv"] for k in range(10)]


def noise_run(folder, cells, header):
    run = folder / "noise"
    simulate(run, "noise", deck("noise.sp", cells, header))
    noise = figures(measure.post_noise, run)
    return dict(read_noise_uv=noise["read_noise_uv"], reset_ktc_uv=noise["reset_ktc_uv"])


def ripple_run(folder, cells, header):
    run = folder / "ripple"
    simulate(run, "ripple", deck("ripple.sp", cells, header))
    ripple = figures(measure.post_ripple, run)
    return ripple["ripple_amplitude_mv"] * 1e-3 / measure.RIPPLE


def block_runs(runs):
    """Every parameter of the model from the results of the block benches at one corner."""
    found = dict(runs["gain"])
    found.update(runs["ramp"])
    found["dark_drift_mv_s"] = runs["dark"]
    found["dark_drift_85c_mv_s"] = runs["dark85"]
    integration = sequence.windows(sequence.SCENARIOS[OFFSET_SCENARIO]())
    drift_mv_s = found["follower_gain"] * found["dark_drift_mv_s"]
    found["offset_column_mv"] = [offset * 10 / found["gain_10x"] - drift_mv_s * integration[k]
                                 for k, offset in enumerate(runs["offset"])]
    found.update(runs["noise"])
    found["ripple_gain_10x"] = runs["ripple"]
    return found


# TRANSISTOR READOUT

def transistor_reads(folder, cells, header):
    run = folder / "readout"
    simulate(run, "readout", deck("readout.sp", cells, header, {"t_stop": READOUT_STOP}))
    judged, currents, frame_cycles = measure.readout_reads(run)
    reads = {entry["pixel"]: entry["read"] for entry in judged if entry["gain"] == 10}
    if sorted(reads) != list(range(10)):
        raise BenchError(f"the 10x frame read pixels {sorted(reads)}, not 0 to 9")
    return reads, currents, frame_cycles


def corner_runs(folder, cells, header, temp):
    """The readout and every block run of one corner. The readout is the longest, so it comes first."""
    return {
        "readout": (transistor_reads, (folder, cells, header)),
        "gain": (gain_run, (folder, cells, header)),
        "ramp": (ramp_run, (folder, cells, header)),
        "offset": (offset_run, (folder, cells, header)),
        "ripple": (ripple_run, (folder, cells, header)),
        "noise": (noise_run, (folder, cells, header)),
        "dark": (dark_run, (folder, cells, header, "dark", temp)),
        "dark85": (dark_run, (folder, cells, header, "dark85", 85.0)),
    }


def side_by_side(jobs, workers=WORKERS):
    """Results of the jobs, run in this many threads. Each job runs one single-threaded ngspice in a folder
    of its own. Every job finishes before the first failure in the jobs' order is raised."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(function, *arguments) for name, (function, arguments) in jobs.items()}
        concurrent.futures.wait(futures.values())
    for name, future in futures.items():
        error = future.exception()
        if isinstance(error, KeyError):
            raise BenchError(f"the {name} run printed no figure {error}")
        if error is not None:
            raise error
    return {name: future.result() for name, future in futures.items()}


# COMPARISON

def spread(offsets):
    """Largest difference between the systematic offsets of two pixels."""
    values = list(offsets)
    if len(values) != ductreadout.PIXELS or not all(math.isfinite(value) for value in values):
        raise BenchError(f"the spread needs {ductreadout.PIXELS} finite offsets, not {values}")
    return max(values) - min(values)


def compare(model_reads, transistor_reads, setting=10):
    """Worst difference between model and transistors over the reads, as a share of full scale."""
    if sorted(model_reads) != sorted(transistor_reads) or not model_reads:
        raise BenchError(f"model reads {sorted(model_reads)} and transistor reads {sorted(transistor_reads)} differ")
    errors = {k: (model_reads[k] - transistor_reads[k]) / ductreadout.FULL_SCALE[setting] for k in model_reads}
    worst = max(errors, key=lambda k: abs(errors[k]))
    return errors, worst


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        defined = dark.subcircuits(cells.read_text())
        missing = [cell for cell in BLOCK_CELLS if cell not in defined]
        if missing:
            raise BenchError(f"{cells} lacks {', '.join(missing)}; the bench lists its blocks as its cells")
        if not STDCELLS.is_file():
            raise BenchError(f"no standard-cell netlist at {STDCELLS}")
        netlist = folder / "channel_cells.spice"
        netlist.write_text(cells.read_text() + f"\n.include {STDCELLS}\n")

        runs = side_by_side(corner_runs(folder, netlist, header, temp))
        found = block_runs(runs)
        parameters = ductreadout.Parameters(
            corner=corner, temp_c=temp,
            run=f"benches/model.py as the bench model of signoff/ductreadout.toml at corner {corner}, "
                f"in {os.path.relpath(folder, ROOT)}",
            source="extracted core, amplifier and level shifters",
            **found)
        ductreadout.save(parameters, folder / "parameters.json")
        channel = ductreadout.Channel(ductreadout.load(folder / "parameters.json", corner))

        reads, currents, frame_cycles = runs["readout"]
        modelled = dict(enumerate(channel.read_frame(currents, frame_cycles, 10)))
        errors, worst = compare(modelled, reads)
        offset_spread = spread(found["offset_column_mv"])
    except (BenchError, ductreadout.ModelError, measure.MeasureError, dark.BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except KeyError as missing:
        print(f"error: a block run printed no figure {missing}", file=sys.stderr)
        return 1

    for name, value in found.items():
        if name == "offset_column_mv":
            for pixel, offset in enumerate(value):
                print(f"offset_column_p{pixel}_mv = {offset:.4f}")
            print(f"offset_column_spread_mv = {offset_spread:.4f}")
        else:
            print(f"{name} = {value:.6g}")
    print(f"window_us = {ductreadout.window(frame_cycles) * 1e6:.3f}")
    for pixel in range(10):
        print(f"model_p{pixel}_mv = {modelled[pixel] * 1e3:.3f}")
        print(f"transistor_p{pixel}_mv = {reads[pixel] * 1e3:.3f}")
        print(f"error_p{pixel}_fs_pct = {errors[pixel] * 100:.3f}")
    print(f"worst_pixel = {worst}")
    print(f"error_fs_pct = {abs(errors[worst]) * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
