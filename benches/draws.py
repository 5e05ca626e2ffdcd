#!/usr/bin/env python3
"""Mismatch draws of the channel's devices in the offset decks with the level shifters and with the line sources."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

DECKS = {"shifters": ("offset.sp", "xdut.xchannel."), "sources": ("offset_sources.sp", "xdut.")}
CARD = re.compile(r"\s*\d+ : (\S+)(.*)$")


class BenchError(Exception):
    pass


def listing_deck(template, cells, header, listing):
    """The bench deck with its control block replaced by a listing of the expanded netlist.

    The listing goes to a file, because ngspice cuts long listings short on its standard output, and an
    operating point follows it, because ngspice fails a batch run that simulates nothing.
    """
    text = model.deck(template, cells, header)
    text, count = re.subn(r"^\.control$.*?^\.endc$", f".control\nlisting e > {listing}\nop\n.endc", text, flags=re.S | re.M)
    if count != 1:
        raise BenchError(f"{template} holds {count} control blocks, not one")
    return text


def cards(text):
    """Expanded netlist cards from an ngspice listing, with wrapped lines joined."""
    joined = []
    for line in text.split("\n"):
        match = CARD.match(line)
        if match:
            joined.append([match.group(1), match.group(2)])
        elif joined and line.startswith(" "):
            joined[-1][1] += " " + line.strip()
    return joined


def devices(text, prefix):
    """Every element below prefix, named from there on, with its instance values."""
    found = {}
    for name, rest in cards(text):
        kind, _, path = name.partition(".")
        if len(kind) != 1 or not path.startswith(prefix):
            continue
        values = dict(re.findall(r"(\w+)=\s*([^\s=]+)", rest))
        words = rest.split()
        if not values and not words:
            raise BenchError(f"the listing gives {name} no value")
        found[f"{kind}.{path[len(prefix):]}"] = values or {"value": words[-1]}
    return found


def compare(first, second):
    """Names present on one side only, and names whose values differ."""
    unpaired = sorted(set(first) ^ set(second))
    differing = sorted(name for name in set(first) & set(second) if first[name] != second[name])
    return unpaired, differing


def drawn(found):
    """How many devices carry a drawn value away from its nominal."""
    count = 0
    for values in found.values():
        if abs(float(values.get("delvto", 0))) > 0 or abs(float(values.get("scale", 1)) - 1) > 0:
            count += 1
    return count


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        netlist = folder / "channel_cells.spice"
        netlist.write_text(cells.read_text() + f"\n.include {model.STDCELLS}\n")
        found = {}
        for name, (template, prefix) in DECKS.items():
            run = folder / name
            listing = f"{name}_listing.txt"
            model.simulate(run, name, listing_deck(template, netlist, header, listing))
            found[name] = devices((run / listing).read_text(), prefix)
            if not any(kind == "n" for kind in (device[0] for device in found[name])):
                raise BenchError(f"the listing of {template} names no transistor below {prefix}")
        unpaired, differing = compare(found["shifters"], found["sources"])
    except (BenchError, model.BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in unpaired[:5] + differing[:5]:
        print(f"note: {name} differs: {found['shifters'].get(name)} against {found['sources'].get(name)}", file=sys.stderr)
    shifters = found["shifters"]
    first = sorted(name for name in shifters if name.startswith("n.") and "delvto" in shifters[name])
    print(f"draws_devices = {len(shifters)}")
    print(f"draws_transistors = {sum(name.startswith('n.') for name in shifters)}")
    print(f"draws_drawn = {drawn(shifters)}")
    print(f"draws_unpaired = {len(unpaired)}")
    print(f"draws_differing = {len(differing)}")
    if first:
        print(f"draws_first_delvto_mv = {float(shifters[first[0]]['delvto']) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
