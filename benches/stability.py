#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dark  # noqa: E402

DECK = ROOT / "benches" / "stability.sp"
CELL = "amplifier"
OPEN_CELL = "amplifier_open"
FIGURES = re.compile(r"^(pm_\w+|phase_margin_deg|ugf_\w+)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


# LOOP BREAK

def open_loop(text):
    """The amplifier with the gates of its input device on inn moved to a port otainn, and inn and inp
    brought out, so that a probe can open the loop at the OTA's input."""
    lines = dark.logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} subcircuits {CELL}, not one")
    start = starts[0]
    stop = next((index for index in range(start, len(lines)) if lines[index].split()[:1] == [".ends"]), None)
    if stop is None:
        raise BenchError(f"{CELL} has no .ends")
    header = lines[start].split()
    ports = [word for word in header[2:] if "=" not in word]
    if "inn" in ports or "inp" in ports:
        raise BenchError(f"{CELL} already has inn or inp as a port")
    body, moved, other = [], 0, 0
    for line in lines[start + 1:stop]:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] == "x" and len(nodes) == 5 and nodes[-1] == "sg13_hv_pmos" and nodes[1] in ("inn", "inp"):
            if nodes[1] == "inn":
                words[2] = "otainn"
                moved += 1
            else:
                other += 1
        body.append(" ".join(words))
    if moved == 0 or moved != other:
        raise BenchError(f"{CELL} has {moved} PMOS gates on inn and {other} on inp; the loop needs a matched pair")
    head = " ".join([".subckt", OPEN_CELL] + ports + ["otainn", "inn", "inp"])
    return "\n".join([head] + body + [f".ends {OPEN_CELL}"]) + "\n", moved


# DECK

def deck(netlist, header, opened):
    lines = DECK.read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.split()[:1] == [".include"]:
            continue
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {opened}"]
    return "\n".join(head + body) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        text = netlist.read_text()
        defined = dark.subcircuits(text)
        if "core" not in defined:
            raise BenchError(f"{netlist} lacks core")
        opened, fingers = open_loop(text)
    except (BenchError, dark.BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / "open.spice").write_text(opened)
    (folder / "stability.sp").write_text(deck(netlist, header, folder / "open.spice"))
    print(f"* loop opened at {fingers} input gates on inn")
    run = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / "stability.log").write_text(output)
    errors = [line for line in output.split("\n") if re.match(r"\s*error", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        print(f"error: ngspice failed ({run.returncode}): {'; '.join(errors[:3])}", file=sys.stderr)
        return 1
    found = [match.group(0) for match in map(FIGURES.match, output.split("\n")) if match]
    if not any(line.startswith("phase_margin_deg") for line in found):
        print("error: the deck printed no phase_margin_deg", file=sys.stderr)
        return 1
    print("\n".join(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
