#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

DECK = ROOT / "benches" / "dark.sp"
PIXEL = "3"
# names that the deck uses for the probed devices, as in the schematic
RESET = "xcore.xpix3.xreset"
FOLLOWER = "xcore.xpix3.xfollower"
SCHEMATICS = ("pixel", "column_bias", "core")   # included from spice/ where the netlist lacks them


class BenchError(Exception):
    pass


# NETLIST

def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, [(instance, nets, master)])} for every subcircuit of the netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise BenchError(f"instance line without nets: '{line[:60]}'")
            current[1].append((words[0], nodes[:-1], nodes[-1]))
    return found


def devices(circuits, top, nets, path=()):
    """Every leaf instance under top as (path, nets mapped to top's ports, master)."""
    ports, instances = circuits[top]
    for instance, pins, master in instances:
        mapped = [nets.get(pin, "/".join(path + (pin,))) for pin in pins]
        if master in circuits:
            inner_ports = circuits[master][0]
            if len(inner_ports) != len(mapped):
                raise BenchError(f"{instance} gives {len(mapped)} nets to {master}, which has {len(inner_ports)} ports")
            yield from devices(circuits, master, dict(zip(inner_ports, mapped)), path + (instance,))
        else:
            yield path + (instance,), mapped, master


def pixel_devices(text, pixel=PIXEL, top="core"):
    """Path of the reset NMOS on the node pd<pixel>, of each follower finger, and whether pix is the reset's drain."""
    circuits = subcircuits(text)
    if top not in circuits:
        raise BenchError(f"the netlist holds no subcircuit {top}")
    node, gate = f"pd{pixel}", f"rst{pixel}"
    identity = {port: port for port in circuits[top][0]}
    resets, followers = [], []
    for path, nets, master in devices(circuits, top, identity):
        if master == "sg13_hv_nmos" and nets[1] == gate and node in (nets[0], nets[2]):
            resets.append((path, nets[0] == node))
        if master == "sg13_hv_pmos" and nets[1] == node:
            followers.append(path)
    if len(resets) != 1 or not followers:
        raise BenchError(f"pixel {pixel} needs one reset and a follower, found {len(resets)} and {len(followers)}")
    (path, on_drain), = resets
    return ".".join(("xcore",) + path), [".".join(("xcore",) + path) for path in followers], on_drain


# DECK

def levels(text):
    """Held levels in V from a list such as 1.20,1.25,1.30."""
    words = text.split(",")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"levels take numbers in V separated by commas, not '{text}'") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"held levels must be positive and finite: '{text}'")
    return values


def deck(netlist, header, vpw_open=False, held=None):
    """The dark deck with the probed devices renamed for this netlist, and the schematic of any block it lacks."""
    text = netlist.read_text()
    defined = subcircuits(text)
    missing = [block for block in SCHEMATICS if block not in defined]
    source = "\n".join([text] + [(ROOT / "spice" / f"{block}.sp").read_text() for block in missing])
    reset, follower, on_drain = pixel_devices(source)
    lines = DECK.read_text().split("\n")
    body, swept = [], False
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            if words[1] == "../spice/core.sp":
                continue
            line = f".include {(DECK.parent / words[1]).resolve()}"
        if on_drain and line.strip() == "set orientation = 1":
            line = "set orientation = -1"
        if vpw_open and words[:1] == ["rvpw"]:
            line = "* VPW left open"
        if held and words[:2] == ["foreach", "level"]:
            line = line[:line.index("foreach")] + "foreach level " + " ".join(f"{value:g}" for value in held)
            swept = True
        if FOLLOWER in line:
            name, _, value = line.partition("=")
            line = name + "= " + " + ".join(f"({value.strip().replace(FOLLOWER, finger)})" for finger in follower)
        body.append(line.replace(RESET, reset))
    if on_drain and "set orientation = -1" not in body:
        raise BenchError(f"{DECK.name} has no line 'set orientation = 1' to turn for pix on the drain pin")
    if held and not swept:
        raise BenchError(f"{DECK.name} has no line 'foreach level' to take the held levels")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".include {ROOT / 'spice' / (block + '.sp')}" for block in missing]
    return "\n".join(head + body) + "\n", reset, follower


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--vpw-open", action="store_true", help="leave VPW unconnected")
    parser.add_argument("--levels", help="held levels in V, such as 1.20,1.25,1.30, in place of the deck's two")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        held = levels(args.levels) if args.levels is not None else None
        text, reset, follower = deck(netlist, header, args.vpw_open, held)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / "dark.sp").write_text(text)
    print(f"* reset {reset}, follower {' '.join(follower)}")
    run = subprocess.run(["ngspice", "-b", "dark.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "dark.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).split("\n") if re.match(r"\s*error", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        print(f"error: ngspice failed ({run.returncode}): {'; '.join(errors[:3])}", file=sys.stderr)
        return 1
    for line in run.stdout.split("\n"):
        if line.startswith("vpw "):
            print(f"* {line}")
    return measure.run_post(measure.post_dark)


if __name__ == "__main__":
    sys.exit(main())
