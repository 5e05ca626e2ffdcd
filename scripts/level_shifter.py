import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, edges, run_post, settings, table  # noqa: E402

COLUMNS = ["time", "in", "out", "outb", "analog_current", "digital_current"]
SETUP = ["vdda", "vddd", "high_from", "high_to", "low_from", "low_to"]


# EDGES AND DELAYS

def input_edges(time, signal, threshold):
    """The input's single rise and the single fall after it."""
    rises = edges(time, signal, threshold, rising=True)
    falls = edges(time, signal, threshold, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"the input should rise once and then fall once, got rises {rises} and falls {falls}")
    return rises[0], falls[0]


def delay(time, signal, threshold, rising, start, end):
    """Time from start to the output's first crossing in the given direction before end.
    A crossing the other way first means the output answered the wrong edge."""
    wanted = [t for t in edges(time, signal, threshold, rising) if start <= t < end]
    wrong = [t for t in edges(time, signal, threshold, not rising) if start <= t < end]
    direction = "rise" if rising else "fall"
    if not wanted:
        raise MeasureError(f"no {direction} through {threshold:g} V between {start:.4g} and {end:.4g} s")
    if wrong and wrong[0] < wanted[0]:
        raise MeasureError(f"a crossing the wrong way at {wrong[0]:.4g} s comes before the {direction}")
    return wanted[0] - start


# SETTLED STATES

def average(time, signal, start, end):
    """Time average over a window, with the ends interpolated."""
    if not (time[0] <= start < end <= time[-1]):
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s lies outside the record")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (end - start))


def settled(time, signals, start, end):
    """Fails if any (signal, threshold) pair crosses its threshold inside the window."""
    for name, (signal, threshold) in signals.items():
        moving = [t for rising in (True, False) for t in edges(time, signal, threshold, rising) if start <= t <= end]
        if moving:
            raise MeasureError(f"{name} crosses {threshold:g} V at {moving[0]:.4g} s, inside a settled window")


def worst(values):
    """The largest magnitude, with the name it belongs to."""
    if not values:
        raise MeasureError("no values to pick from")
    name = max(values, key=lambda key: abs(values[key]))
    return name, abs(values[name])


# POST

def post(folder):
    data = table(folder / "level_shifter.txt", COLUMNS)
    setup = settings(folder / "level_shifter_setup.txt")
    missing = [name for name in SETUP if name not in setup]
    if missing:
        raise MeasureError(f"level_shifter_setup.txt has no {', '.join(missing)}")
    time = data["time"]
    analog, digital = setup["vdda"] / 2, setup["vddd"] / 2

    rise, fall = input_edges(time, data["in"], digital)
    delays = {
        "rise_delay_ns": delay(time, data["out"], analog, True, rise, fall),
        "fall_delay_ns": delay(time, data["out"], analog, False, fall, time[-1]),
        "outb_fall_delay_ns": delay(time, data["outb"], analog, False, rise, fall),
        "outb_rise_delay_ns": delay(time, data["outb"], analog, True, fall, time[-1]),
    }
    for name, value in delays.items():
        print(f"{name} = {value * 1e9:.4f}")
    print(f"delay_ns = {worst(delays)[1] * 1e9:.4f}")

    levels = {"in": (data["in"], digital), "out": (data["out"], analog), "outb": (data["outb"], analog)}
    currents = {"vdda": {}, "vddd": {}}
    for state in ("high", "low"):
        start, end = setup[f"{state}_from"], setup[f"{state}_to"]
        settled(time, levels, start, end)
        currents["vdda"][state] = average(time, data["analog_current"], start, end)
        currents["vddd"][state] = average(time, data["digital_current"], start, end)
    for supply, states in currents.items():
        for state, value in states.items():
            print(f"static_{supply}_{state}_na = {value * 1e9:.5g}")
        print(f"static_{supply}_na = {worst(states)[1] * 1e9:.5g}")


def main(argv):
    if len(argv) != 1:
        print("usage: level_shifter.py (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    return run_post(post)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
