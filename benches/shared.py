#!/usr/bin/env python3
import concurrent.futures
import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import ductreadout  # noqa: E402
import measure  # noqa: E402
import sequence  # noqa: E402

_spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "model.py")
channel_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(channel_bench)
BenchError = channel_bench.BenchError

FULL_SCALE = 1.0          # V at the output at 10x
GAIN = 10
PHOTODIODE_CAP = 410e-15  # the bench photodiode
WINDOW = sequence.CLOCK_NS * 1e-9 * 80
LIMIT_FS = 0.10           # a read within 10% of full scale of its nominal
WORKERS = 2

# LIGHT
# Pixel 0 has photodiode a near full scale and the other three dark, pixel 1 the reverse with three
# levels, so one run holds the crosstalk both ways and four unequal charges for the binned read.
LEVELS = {0: 0.9, 1: 0.0, 2: 0.0, 3: 0.0, 4: 0.0, 5: 0.3, 6: 0.6, 7: 0.9}
# The model's chain gain comes from a run of its own, half of full scale on photodiode a of pixel 0.
BLOCK = {0: 0.5, 1: 0.0, 2: 0.0, 3: 0.0, 4: 0.0, 5: 0.0, 6: 0.0, 7: 0.0}


def shared_deck(template, cells, header, params=None):
    """A bench deck with the configured cells, since the shared decks include no schematic of their own."""
    title, include, body = channel_bench.deck(template, cells, header, params).split("\n", 2)
    return "\n".join([title, include, f".include {cells}", body])


def current(level):
    """Photocurrent that drops a photodiode by level times full scale over the window, referred to 10x."""
    return level * FULL_SCALE / GAIN * PHOTODIODE_CAP / WINDOW


def short_reads(folder, cells, header, mode, light, name, extra=""):
    """Reads at 10x (VCM less OUT at each sample) of a short-column run, in slot order, with extra lines in the deck."""
    params = {f"iph{line}": f"{current(light.get(line, 0.0)):.6g}" for line in LEVELS}
    run = folder / name
    text = shared_deck(f"short_{mode}.sp", cells, header, params)
    if extra:
        text = text.replace("\n.control\n", f"\n{extra}\n.control\n", 1)
    channel_bench.simulate(run, "short", text)
    data = measure.table(run / "short.txt", ["time", "out", "vcm"])
    return {sequence.PHOTODIODES * pixel + diodes[0] if mode.startswith("full") else pixel: read
            for pixel, diodes, read in measure.shared_reads(data, mode)}


def share_gains(folder, cells, header):
    """Share gains of one photodiode and of four, and the photodiode's node capacitance, from known charges."""
    run = folder / "share"
    channel_bench.simulate(run, "share", shared_deck("share.sp", cells, header))
    found = measure.settings(run / "share.txt")
    gains = {}
    for four in (0, 1):
        drop = found[f"pd_before_{four}_1"] - found[f"pd_before_{four}_0"]
        if drop >= -1e-3:
            raise BenchError(f"the known charge dropped the photodiode by {drop * 1e3:.3g} mV only")
        gains[four] = (found[f"sn_after_{four}_1"] - found[f"sn_after_{four}_0"]) / drop
    capacitance = -found["charge_c"] / (found["pd_before_0_1"] - found["pd_before_0_0"])
    return gains[0], gains[1], capacitance


def corner_runs(folder, cells, header):
    jobs = {"share": (share_gains, (folder, cells, header))}
    for mode in ("full", "binned"):
        jobs[(mode, False)] = (short_reads, (folder, cells, header, mode, {}, f"{mode}_dark"))
        jobs[(mode, True)] = (short_reads, (folder, cells, header, mode, LEVELS, f"{mode}_lit"))
    jobs["block"] = (short_reads, (folder, cells, header, "full_slot", BLOCK, "block"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        runs = corner_runs(folder, cells, header)
        full_gain, binned_gain, capacitance = runs["share"]
        shared = ductreadout.SharedColumn(full_gain, binned_gain, capacitance)
        full = {line: runs[("full", True)][line] - runs[("full", False)][line] for line in LEVELS}
        binned = {pixel: runs[("binned", True)][pixel] - runs[("binned", False)][pixel] for pixel in (0, 1)}
    except (BenchError, measure.MeasureError, ductreadout.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except KeyError as missing:
        print(f"error: a run printed no {missing}", file=sys.stderr)
        return 1

    print(f"share_gain_full = {full_gain:.5f}")
    print(f"share_gain_binned = {binned_gain:.5f}")
    print(f"photodiode_cap_ff = {capacitance * 1e15:.1f}")
    print(f"sn_cap_ff = {shared.sn_capacitance() * 1e15:.2f}")

    ok = 0
    for line, level in LEVELS.items():
        nominal = level * FULL_SCALE
        print(f"dark_full_{line}_mv = {runs[('full', False)][line] * 1e3:.3f}")
        print(f"read_full_{line}_mv = {full[line] * 1e3:.3f}")
        if level:
            ok += abs(full[line] - nominal) <= LIMIT_FS * FULL_SCALE
    crosstalk = [full[line] for line, level in LEVELS.items() if not level]
    worst = max(crosstalk, key=abs)
    print(f"crosstalk_fs_pct = {abs(worst) / FULL_SCALE * 100:.4f}")

    ratio = shared.binned_ratio()
    errors = []
    for pixel in (0, 1):
        lines = range(sequence.PHOTODIODES * pixel, sequence.PHOTODIODES * pixel + sequence.PHOTODIODES)
        mean = sum(full[line] for line in lines) / sequence.PHOTODIODES
        nominal = sum(LEVELS[line] for line in lines) / sequence.PHOTODIODES * FULL_SCALE
        print(f"dark_binned_{pixel}_mv = {runs[('binned', False)][pixel] * 1e3:.3f}")
        print(f"read_binned_{pixel}_mv = {binned[pixel] * 1e3:.3f}")
        ok += abs(binned[pixel] - nominal) <= LIMIT_FS * FULL_SCALE
        errors.append(binned[pixel] - ratio * mean)
        print(f"binned_error_{pixel}_fs_pct = {errors[-1] / FULL_SCALE * 100:.4f}")
    print(f"binned_ratio = {ratio:.5f}")
    print(f"binned_error_fs_pct = {max(abs(error) for error in errors) / FULL_SCALE * 100:.4f}")
    print(f"reads_ok = {ok}")

    # MODEL
    block = runs["block"][0] - runs[("full", False)][0]
    chain_gain = block / shared.read([current(BLOCK[0])], WINDOW, 1.0, False)
    print(f"chain_gain = {chain_gain:.4f}")
    model_errors = []
    for line, level in LEVELS.items():
        if level:
            modelled = shared.read([current(level)], WINDOW, chain_gain, False)
            model_errors.append(modelled - full[line])
            print(f"model_full_{line}_mv = {modelled * 1e3:.3f}")
    for pixel in (0, 1):
        lines = range(sequence.PHOTODIODES * pixel, sequence.PHOTODIODES * pixel + sequence.PHOTODIODES)
        modelled = shared.read([current(LEVELS[line]) for line in lines], WINDOW, chain_gain, True)
        model_errors.append(modelled - binned[pixel])
        print(f"model_binned_{pixel}_mv = {modelled * 1e3:.3f}")
    print(f"model_error_fs_pct = {max(abs(error) for error in model_errors) / FULL_SCALE * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
