#!/usr/bin/env python3
"""Edges, delays and output resistance of the level shifter, and the line-source parameters made from them."""

import argparse
import hashlib
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from level_shifter import average  # noqa: E402
from measure import MeasureError, settings, table  # noqa: E402
from sequence import EDGE_SHARES  # noqa: E402

SETUP = ["vdda", "rise_clock", "fall_clock", "probe_current",
         "probe_first_on", "probe_first_off", "probe_second_on", "probe_second_off"]
LEVEL_WINDOW = 20e-9      # settled level taken just before each probe step
OUTPUTS = {"reset": True, "select": True, "az": True, "azb": False}    # line, and whether it is high with the input


# EDGES

def crossing(time, signal, level, start, rising):
    """First crossing of a level after start, interpolated."""
    after = time >= start
    t, v = time[after], signal[after]
    beyond = v >= level if rising else v <= level
    if not beyond.any():
        raise MeasureError(f"no {'rise' if rising else 'fall'} through {level:.4g} V after {start:.4g} s")
    index = int(np.argmax(beyond))
    if index == 0:
        raise MeasureError(f"the signal is already past {level:.4g} V at {start:.4g} s")
    return float(np.interp(level, sorted([v[index - 1], v[index]]),
                           [t[index - 1], t[index]] if rising else [t[index], t[index - 1]]))


def edge_times(time, signal, clock, low, high, rising):
    """Times from the clock edge at which the output crosses each share of its swing.

    The ends of the swing are never crossed cleanly, so the 0% and 100% points are carried on from the
    slopes between 10% and 25% and between 75% and 90%.
    """
    inner = [share for share in EDGE_SHARES if 0 < share < 100]
    found = {share: crossing(time, signal, low + share / 100 * (high - low), clock, rising) - clock
             for share in (inner if rising else inner[::-1])}
    found[0] = found[10] - (found[25] - found[10]) * 10 / 15
    found[100] = found[90] + (found[90] - found[75]) * 10 / 15
    order = sorted(found, reverse=not rising)
    times = [found[share] for share in order]
    if times[0] <= 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"the {'rising' if rising else 'falling'} edge is not in order after the clock: {found}")
    return found


def level(time, signal, end):
    return average(time, signal, end - LEVEL_WINDOW, end)


def resistance(time, signal, on, off, current):
    """Output resistance from the settled step under a probe current."""
    if current <= 0:
        raise MeasureError(f"the probe current must be positive, not {current}")
    return (level(time, signal, off) - level(time, signal, on)) / current


def source_shape(line, current, supply, r_high, r_low):
    """The 0 to 1 shape behind the line source's resistance that gives this line voltage and load current."""
    return (line + current * r_low) / (supply - current * (r_high - r_low))


def characterise(data, setup):
    """Edges and resistances of each line, high or low while the input is high.

    The edges are given twice: those of the line itself, and those of the shape behind the line
    source's resistance, which the line sources take.
    """
    found = {}
    for prefix, high_first in OUTPUTS.items():
        time, signal, current = data["time"], data[prefix], data[f"{prefix}_current"]
        first = level(time, signal, setup["probe_first_on"])
        second = level(time, signal, setup["probe_second_on"])
        high, low = (first, second) if high_first else (second, first)
        if high - low < 0.9 * setup["vdda"] or abs(low) > 0.05 * setup["vdda"]:
            raise MeasureError(f"{prefix} settles at {low:.3f} and {high:.3f} V, not at the rails of {setup['vdda']:g} V")
        first_r = resistance(time, signal, setup["probe_first_on"], setup["probe_first_off"], setup["probe_current"])
        second_r = resistance(time, signal, setup["probe_second_on"], setup["probe_second_off"], setup["probe_current"])
        r_high, r_low = (first_r, second_r) if high_first else (second_r, first_r)
        if min(r_high, r_low) <= 0:
            raise MeasureError(f"{prefix} shows a resistance of {r_high:.4g} ohm high and {r_low:.4g} ohm low")
        shape = source_shape(signal, current, setup["vdda"], r_high, r_low)
        edges = {}
        for name, wave, bottom, top in (("line", signal, low, high), ("source", shape, low / setup["vdda"], high / setup["vdda"])):
            first_edge = edge_times(time, wave, setup["rise_clock"], bottom, top, rising=high_first)
            second_edge = edge_times(time, wave, setup["fall_clock"], bottom, top, rising=not high_first)
            edges[name] = (first_edge, second_edge) if high_first else (second_edge, first_edge)
        found[prefix] = dict(rise=edges["source"][0], fall=edges["source"][1], line_rise=edges["line"][0],
                             line_fall=edges["line"][1], r_high=r_high, r_low=r_low)
    return found


# OUTPUT

def figures(found):
    lines = []
    for prefix, output in found.items():
        lines += [f"{prefix}_rise_delay_ns = {output['line_rise'][50] * 1e9:.4f}",
                  f"{prefix}_fall_delay_ns = {output['line_fall'][50] * 1e9:.4f}",
                  f"{prefix}_rise_ns = {(output['line_rise'][90] - output['line_rise'][10]) * 1e9:.4f}",
                  f"{prefix}_fall_ns = {(output['line_fall'][10] - output['line_fall'][90]) * 1e9:.4f}",
                  f"{prefix}_source_rise_ns = {(output['rise'][90] - output['rise'][10]) * 1e9:.4f}",
                  f"{prefix}_source_fall_ns = {(output['fall'][10] - output['fall'][90]) * 1e9:.4f}",
                  f"{prefix}_r_high_ohm = {output['r_high']:.1f}",
                  f"{prefix}_r_low_ohm = {output['r_low']:.1f}"]
    return lines


def origin(folder):
    """Where the figures came from: the run folder, the commit and the layout's digest."""
    gds = ROOT / "build/gds/level_shifter.gds"
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()[:12] if gds.is_file() else "missing"
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (f"* run {os.path.relpath(Path(folder).resolve(), ROOT)} (review/mismatch.toml, bench shifter_output), "
            f"commit {commit or 'unknown'}, build/gds/level_shifter.gds sha256 {digest}")


def include(found, source):
    """The line sources' parameters: times in seconds from the clock edge at which the shape behind each
    source's resistance crosses a share of its swing, and the resistances in ohms."""
    lines = ["* generated by scripts/shifter_output.py; do not edit",
             "* Extracted level shifter at tt, driven as by the channel benches' control sources and loaded as a reset line, a select line and",
             "* the amplifier's az and azb lines", source]
    for prefix, output in found.items():
        for edge in ("rise", "fall"):
            lines.append(".param " + " ".join(f"{prefix}_{edge}_{share}={output[edge][share]:.6g}" for share in EDGE_SHARES))
        lines.append(f".param {prefix}_r_high={output['r_high']:.6g} {prefix}_r_low={output['r_low']:.6g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", help="write the line sources' parameters to this include")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        setup = settings(folder / "shifter_output_setup.txt")
        missing = [name for name in SETUP if name not in setup]
        if missing:
            raise MeasureError(f"{folder / 'shifter_output_setup.txt'} has no {', '.join(missing)}")
        columns = ["time", *OUTPUTS, *(f"{prefix}_current" for prefix in OUTPUTS)]
        found = characterise(table(folder / "shifter_output.txt", columns), setup)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures(found)))
    if args.write:
        Path(args.write).write_text(include(found, origin(folder)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
