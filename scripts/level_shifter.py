import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, edges, run_post, settings, table  # noqa: E402

COLUMNS = ["time", "in", "out", "outb", "analog_current", "digital_current"]
SETUP = ["vdda", "vddd", "high_from", "high_to", "low_from", "low_to"]
WINDOWS = ("held", "operating", "fallen")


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


# KNOWN STATE

def window_extremes(time, signals, start, end):
    """Largest magnitude of each signal inside the window."""
    if not (time[0] <= start < end <= time[-1]):
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s lies outside the record")
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s holds under two points")
    return {name: float(np.max(np.abs(signal[inside]))) for name, signal in signals.items()}


def known_state_levels(data, count, start, end):
    """For each input state, the worst out above VSS and the worst outb below VDDA over the bank."""
    time, supply = data["time"], data["vdda"]
    levels = {}
    for state in ("high", "low"):
        outs = {f"out_{state}{k}": data[f"out_{state}{k}"] for k in range(count)}
        drops = {f"outb_{state}{k}": supply - data[f"outb_{state}{k}"] for k in range(count)}
        levels[state] = (max(window_extremes(time, outs, start, end).values()),
                         max(window_extremes(time, drops, start, end).values()))
    return levels


def following(data, count, start, end):
    """Fails unless every shifter holds its input's state, within a tenth of VDDA, over the window."""
    time, supply = data["time"], data["vdda"]
    lowest = float(np.min(supply[(time >= start) & (time <= end)], initial=np.inf))
    for state in ("high", "low"):
        for k in range(count):
            out, outb = data[f"out_{state}{k}"], data[f"outb_{state}{k}"]
            high, low = (out, outb) if state == "high" else (outb, out)
            errors = window_extremes(time, {"high": supply - high, "low": low}, start, end)
            if max(errors.values()) > 0.1 * lowest:
                raise MeasureError(f"shifter {state}{k} does not hold its input's state in operation")


def post_known_state(folder):
    setup = settings(folder / "known_state_setup.txt")
    names = ["shifters"] + [f"{window}_{edge}" for window in WINDOWS for edge in ("from", "to")]
    missing = [name for name in names if name not in setup]
    if missing:
        raise MeasureError(f"known_state_setup.txt has no {', '.join(missing)}")
    count = int(setup["shifters"])
    if count < 1 or count != setup["shifters"]:
        raise MeasureError(f"known_state_setup.txt gives {setup['shifters']} shifters")
    columns = ["time", "vdda", "analog_current"]
    columns += [f"{name}_{state}{k}" for state in ("high", "low") for k in range(count) for name in ("out", "outb")]
    data = table(folder / "known_state.txt", columns)
    time = data["time"]
    windows = {window: (setup[f"{window}_from"], setup[f"{window}_to"]) for window in WINDOWS}

    following(data, count, *windows["operating"])
    held = known_state_levels(data, count, *windows["held"])
    fallen = known_state_levels(data, count, *windows["fallen"])
    print(f"held_out_v = {max(held['high'][0], held['low'][0]):.5g}")
    print(f"held_outb_drop_v = {max(held['high'][1], held['low'][1]):.5g}")
    for state in ("high", "low"):
        print(f"fall_{state}_out_v = {fallen[state][0]:.5g}")
        print(f"fall_{state}_outb_drop_v = {fallen[state][1]:.5g}")

    currents = {window: average(time, data["analog_current"], *span) for window, span in windows.items()}
    for window, value in currents.items():
        print(f"{window}_vdda_ua = {value * 1e6:.5g}")
    print(f"known_state_vdda_ua = {worst({key: currents[key] for key in ('held', 'fallen')})[1] * 1e6:.5g}")


def main(argv):
    posts = {"delay": post, "known_state": post_known_state}
    if len(argv) > 2 or (len(argv) == 2 and argv[1] not in posts):
        print(f"usage: level_shifter.py [{'|'.join(posts)}] (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    return run_post(posts[argv[1] if len(argv) == 2 else "delay"])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
