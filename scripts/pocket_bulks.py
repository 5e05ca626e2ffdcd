#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

NMOS = "sg13_hv_nmos"

# gate port of the switch, bulk it must have
BULKS = [
    (re.compile(r"tx[a-d]\d+"), "vpw"),
    (re.compile(r"rst\d+"), "vpw"),
    (re.compile(r"sel\d+"), "vss"),
]


class NetlistError(Exception):
    pass


def read(path):
    """Ports of the first subcircuit and its MOS devices as (name, drain, gate, source, bulk, model)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")

    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    ports, devices = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and ports is None:
            ports = words[2:]
        elif words[0][0] in "XxMm" and len(words) >= 6 and "sg13_hv_" in words[5]:
            devices.append(tuple(words[:6]))
    if ports is None:
        raise NetlistError(f"{path} holds no subcircuit")
    return ports, devices


def check(ports, devices):
    """Faults found: a wrong bulk, an NMOS on no known gate, or a switch port that drives no NMOS."""
    faults = []
    driven = {}
    for name, drain, gate, source, bulk, model in devices:
        if model != NMOS:
            continue
        wanted = next((want for pattern, want in BULKS if pattern.fullmatch(gate)), None)
        if wanted is None:
            faults.append(f"{name}: NMOS with gate {gate} is not a transfer, reset or select switch")
            continue
        driven[gate] = driven.get(gate, 0) + 1
        if bulk != wanted:
            faults.append(f"{name}: gate {gate}, bulk {bulk}, must be {wanted}")

    for port in ports:
        if any(pattern.fullmatch(port) for pattern, _ in BULKS) and driven.get(port, 0) != 1:
            faults.append(f"port {port} drives {driven.get(port, 0)} NMOS, expected 1")
    return faults, sum(driven.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bulks of the pocket and select switches in an extracted netlist")
    parser.add_argument("netlist", nargs="?", default="build/extracted/shared_pair.spice")
    args = parser.parse_args(argv)

    try:
        ports, devices = read(args.netlist)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    faults, checked = check(ports, devices)
    for fault in faults:
        print(f"  {fault}")
    print(f"switches checked = {checked}")
    print(f"switch faults = {len(faults)}")
    return 1 if faults or not checked else 0


if __name__ == "__main__":
    sys.exit(main())
