#!/usr/bin/env python3
import argparse
import os
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402
from records import ductreadout  # noqa: E402

PIXEL = 4
SETTING = 10
SHORTEST, LONGEST = 1e-3, 60.0   # s
POINTS = 121
TABLE_TIMES = (1e-3, 1e-2, 0.1, 1.0, 10.0, 30.0, 60.0)
HOT = 85.0

# 1.3 fA on the node of about 413 fF fills about 98% of the 10x range in 30 s at 27 C, so the lit
# pixel shows the top of the range at the longest integrations and its clip once dark drift adds to it.
LIT_CURRENT = 1.3e-15


def fill_time(channel, current, temp_c, longest=LONGEST, pixel=PIXEL, setting=SETTING):
    """Integration at which the unclipped read reaches full scale, or None when it stays below up to longest."""
    full_scale = ductreadout.FULL_SCALE[setting]

    def read(integration):
        return channel.read(pixel, current, integration, setting, temp_c, clip=False)

    if read(0.0) >= full_scale:
        raise records.RecordError(f"pixel {pixel} is at full scale with no integration")
    if read(longest) < full_scale:
        return None
    return records.crossing(read, full_scale, 0.0, longest)


def cases(channel):
    temperatures = [channel.p.temp_c] + ([HOT] if channel.p.temp_c != HOT else [])
    return [(name, current, temp_c) for temp_c in temperatures
            for name, current in (("dark", 0.0), ("lit", LIT_CURRENT))]


def plot(channel, corner, found, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times = np.logspace(math.log10(SHORTEST), math.log10(LONGEST), POINTS)
    records.plot_style(plt)
    figure, axis = plt.subplots(figsize=records.FIGURE_SIZE, dpi=records.FIGURE_DPI)
    for name, current, temp_c in found:
        reads = [channel.read(PIXEL, current, time, SETTING, temp_c) for time in times]
        label = f"{name} ({current * 1e15:g} fA), {temp_c:g} C"
        axis.plot(times, reads, linestyle="-" if name == "lit" else "--", label=label,
                  color="tab:red" if temp_c == HOT else "tab:blue")
    axis.axhline(ductreadout.FULL_SCALE[SETTING], color="grey", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("integration (s)")
    axis.set_ylabel(f"VCM - OUT at {SETTING}x (V)")
    axis.set_title(f"Model, corner {corner}, pixel {PIXEL}, with dark drift, make integration")
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dark and lit reads of the channel model over long integrations")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", help="parameter file, model/parameters/CORNER.json if not given")
    parser.add_argument("--out", default=str(records.ROOT / "doc" / "integration.png"))
    args = parser.parse_args(argv)

    try:
        channel = records.channel(args.corner, args.parameters)
        found = cases(channel)
        table = [[channel.read(PIXEL, current, time, SETTING, temp_c) for _, current, temp_c in found]
                 for time in TABLE_TIMES]
        fills = [fill_time(channel, current, temp_c) for _, current, temp_c in found]
    except (records.RecordError, ductreadout.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"Model, corner {args.corner}, pixel {PIXEL}, {SETTING}x, reads in mV, clipped at "
          f"{ductreadout.FULL_SCALE[SETTING] * 1e3:.0f} mV")
    heads = [f"{name} {temp_c:g} C" for name, _, temp_c in found]
    print(f"{'integration':>11}" + "".join(f"{head:>12}" for head in heads))
    for time, reads in zip(TABLE_TIMES, table):
        print(f"{time:>9g} s" + "".join(f"{read * 1e3:>12.2f}" for read in reads))
    print(f"{'full scale':>11}" + "".join(f"{f'{fill:.2f} s' if fill is not None else f'> {LONGEST:g} s':>12}" for fill in fills))

    plot(channel, args.corner, found, args.out)
    print(f"figure: {os.path.relpath(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
