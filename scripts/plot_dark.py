#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

LIMIT_MV_S = 2.0


# SWEEP

def sweep(folder):
    """The dark bench's rows by well voltage, in rising level, with the drift of each in mV/s."""
    path = Path(folder) / "dark.txt"
    data = measure.table(path, ["level_v", "vpw_v", "physical_a", "raw_a", "node_cap_f"])
    wells = {}
    for level, well, physical, raw, cap in zip(data["level_v"], data["vpw_v"], data["physical_a"], data["raw_a"], data["node_cap_f"]):
        if cap <= 0:
            raise measure.MeasureError(f"{path} has a node capacitance of {cap:g} F at {level:g} V")
        rows = wells.setdefault(float(well), [])
        if any(row["level"] == level for row in rows):
            raise measure.MeasureError(f"{path} holds the level {level:g} V twice with VPW at {well:g} V")
        rows.append(dict(level=float(level), well=float(well), physical=float(physical), raw=float(raw), cap=float(cap),
                         drift=physical / cap * 1e3, drift_raw=raw / cap * 1e3))
    for rows in wells.values():
        if len(rows) < 2:
            raise measure.MeasureError(f"{path} gives VPW {rows[0]['well']:g} V one level only, which makes no curve")
        rows.sort(key=lambda row: row["level"])
    return dict(sorted(wells.items()))


# PLOT

def plot(wells, output):
    figure, (current, drift) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    for (well, rows), color in zip(wells.items(), ("tab:blue", "tab:orange", "tab:green")):
        levels = [row["level"] for row in rows]
        current.plot(levels, [row["physical"] * 1e15 for row in rows], "o-", color=color, markersize=3,
                     linewidth=1, label=f"physical, VPW {well:g} V")
        current.plot(levels, [row["raw"] * 1e15 for row in rows], "s--", color=color, markersize=3,
                     linewidth=1, label=f"raw, VPW {well:g} V")
        drift.plot(levels, [row["drift"] for row in rows], "o-", color=color, markersize=3, linewidth=1,
                   label=f"VPW {well:g} V")
    drift.axhline(LIMIT_MV_S, color="tab:red", linestyle=":", linewidth=1, label="limit")
    if min(row["drift"] for rows in wells.values() for row in rows) < 0:
        drift.axhline(-LIMIT_MV_S, color="tab:red", linestyle=":", linewidth=1)
    current.set_ylabel("leakage out of the node (fA)", fontsize=8)
    drift.set_ylabel("drift from physical leakage (mV/s)", fontsize=8)
    for axis in (current, drift):
        axis.set_xlabel("pixel level (V)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
    figure.suptitle("Dark leakage of pixel 3 at 85 C, extracted core, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder of the dark sweep")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        wells = sweep(args.folder)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"run: signoff sim review/extracted.toml dark_sweep --corner tt --at temp=85, in {args.folder}")
    print(f"{'level_v':>7} {'vpw_v':>5} {'physical_fa':>11} {'raw_fa':>7} {'node_cap_ff':>11} {'drift_mv_s':>10} {'drift_raw_mv_s':>14}")
    for rows in wells.values():
        for row in rows:
            print(f"{row['level']:>7.3f} {row['well']:>5.2f} {row['physical'] * 1e15:>11.3f} {row['raw'] * 1e15:>7.3f} "
                  f"{row['cap'] * 1e15:>11.1f} {row['drift']:>10.3f} {row['drift_raw']:>14.3f}")
    worst = max((row for rows in wells.values() for row in rows), key=lambda row: abs(row["drift"]))
    print(f"worst_drift_mv_s = {worst['drift']:.3f} (level {worst['level']:g} V, VPW {worst['well']:g} V)")

    plot(wells, args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
