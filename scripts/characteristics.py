#!/usr/bin/env python3
"""Types the electrical characteristics table of doc/datasheet.rst from a signoff run's values.csv."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
BEGIN = ".. characteristics begin"
END = ".. characteristics end"
CHANNEL = "extracted core, amplifier, level shifters and supply detector"
SAMPLES = "extracted core and amplifier, lines from sources and the autozero pair from an extracted level shifter"

# row, what it is, how the figure is shown, source
ROWS = [
    ("rejection", "Rejection of 20 mV at 1 MHz on VDDA, 10x", "{:.2f}", CHANNEL),
    ("rejection_mismatch", "Rejection, 10 mismatch samples at tt, least", "least", SAMPLES),
    ("gain_10x", "Gain, column line to OUT, 10x", "{:.4f}", CHANNEL),
    ("follower_gain", "Follower gain (reported)", "{:.4f}", CHANNEL),
    ("read_noise", "Read noise at the column line, .noise estimate", "{:.1f}", CHANNEL),
    ("reset_ktc", "Reset kT/C of one pixel (reported)", "{:.1f}", CHANNEL),
    ("dark_drift", "Dark drift at 85 C", "{:.3f}", "extracted core"),
    ("dark_drift_stretch", "Dark drift at 85 C, stretch row", "{:.3f}", "extracted core"),
    ("settling", "Settling to 1 mV after select, 5 pF", "{:.0f}", CHANNEL),
    ("offset_p*", "Zero-light offset sigma, untrimmed, worst pixel (30 samples)", "worst", SAMPLES),
    ("offset_reference_dark", "Pixel 0 less pixels 1 to 9, 1 nA on the reference", "{:.3f}", CHANNEL),
    ("offset_systematic", "Spread of the ten systematic offsets at the column line", "{:.4f}",
     "model's block runs on the " + CHANNEL),
    ("power", "Power, both supplies", "{:.3f}", CHANNEL),
    ("function", "Reads within 10% of full scale (of 20)", "{:.0f}", CHANNEL + ", sequencer in Icarus"),
    ("stability", "Phase margin, worst loop", "{:.1f}", CHANNEL),
    ("startup", "Start-up after the supplies", "{:.3f}", CHANNEL),
    ("model", "Model against transistors, worst of ten 10x reads", "{:.3f}", "model and " + CHANNEL),
    ("logic_bench", "Sequencer testbench failures", "{:.0f}", "RTL in Icarus"),
    ("logic_reset", "Unknown outputs after reset", "{:.0f}", "RTL in Icarus"),
    ("flow_violations", "Routing and design-rule violations", "{:.0f}", "OpenROAD flow"),
    ("flow_setup_slow", "Setup slack, slow, 5% derate", "{:.2f}", "OpenROAD flow"),
    ("flow_setup_fast", "Setup slack, fast, 5% derate", "{:.2f}", "OpenROAD flow"),
    ("flow_hold_slow", "Hold slack, slow, 5% derate", "{:.3f}", "OpenROAD flow"),
    ("flow_hold_fast", "Hold slack, fast, 5% derate", "{:.3f}", "OpenROAD flow"),
    ("core_area", "Core area (reported)", "{:.1f}", "drawn core"),
]


class TableError(Exception):
    pass


def read_values(path):
    """{row: {where: (value, unit)}} from a values.csv of signoff."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    found = {}
    for record in records:
        try:
            value = float(record["value"])
            found.setdefault(record["row"], {})[record["where"]] = (value, record["unit"])
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: unreadable record {record}") from error
    if not found:
        raise TableError(f"{path} holds no values")
    return found


def limits(paths):
    """{row: limit text} from the limits files and the configuration's own rows."""
    found = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
            if low is not None and high is not None:
                text = f"{low:g} to {high:g}"
            elif low is not None:
                text = f"at least {low:g}"
            elif high is not None:
                text = f"at most {high:g}"
            else:
                text = "reported"
            found[spec["name"]] = (text + (f" {unit}" if unit and text != "reported" else "")).strip()
            if spec.get("statistic") == "sigma":
                found[spec["name"]] = "sigma " + found[spec["name"]]
    return found


def corner_of(where):
    match = re.match(r"(tt|slow|fast)\b", where)
    return match.group(1) if match else None


def cells(values, row, shown):
    """The tt, slow and fast cells of one row, and its unit."""
    if row.endswith("*"):
        matching = {name: entries for name, entries in values.items() if name.startswith(row[:-1])}
    else:
        matching = {row: values[row]} if row in values else {}
    if not matching:
        raise TableError(f"the run has no figure for the row {row}")
    units = {unit for entries in matching.values() for _, unit in entries.values()}
    unit = units.pop() if len(units) == 1 else ""
    if shown == "worst":
        name, (where, (value, _)) = max(((name, item) for name, entries in matching.items()
                                         for item in entries.items()), key=lambda pair: pair[1][1][0])
        return {corner_of(where): f"{value:.3f} (pixel {name.rsplit('p', 1)[1]})"}, unit
    if shown == "least":
        (entries,) = matching.values()
        least = min(value for value, _ in entries.values())
        return {"tt": f"{least:.2f} (of {len(entries)})"}, unit
    (entries,) = matching.values()
    found = {}
    for where, (value, _) in entries.items():
        corner = corner_of(where) or "tt"
        if corner in found:
            raise TableError(f"the row {row} has two figures at {corner}")
        found[corner] = shown.format(value)
    return found, unit


def table(values, limit_texts, run):
    lines = [BEGIN, f".. Typed out by scripts/characteristics.py from the values of {run}.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Characteristic", "     - Limit", "     - tt", "     - slow", "     - fast",
             "     - Unit", "     - Source"]
    for row, label, shown, source in ROWS:
        found, unit = cells(values, row, shown)
        limit = limit_texts.get(row.replace("*", "0"), "reported")
        lines += [f"   * - {label}", f"     - {limit}"]
        lines += [f"     - {found.get(corner, '')}" for corner in CORNERS]
        lines += [f"     - {unit}", f"     - {source}"]
    return "\n".join(lines + ["", END])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", help="signoff's output folder of the run, e.g. build/signoff")
    parser.add_argument("--run", required=True, help="the run's name as the datasheet gives it")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.rst"))
    args = parser.parse_args(argv)
    try:
        values = {}
        for name in ("ductreadout", "core"):
            for row, entries in read_values(Path(args.run_folder) / name / "spec" / "values.csv").items():
                values.setdefault(row, entries)
        limit_texts = limits([ROOT / "signoff" / "ductreadout.limits.toml", ROOT / "signoff" / "ductreadout.toml"])
        text = Path(args.doc).read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise TableError(f"{args.doc} needs one '{BEGIN}' and one '{END}' line")
        head, rest = text.split(BEGIN)
        _, tail = rest.split(END)
        Path(args.doc).write_text(head + table(values, limit_texts, args.run) + tail)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
