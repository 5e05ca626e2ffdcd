#!/usr/bin/env python3
"""Figures that the benches compute outside ngspice."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sequence  # noqa: E402

BOLTZMANN = 1.380649e-23
CLOCK = 100e-9
NODE_CAP = 410e-15
WINDOW_LOSS = 18          # cycles from the reset release to the clamp of the next frame
FULL_SCALE = {10: 1.0, 1: 0.3}
TOLERANCE = 0.1           # share of full scale
RIPPLE = 0.02
VRST_NOISE = 50e-6      # limit at the VRST pin, 1 kHz to 8 MHz


class MeasureError(Exception):
    pass


# INPUT FILES

def table(path, columns):
    """A numeric table written by wrdata with wr_vecnames, wr_singlescale: the named columns."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line[:60]}'") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {len(header)} finite values")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no data")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def settings(path):
    """name value pairs, one a line, as the decks echo them."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.replace("=", " ").split()
        if not words:
            continue
        try:
            found[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: expected 'name value', got '{line[:60]}'") from None
    return found


# READOUT

def edges(time, signal, threshold, rising=True):
    """Times at which a logic waveform crosses the threshold in one direction."""
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = [i for i in index if above[i + 1] == rising]
    return [float(np.interp(threshold, [signal[i], signal[i + 1]] if rising else [signal[i + 1], signal[i]],
                            [time[i], time[i + 1]] if rising else [time[i + 1], time[i]])) for i in index]


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, signal))


def reads(data, threshold):
    """Each sample pulse's read: VCM less OUT at the pulse's rising edge, with the pixel, gain and valid bits."""
    found = []
    for edge in edges(data["time"], data["sample"], threshold):
        pixel = sum(int(value_at(data["time"], data[f"pixel{bit}"], edge) > threshold) << bit for bit in range(4))
        found.append(dict(time=edge, pixel=pixel,
                          gain=10 if value_at(data["time"], data["gain"], edge) > threshold else 1,
                          valid=value_at(data["time"], data["valid"], edge) > threshold,
                          read=value_at(data["time"], data["vcm"], edge) - value_at(data["time"], data["out"], edge)))
    return found


def nominal(current, frame_cycles, gain):
    return gain * current * (frame_cycles - WINDOW_LOSS) * CLOCK / NODE_CAP


def judge_reads(found, currents, frame_cycles):
    """Each valid read against gain x Iph x (Tframe - 1.8 us) / 410 fF."""
    judged = []
    for entry in found:
        if not entry["valid"]:
            continue
        if entry["pixel"] >= len(currents):
            raise MeasureError(f"a read of pixel {entry['pixel']}, which the bench does not light")
        expected = nominal(currents[entry["pixel"]], frame_cycles, entry["gain"])
        error = (entry["read"] - expected) / FULL_SCALE[entry["gain"]]
        judged.append(dict(entry, nominal=expected, error_fs=error, ok=abs(error) <= TOLERANCE))
    return judged


# RIPPLE

RIPPLE_PHASES = (0, 90, 180, 270)
SHARED_RIPPLE_PHASES = (0, 120, 240)


def phase_amplitude(errors, phases=RIPPLE_PHASES):
    """Amplitude of a sinusoid sampled at three or more phases spread evenly over the period.

    The first Fourier coefficient of the samples: an offset cancels in it, and so does a harmonic
    below the number of phases less one.
    """
    count = len(phases)
    if count < 3 or len(errors) != count:
        raise MeasureError(f"the fit takes three or more phases and one error each, got {count} and {len(errors)}")
    if any(not math.isclose((phase - phases[0]) % 360, 360 * k / count, abs_tol=1e-9)
           for k, phase in enumerate(phases)):
        raise MeasureError(f"the phases {phases} are not spread evenly over the period")
    real = sum(error * math.cos(math.radians(phase)) for error, phase in zip(errors, phases))
    imaginary = sum(error * math.sin(math.radians(phase)) for error, phase in zip(errors, phases))
    return 2 / count * math.hypot(real, imaginary)


def rejection_db(signal_gain, errors, ripple=RIPPLE, phases=RIPPLE_PHASES):
    amplitude = phase_amplitude(errors, phases)
    if signal_gain <= 0 or amplitude <= 0:
        raise MeasureError(f"rejection needs a positive signal gain and ripple amplitude ({signal_gain}, {amplitude})")
    return 20 * math.log10(signal_gain / (amplitude / ripple))


# NOISE

def autozero_ktc(input_cap, node_cap, temp_c):
    """Column-referred kT/C of one side's autozero switch: the charge sqrt(kT Cnode) over Cin."""
    if input_cap <= 0 or node_cap < input_cap:
        raise MeasureError(f"autozero kT/C needs 0 < Cin <= Cnode ({input_cap}, {node_cap})")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) * node_cap) / input_cap


def reset_ktc(node_cap, temp_c):
    """kT/C of a hard reset on the pixel node."""
    if node_cap <= 0:
        raise MeasureError(f"reset kT/C needs a positive node capacitance ({node_cap})")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / node_cap)


def vrst_noise(limit=VRST_NOISE, releases=2):
    """VRST noise at its limit, sampled independently by the signal and the reference releases of a read."""
    if limit < 0 or releases < 1:
        raise MeasureError(f"VRST noise needs a limit of at least 0 and one release or more ({limit}, {releases})")
    return limit * math.sqrt(releases)


def read_noise(amplify, autozero, switches):
    """Root sum of squares of the parts, all referred to the column line."""
    parts = [amplify, autozero, *switches]
    if any(part < 0 or not math.isfinite(part) for part in parts):
        raise MeasureError(f"a noise part is negative or not finite: {parts}")
    return math.sqrt(sum(part * part for part in parts))


# DARK

def drift(rows):
    """Largest drift of the node over the levels, in mV/s, and its level; current out of the node counts positive."""
    if not rows:
        raise MeasureError("no levels to judge")
    worst = max(rows, key=lambda row: abs(row[0] / row[1]))
    return abs(worst[0] / worst[1]) * 1e3, worst


# SETTLING AND START-UP

def settle_time(time, signal, start, tolerance, final_from):
    """Time after start at which the signal enters and stays within tolerance of its final value."""
    tail = signal[time >= final_from]
    if len(tail) < 2:
        raise MeasureError("the record ends before the final value is taken")
    final = float(np.mean(tail))
    outside = np.nonzero((np.abs(signal - final) > tolerance) & (time >= start) & (time < final_from))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("the signal never settles inside the record")
    return float(time[last + 1] - start), final


def startup_time(time, signals, start):
    """Latest time after start from which every signal stays inside its band: {name: (values, low, high)}."""
    latest = 0.0
    for name, (values, low, high) in signals.items():
        outside = np.nonzero(((values < low) | (values > high)) & (time >= start))[0]
        if len(outside) == 0:
            continue
        if outside[-1] + 1 >= len(time):
            raise MeasureError(f"{name} is still outside {low:g} to {high:g} at the end of the record")
        latest = max(latest, float(time[outside[-1] + 1] - start))
    return latest


# BENCH POSTS

def steps(data, slot):
    """Changes from the clamp to the sample of one slot, for each column of the record."""
    before = slot["clamp"] + 50e-9
    return {name: value_at(data["time"], values, slot["sample"]) - value_at(data["time"], values, before)
            for name, values in data.items() if name != "time"}


def closed_loop_gain(change):
    difference = change["column"] - change["reference"]
    if abs(difference) < 1e-4:
        raise MeasureError(f"the column step of {difference * 1e3:.3g} mV is too small to measure a gain")
    return -change["out"] / difference


def post_gain(folder):
    data = table(folder / "gain.txt", ["time", "out", "vcm", "pixel", "column", "reference", "supply"])
    slots = sequence.times(sequence.SCENARIOS["single"]())
    ten, one = steps(data, slots[1]), steps(data, slots[2])
    print(f"pixel_step_mv = {ten['pixel'] * 1e3:.3f}")
    print(f"follower_gain = {ten['column'] / ten['pixel']:.4f}")
    print(f"gain_10x = {closed_loop_gain(ten):.4f}")
    print(f"gain_1x = {closed_loop_gain(one):.4f}")
    reset_level = value_at(data["time"], data["supply"], slots[1]["sample"]) - value_at(data["time"], data["column"], slots[1]["sample"])
    print(f"column_source_vds_v = {reset_level:.4f}")

def post_amplifier_gain(folder):
    data = table(folder / "amplifier_gain.txt", ["time", "out", "column", "reference"])
    setup = settings(folder / "amplifier_gain_setup.txt")
    missing = [name for name in ("clamp", "sample") if name not in setup]
    if missing:
        raise MeasureError(f"{folder / 'amplifier_gain_setup.txt'} has no {', '.join(missing)}")
    change = steps(data, setup)
    print(f"column_step_mv = {(change['column'] - change['reference']) * 1e3:.3f}")
    print(f"gain_10x = {closed_loop_gain(change):.4f}")


def readout_reads(folder):
    """The readout bench's valid reads, judged, with its photocurrents and frame length."""
    data = table(folder / "readout.txt", ["time", "out", "vcm", "sample", "valid", "gain",
                                          "pixel0", "pixel1", "pixel2", "pixel3"])
    setup = settings(folder / "readout_setup.txt")
    currents = [setup[f"iph{k}"] for k in range(10)]
    frame_cycles = int(setup["frame_cycles"])
    return judge_reads(reads(data, setup["vddd"] / 2), currents, frame_cycles), currents, frame_cycles


def post_readout(folder):
    judged, _, _ = readout_reads(folder)
    for entry in judged:
        print(f"read_p{entry['pixel']}_{entry['gain']}x_mv = {entry['read'] * 1e3:.3f}")
        print(f"nominal_p{entry['pixel']}_{entry['gain']}x_mv = {entry['nominal'] * 1e3:.3f}")
        print(f"error_p{entry['pixel']}_{entry['gain']}x_fs_pct = {entry['error_fs'] * 100:.2f}")
    print(f"worst_error_fs_pct = {100 * max(abs(entry['error_fs']) for entry in judged):.3f}" if judged else "worst_error_fs_pct = nan")
    print(f"pixels_ok = {sum(entry['ok'] for entry in judged)}")


def post_ripple(folder, phases=RIPPLE_PHASES):
    """Rejection from the read and the signal gain of each ripple phase, three or more spread evenly.

    The ripple sits in the first harmonic of the reads over the phases, so the fit needs no quiet read,
    and it cancels in the mean of the gains.
    """
    path = folder / "ripple.txt"
    setup = settings(path)
    names = [f"{kind}_{phase}" for kind in ("read", "signal_gain") for phase in phases]
    missing = [name for name in names if name not in setup]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    reads = [setup[f"read_{phase}"] for phase in phases]
    signal_gain = sum(setup[f"signal_gain_{phase}"] for phase in phases) / len(phases)
    print(f"ripple_amplitude_mv = {phase_amplitude(reads, phases) * 1e3:.4f}")
    print(f"rejection_db = {rejection_db(signal_gain, reads, phases=phases):.2f}")


def post_noise(folder):
    setup = settings(folder / "noise.txt")
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp):
        raise MeasureError("SIGNOFF_TEMP is not set, so the switches' kT/C has no temperature")
    switches = [autozero_ktc(setup[f"cin_{side}"], setup[f"cnode_{side}"], temp) for side in ("signal", "reference")]
    for side, value in zip(("signal", "reference"), switches):
        print(f"autozero_ktc_{side}_uv = {value * 1e6:.2f}")
    reference = vrst_noise()
    print(f"vrst_noise_uv = {reference * 1e6:.2f}")
    print(f"read_noise_uv = {read_noise(setup['amplify_v'], setup['autozero_v'], [*switches, reference]) * 1e6:.2f}")
    print(f"pixel_node_cap_ff = {setup['pixel_node_cap'] * 1e15:.1f}")
    print(f"reset_ktc_uv = {reset_ktc(setup['pixel_node_cap'], temp) * 1e6:.2f}")


def post_dark(folder):
    path = folder / "dark.txt"
    data = table(path, ["level_v", "vpw_v", "physical_a", "raw_a", "node_cap_f"])
    rows = list(zip(data["level_v"], data["vpw_v"], data["physical_a"], data["raw_a"], data["node_cap_f"]))
    if any(row[4] <= 0 for row in rows):
        raise MeasureError(f"{path} needs a positive capacitance at each level")
    physical, worst = drift([(row[2], row[4], row[0], row[1]) for row in rows])
    raw, _ = drift([(row[3], row[4], row[0], row[1]) for row in rows])
    signs = {np.sign(row[2]) for row in rows}
    print(f"drift_level_v = {worst[2]:g}")
    print(f"drift_vpw_v = {worst[3]:g}")
    print(f"drift_same_sign = {int(len(signs) == 1)}")
    print(f"drift_mv_s = {physical:.4g}")
    print(f"drift_raw_mv_s = {raw:.4g}")


def post_settle(folder):
    setup = settings(folder / "settle_setup.txt")
    data = table(folder / "settle.txt", ["time", "out"])
    settle, final = settle_time(data["time"], data["out"], setup["select"], 1e-3, setup["final_from"])
    print(f"settle_final_v = {final:.5f}")
    print(f"settle_ns = {settle * 1e9:.1f}")


def post_offset(folder, scenario="lead"):
    data = table(folder / "offset.txt", ["time", "out", "vcm"])
    slots = sequence.times(sequence.SCENARIOS[scenario]())[-10:]
    offsets = {}
    for slot in slots:
        read = value_at(data["time"], data["vcm"], slot["sample"]) - value_at(data["time"], data["out"], slot["sample"])
        offsets[slot["pixel"]] = read / 10 * 1e3
    if sorted(offsets) != list(range(10)):
        raise MeasureError(f"the read frame holds pixels {sorted(offsets)}, not 0 to 9")
    for pixel in range(10):
        print(f"offset_p{pixel}_mv = {offsets[pixel]:.4f}")
    print(f"offset_p0_less_rest_mv = {offsets[0] - sum(offsets[k] for k in range(1, 10)) / 9:.4f}")


SHARED_WINDOW_LOSS = 20   # cycles from a photodiode's release to its transfer in the next frame
SHARED_LIGHT = (0.7, 0.9, 1.1, 1.3)   # photodiode X of pixel k takes k x light x this


def post_shared_readout(folder):
    """Each valid read of the whole shared channel against gain x Iph x (Tframe - 2.0 us) / 410 fF, with the
    mean photocurrent of a pixel's four photodiodes in binned mode."""
    data = table(folder / "readout.txt", ["time", "out", "vcm", "sample", "valid", "gain", "pixel0", "pixel1",
                                          "pixel2", "pixel3", "photodiode0", "photodiode1"])
    setup = settings(folder / "readout_setup.txt")
    missing = [name for name in ("frame_cycles", "vddd", "light", "binned", "power_w") if name not in setup]
    if missing:
        raise MeasureError(f"readout_setup.txt has no {', '.join(missing)}")
    binned = setup["binned"] == 1
    threshold = setup["vddd"] / 2
    ok, count = 0, 0
    for entry in reads(data, threshold):
        if not entry["valid"]:
            continue
        if entry["pixel"] > 9:
            raise MeasureError(f"a read of pixel {entry['pixel']}")
        diode = sum(int(value_at(data["time"], data[f"photodiode{bit}"], entry["time"]) > threshold) << bit
                    for bit in range(2))
        share = 1.0 if binned else SHARED_LIGHT[diode]
        current = entry["pixel"] * setup["light"] * share
        expected = entry["gain"] * current * (setup["frame_cycles"] - SHARED_WINDOW_LOSS) * CLOCK / NODE_CAP
        error = (entry["read"] - expected) / FULL_SCALE[entry["gain"]]
        label = f"p{entry['pixel']}" + ("" if binned else "abcd"[diode])
        print(f"read_{label}_{entry['gain']}x_mv = {entry['read'] * 1e3:.3f}")
        print(f"nominal_{label}_{entry['gain']}x_mv = {expected * 1e3:.3f}")
        print(f"error_{label}_{entry['gain']}x_fs_pct = {error * 100:.2f}")
        ok += abs(error) <= TOLERANCE
        count += 1
    print(f"reads = {count}")
    print(f"reads_ok = {ok}")
    print(f"power_mw = {setup['power_w'] * 1e3:.4f}")


def shared_reads(data, scenario):
    """VCM less OUT at each sample of a short shared-column record, with each slot's pixel and photodiodes.

    A scenario ending in _slot holds the first slot of its mode alone.
    """
    mode = scenario.removesuffix("_slot")
    slots = sequence.times(sequence.SCENARIOS[f"shared_{scenario}"]())
    expected = sequence.shared_slots(mode, (0, 1))[:1 if scenario.endswith("_slot") else None]
    if len(slots) != len(expected):
        raise MeasureError(f"the record holds {len(slots)} slots, not {len(expected)}")
    return [(pixel, diodes, value_at(data["time"], data["vcm"], slot["sample"])
             - value_at(data["time"], data["out"], slot["sample"]))
            for slot, (pixel, diodes) in zip(slots, expected)]


def post_shared_offset(folder, mode="full"):
    """Offset of each photodiode of the short shared column against its reference, referred to the column."""
    data = table(folder / "short.txt", ["time", "out", "vcm"])
    for pixel, diodes, read in shared_reads(data, mode):
        label = "abcd"[diodes[0]] if mode == "full" else ""
        print(f"offset_p{pixel}{label}_mv = {read / 10 * 1e3:.4f}")


def post_shared_long(folder, gain=10):
    """Change of each read of pixel 0, and of its column and reference steps, from a frame of 30 us to one
    of 1 s (run 0 and run 1 of the long-frame deck, slots 1 to 4 of the second frame), in mV at the column.

    A reference photodiode held at VRST through the idle reads the same after either frame; one left to
    integrate the idle would move its step by its own drift over 1 s.
    """
    path = folder / "long.txt"
    setup = settings(path)
    if setup.get("long_stretch_s", 0) < 0.5:
        raise MeasureError(f"{path} gives no stretch of the idle to a long frame")
    kinds = ("reference", "column", "read")
    missing = [f"{kind}:{run}:{slot}" for kind in kinds for run in (0, 1) for slot in range(1, 5)
               if f"{kind}:{run}:{slot}" not in setup]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    worst = 0.0
    for slot, label in enumerate("abcd", 1):
        shifts = {kind: setup[f"{kind}:1:{slot}"] - setup[f"{kind}:0:{slot}"] for kind in kinds}
        shifts["read"] /= gain
        for kind in kinds:
            print(f"{kind}_shift_p0{label}_mv = {shifts[kind] * 1e3:.4f}")
        worst = max(worst, abs(shifts["reference"]))
    print(f"reference_shift_mv = {worst * 1e3:.4f}")


SUPPLY_ORDERS = ("analog_first", "digital_first")
SHIFTER_CASES = tuple(f"{state}_{order}" for state in ("low", "high") for order in SUPPLY_ORDERS)


def post_startup(folder, cases=SUPPLY_ORDERS):
    worst = 0.0
    for case in cases:
        setup = settings(folder / f"setup_{case}.txt")
        columns = [name for name in setup if name.startswith("low_") or name.startswith("high_")]
        names = sorted({name.split("_", 1)[1] for name in columns})
        if not names or "supplies_up" not in setup:
            raise MeasureError(f"setup_{case}.txt names no bands or no supplies_up")
        unpaired = [f"{side}_{name}" for name in names for side in ("low", "high") if f"{side}_{name}" not in setup]
        if unpaired:
            raise MeasureError(f"setup_{case}.txt has no {', '.join(unpaired)}")
        data = table(folder / f"startup_{case}.txt", ["time", *names])
        bands = {name: (data[name], setup[f"low_{name}"], setup[f"high_{name}"]) for name in names}
        value = startup_time(data["time"], bands, setup["supplies_up"])
        print(f"startup_{case}_us = {value * 1e6:.3f}")
        worst = max(worst, value)
    print(f"startup_us = {worst * 1e6:.3f}")


POSTS = {"readout": post_readout, "gain": post_gain, "amplifier_gain": post_amplifier_gain,
         "ripple": post_ripple, "ripple_shared": lambda folder: post_ripple(folder, SHARED_RIPPLE_PHASES),
         "noise": post_noise, "dark": post_dark,
         "settle": post_settle, "offset": post_offset,
         "offset_frames": lambda folder: post_offset(folder, "frames"),
         "offset_long": lambda folder: post_offset(folder, "long"), "startup": post_startup,
         "shared_offset": post_shared_offset, "shared_readout": post_shared_readout,
         "shared_long": post_shared_long,
         "level_shifter_startup": lambda folder: post_startup(folder, SHIFTER_CASES)}


def run_post(post):
    """Runs one post on $SIGNOFF_DIR: 0 when it printed its figures, 1 on a measurement error."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        post(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: measure.py {{{','.join(POSTS)}}} (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    return run_post(POSTS[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
