#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402
from records import ductreadout  # noqa: E402

FRAME_CYCLES = 250
PIXEL = 4
POINTS = 101


def line_deviation(x, y, full_scale):
    """Residuals from the least-squares line through every point, in % of full scale, and the worst one's index."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise records.RecordError(f"a line fit needs two equal rows of at least 3 points, not {x.shape} and {y.shape}")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise records.RecordError("a line fit got a value that is not a finite number")
    if np.ptp(x) == 0:
        raise records.RecordError("a line fit needs more than one abscissa")
    if full_scale <= 0:
        raise records.RecordError(f"full scale must be positive, not {full_scale}")
    slope, intercept = np.polyfit(x, y, 1)
    residuals = (y - (slope * x + intercept)) / full_scale * 100
    return residuals, int(np.argmax(np.abs(residuals)))


def full_scale_current(channel, setting, integration, pixel=PIXEL):
    """Photocurrent at which the unclipped read reaches full scale."""
    p = channel.p
    full_scale = ductreadout.FULL_SCALE[setting]
    estimate = full_scale * p.node_cap_f / (channel.gain(setting) * p.follower_gain * integration)
    return records.crossing(lambda current: channel.read(pixel, current, integration, setting, clip=False),
                            full_scale, 0.0, 2 * estimate)


def sweep(channel, setting, integration):
    currents = np.linspace(0.0, full_scale_current(channel, setting, integration), POINTS)
    reads = np.array([channel.read(PIXEL, current, integration, setting) for current in currents])
    return currents, reads


def plot(results, corner, integration, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    records.plot_style(plt)
    figure, axis = plt.subplots(figsize=records.FIGURE_SIZE, dpi=records.FIGURE_DPI)
    for setting, (currents, reads, residuals, _) in results.items():
        axis.plot(currents / currents[-1] * 100, residuals, label=f"{setting}x, full scale at {currents[-1] * 1e9:.3f} nA")
    axis.set_xlabel("photocurrent (% of the full-scale current)")
    axis.set_ylabel("deviation from best-fit line (% of full scale)")
    axis.set_title(f"Model, corner {corner}, pixel {PIXEL}, {FRAME_CYCLES}-cycle frame "
                   f"({integration * 1e6:.1f} us), make linearity")
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Linearity of the channel model at both gains")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", help="parameter file, model/parameters/CORNER.json if not given")
    parser.add_argument("--out", default=str(records.ROOT / "doc" / "linearity.png"))
    args = parser.parse_args(argv)

    try:
        channel = records.channel(args.corner, args.parameters)
        integration = ductreadout.window(FRAME_CYCLES)
        results = {}
        for setting in (10, 1):
            currents, reads = sweep(channel, setting, integration)
            residuals, worst = line_deviation(currents, reads, ductreadout.FULL_SCALE[setting])
            results[setting] = currents, reads, residuals, worst
    except (records.RecordError, ductreadout.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"Model, corner {args.corner}, pixel {PIXEL}, {FRAME_CYCLES}-cycle frame, window {integration * 1e6:.3f} us")
    print(f"Deviation from the least-squares line through all {POINTS} points, 0 to full-scale current")
    print(f"{'gain':>4}  {'full-scale current':>18}  {'worst deviation':>15}  {'at':>9}")
    for setting, (currents, _, residuals, worst) in results.items():
        print(f"{setting:>3}x  {currents[-1] * 1e9:>15.3f} nA  {residuals[worst]:>+11.4f} % FS  "
              f"{currents[worst] * 1e9:>6.3f} nA")

    plot(results, args.corner, integration, args.out)
    print(f"figure: {os.path.relpath(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
