#!/usr/bin/env python3
"""Level shifter sizing from the gm/ID tables."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lookup  # noqa: E402

VDDD_LOW = 1.08
VDDA_LOW = 3.0
VDDA_HIGH = 3.6
LOAD = 70e-15  # the heaviest line, azb
MARGIN = 2
# Gate capacitance of the thick hv oxide, an assumption (about 7.7 nm of oxide).
COX = 4.5e-15

PULL_UP = (0.5, 2.0)
PULL_DOWN = (6.0, 0.45)
BUFFER_N = (0.3, 0.45)
BUFFER_P = (0.9, 0.4)
INPUT_N = (1.0, 0.45)
INPUT_P = (3.0, 0.4)
HOLD = (0.3, 0.45)
SENSE_N = (1.0, 0.45)
SENSE_P = (0.3, 16.0)
LONGEST = 4.0  # longest channel in the tables


def density(device, corner, length, vgs):
    """Drain current per um at VDS = 1 V. Above the table's 2 V the top of the curve is
    extended with an alpha-power law fitted between 1.6 and 2.0 V."""
    table = lookup.curve(device, corner, length, 0.0)
    volts, amps = table["vgs_v"], table["id_per_w_a_um"]
    if vgs <= volts[-1]:
        return float(np.interp(vgs, volts, amps))
    vth = float(table["vth_v"][0])
    low, high = (float(np.interp(v, volts, amps)) for v in (1.6, 2.0))
    alpha = np.log(high / low) / np.log((2.0 - vth) / (1.6 - vth))
    return high * ((vgs - vth) / (2.0 - vth)) ** alpha


def main():
    print("Latch contention at the crossing: slow process, -40 C, VDDD 1.08 V, VDDA 3.6 V")
    pull_down = PULL_DOWN[0] * density("nmos", "slow", PULL_DOWN[1], VDDD_LOW)
    pull_up = PULL_UP[0] * density("pmos", "slow", PULL_UP[1], VDDA_HIGH)
    print(f"  pull-down {PULL_DOWN[0]}/{PULL_DOWN[1]} at VGS {VDDD_LOW} V: {pull_down * 1e6:.1f} uA")
    print(f"  pull-up   {PULL_UP[0]}/{PULL_UP[1]} at VSG {VDDA_HIGH} V: {pull_up * 1e6:.1f} uA")
    print(f"  ratio {pull_down / pull_up:.1f} (3 or more wanted)")
    for corner, vddd, vdda in (("tt", 1.2, 3.3), ("fast", 1.32, 3.6), ("fast", 1.32, 3.0), ("slow", 1.08, 3.0)):
        ratio = (PULL_DOWN[0] * density("nmos", corner, PULL_DOWN[1], vddd)
                 / (PULL_UP[0] * density("pmos", corner, PULL_UP[1], vdda)))
        print(f"  ratio at {corner}, VDDD {vddd} V, VDDA {vdda} V: {ratio:.1f}")

    print("\nLatch node rise at slow, VDDA 3.0 V")
    gate = COX * (BUFFER_N[0] * BUFFER_N[1] + BUFFER_P[0] * BUFFER_P[1] + PULL_UP[0] * PULL_UP[1])
    node = gate + 5e-15  # drains and wiring
    charge = PULL_UP[0] * density("pmos", "slow", PULL_UP[1], VDDA_LOW)
    print(f"  node {node * 1e15:.0f} fF, pull-up {charge * 1e6:.1f} uA, "
          f"to VDDA/2 in {node * VDDA_LOW / 2 / charge * 1e9:.1f} ns")

    print(f"\nOutput inverter into {LOAD * 1e15:.0f} fF and {MARGIN} times that at slow, VDDA 3.0 V")
    sink = BUFFER_N[0] * density("nmos", "slow", BUFFER_N[1], VDDA_LOW)
    source = BUFFER_P[0] * density("pmos", "slow", BUFFER_P[1], VDDA_LOW)
    for name, amps in (("fall", sink), ("rise", source)):
        print(f"  {name}: {amps * 1e6:.0f} uA, half swing in {LOAD * VDDA_LOW / 2 / amps * 1e9:.2f} ns, "
              f"{MARGIN * LOAD * VDDA_LOW / 2 / amps * 1e9:.2f} ns")

    print("\nHold against the latch's pull-up with VDDD gone and the input high: slow, -40 C, VDDA 3.6 V")
    hold = HOLD[0] * density("nmos", "slow", HOLD[1], VDDA_HIGH)
    print(f"  hold {HOLD[0]}/{HOLD[1]} at VGS {VDDA_HIGH} V: {hold * 1e6:.0f} uA against {pull_up * 1e6:.1f} uA, "
          f"ratio {hold / pull_up:.1f}")
    for corner, vdda in (("tt", 3.3), ("fast", 3.6), ("fast", 3.0), ("slow", 3.0)):
        ratio = (HOLD[0] * density("nmos", corner, HOLD[1], vdda)
                 / (PULL_UP[0] * density("pmos", corner, PULL_UP[1], vdda)))
        print(f"  ratio at {corner}, VDDA {vdda} V: {ratio:.1f}")

    print("\nDetector")
    # Beyond the tables' longest channel the current is scaled as 1/L.
    scale = LONGEST / SENSE_P[1]
    for corner, vddd, vdda in (("tt", 1.2, 3.3), ("slow", 1.08, 3.6), ("fast", 1.32, 3.6)):
        operating = SENSE_P[0] * scale * density("pmos", corner, LONGEST, vdda - vddd)
        off = SENSE_P[0] * scale * density("pmos", corner, LONGEST, vdda)
        sink = SENSE_N[0] * density("nmos", corner, SENSE_N[1], VDDD_LOW)
        table = lookup.curve("nmos", corner, SENSE_N[1], 0.0)
        order = np.argsort(table["id_per_w_a_um"])
        trip = float(np.interp(operating / SENSE_N[0], table["id_per_w_a_um"][order], table["vgs_v"][order]))
        print(f"  {corner}, VDDA {vdda} V: pull-up {operating * 1e6:.2f} uA in operation (VDDD {vddd} V), "
              f"{off * 1e6:.2f} uA with VDDD off; sense {sink * 1e6:.0f} uA at VDDD {VDDD_LOW} V; "
              f"threshold near {trip:.2f} V")

    print("\nInput inverter on VDDD 1.08 V at slow")
    sink = INPUT_N[0] * density("nmos", "slow", INPUT_N[1], VDDD_LOW)
    source = INPUT_P[0] * density("pmos", "slow", INPUT_P[1], VDDD_LOW)
    load = COX * PULL_DOWN[0] * PULL_DOWN[1] * 2  # pull-down gate with its Miller share
    print(f"  sink {sink * 1e6:.1f} uA, source {source * 1e6:.1f} uA, load {load * 1e15:.0f} fF, "
          f"half swing in {load * VDDD_LOW / 2 / min(sink, source) * 1e9:.2f} ns")


if __name__ == "__main__":
    main()
