#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import ductreadout  # noqa: E402
import measure  # noqa: E402

PARAMETERS = ROOT / "model" / "parameters" / "tt.json"
CORNER = "tt"
GAINS = (10, 1)


class CurveError(Exception):
    pass


# PAIRS

def pairs(judged, currents, frame_cycles, channel):
    """Transistor and model read of every pixel at both gains, the difference (model less transistor) in % of full scale."""
    integration = ductreadout.window(frame_cycles)
    found = {}
    for entry in judged:
        key = (entry["gain"], entry["pixel"])
        if key in found:
            raise CurveError(f"pixel {entry['pixel']} is read twice at {entry['gain']}x")
        current = currents[entry["pixel"]]
        model = channel.read(entry["pixel"], current, integration, entry["gain"])
        difference = (model - entry["read"]) / ductreadout.FULL_SCALE[entry["gain"]] * 100
        found[key] = dict(pixel=entry["pixel"], gain=entry["gain"], current=current, transistor=entry["read"],
                          model=model, difference_pct=difference)
    for gain in GAINS:
        missing = [pixel for pixel in range(len(currents)) if (gain, pixel) not in found]
        if missing:
            raise CurveError(f"the run has no {gain}x read of pixels {missing}")
    return [found[(gain, pixel)] for gain in GAINS for pixel in range(len(currents))]


# PLOT

def plot(rows, frame_cycles, output):
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    for axis, gain in zip(axes, GAINS):
        points = sorted((row["current"] * 1e9, row["transistor"] * 1e3, row["model"] * 1e3) for row in rows if row["gain"] == gain)
        axis.plot([p[0] for p in points], [p[2] for p in points], "-", color="tab:blue", linewidth=1, label="model")
        axis.plot([p[0] for p in points], [p[1] for p in points], "o", color="tab:orange", markersize=4,
                  label="transistors, extracted blocks")
        axis.set_title(f"{gain}x", fontsize=9)
        axis.set_xlabel("photocurrent (nA)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("VCM - OUT at sample (mV)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Output against photocurrent, model and extracted core, amplifier and level shifters, {CORNER}, "
                    f"frame of {frame_cycles} cycles", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder of the readout bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    args = parser.parse_args(argv)
    try:
        if not args.parameters.exists():
            raise CurveError(f"{args.parameters} is missing; make parameters writes it")
        parameters = ductreadout.load(args.parameters, CORNER)
        judged, currents, frame_cycles = measure.readout_reads(args.folder)
        rows = pairs(judged, currents, frame_cycles, ductreadout.Channel(parameters))
    except (CurveError, ductreadout.ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"transistors: signoff sim signoff/ductreadout.toml readout --corner {CORNER}, in {args.folder}")
    print(f"model: {args.parameters}, from {parameters.run}")
    print(f"model source: {parameters.source}")
    print(f"window_us = {ductreadout.window(frame_cycles) * 1e6:.3f}")
    print(f"{'pixel':>5} {'iph_na':>7} {'gain':>4} {'transistor_mv':>13} {'model_mv':>9} {'difference_fs_pct':>17}")
    for row in rows:
        print(f"{row['pixel']:>5} {row['current'] * 1e9:>7.3f} {row['gain']:>3}x {row['transistor'] * 1e3:>13.3f} "
              f"{row['model'] * 1e3:>9.3f} {round(row['difference_pct'], 3) + 0.0:>17.3f}")
    for gain in GAINS:
        worst = max((row for row in rows if row["gain"] == gain), key=lambda row: abs(row["difference_pct"]))
        print(f"worst_difference_{gain}x_fs_pct = {worst['difference_pct']:.3f} (pixel {worst['pixel']})")

    plot(rows, frame_cycles, args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
