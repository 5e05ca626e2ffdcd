#!/usr/bin/env python3
"""Plots the readout bench's reads against photocurrent."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(folder, output):
    judged, currents, frame_cycles = measure.readout_reads(Path(folder))
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for gain, marker in ((10, "o"), (1, "s")):
        points = sorted((currents[entry["pixel"]] * 1e9, entry["read"], entry["nominal"]) for entry in judged if entry["gain"] == gain)
        if not points:
            continue
        axis.plot([p[0] for p in points], [p[2] for p in points], "-", color="0.6", linewidth=1)
        axis.plot([p[0] for p in points], [p[1] for p in points], marker, label=f"{gain}x", markersize=4)
    axis.set_xlabel("photocurrent (nA)")
    axis.set_ylabel("VCM - OUT at sample (V)")
    axis.set_title(f"readout, extracted core, amplifier and level shifters, tt, frame of {frame_cycles} cycles", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
