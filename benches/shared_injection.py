#!/usr/bin/env python3
import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import shared  # noqa: E402

CLAMP_CURRENT = 20e-9          # an overexposed photodiode clamped into its pocket
FLOAT_SHARES = (0.01, 0.1)     # of the clamp current collected by sn while it floats
NEIGHBOUR_SHARES = (1e-6, 1e-4)  # of the clamp current collected by a dark neighbour over a frame
FRAME = 1.0                    # s
NEIGHBOUR = 1                  # photodiode b of pixel 0, read in slot 1


def injected(folder, cells, header, name, share):
    """Reads of the short column in full mode with share of the clamp current into pixel 0's sn while it floats in slot 0."""
    states = shared.sequence.SCENARIOS["shared_full"]()
    slot = shared.sequence.times(states)[0]
    start = slot["select"] + 3.2e-9
    stop = slot["clamp"]
    source = (f"iinject xdut.xcore.xpix0.sn 0 pwl(0 0 {start:.6g} 0 {start + 1e-10:.6g} {share * CLAMP_CURRENT:.6g} "
              f"{stop:.6g} {share * CLAMP_CURRENT:.6g} {stop + 1e-10:.6g} 0)")
    return shared.short_reads(folder, cells, header, "full", {}, name, extra=source)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    jobs = {"dark": (shared.short_reads, (folder, cells, header, "full", {}, "dark"))}
    for share in FLOAT_SHARES:
        jobs[("float", share)] = (injected, (folder, cells, header, f"float_{share:g}", share))
    for share in NEIGHBOUR_SHARES:
        # the frame's charge, given over the bench's window as a photocurrent of the same charge
        level = share * CLAMP_CURRENT * FRAME / shared.WINDOW / shared.current(1.0)
        jobs[("neighbour", share)] = (shared.short_reads, (folder, cells, header, "full", {NEIGHBOUR: level},
                                                           f"neighbour_{share:g}"))
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=shared.WORKERS) as pool:
            futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in jobs.items()}
            runs = {key: future.result() for key, future in futures.items()}
    except (shared.BenchError, shared.measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    dark = runs["dark"]
    for share in FLOAT_SHARES:
        change = runs[("float", share)][0] - dark[0]
        print(f"float_{share * 100:g}pct_read_change_mv = {change * 1e3:.3f}")
        print(f"float_{share * 100:g}pct_read_change_fs_pct = {change / shared.FULL_SCALE * 100:.3f}")
    for share in NEIGHBOUR_SHARES:
        change = runs[("neighbour", share)][NEIGHBOUR] - dark[NEIGHBOUR]
        label = f"{share * 1e6:g}ppm"
        print(f"neighbour_{label}_read_change_mv = {change * 1e3:.3f}")
        print(f"neighbour_{label}_read_change_fs_pct = {change / shared.FULL_SCALE * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
