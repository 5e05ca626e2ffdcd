#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402
from records import ductreadout  # noqa: E402

CLAMP_CURRENT = 50e-9     # an overexposed pixel clamped by its pix junction into the reset well
SHARES = (1e-6, 1e-4)     # of the clamp current collected by a dark neighbour's pix diffusion
FRAME = 1.0               # s
PIXEL = 5                 # the dark neighbour
SETTING = 10
HOT = 85.0


def neighbour_read(channel, share, frame=FRAME, temp_c=HOT, pixel=PIXEL, setting=SETTING):
    """Read of a dark pixel that collects a share of the clamp current through one frame:
    (unclipped read, clipped read, node drop) in V."""
    if not 0 <= share <= 1:
        raise records.RecordError(f"a collected share lies between 0 and 1, not {share:g}")
    current = share * CLAMP_CURRENT
    unclipped = channel.read(pixel, current, frame, setting, temp_c, clip=False)
    clipped = channel.read(pixel, current, frame, setting, temp_c)
    swing = channel.node_swing(current * frame + channel.dark_drift(temp_c) * frame * channel.p.node_cap_f)
    return unclipped, clipped, swing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reads of a dark neighbour of an overexposed pixel, from the model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", help="parameter file, model/parameters/CORNER.json if not given")
    args = parser.parse_args(argv)
    try:
        channel = records.channel(args.corner, args.parameters)
        dark = channel.read(PIXEL, 0.0, FRAME, SETTING, HOT)
        found = [(share, *neighbour_read(channel, share)) for share in SHARES]
        fills = [records.crossing(lambda frame: channel.read(PIXEL, share * CLAMP_CURRENT, frame, SETTING, HOT, clip=False),
                                  ductreadout.FULL_SCALE[SETTING], 0.0, FRAME) for share in SHARES]
    except (records.RecordError, ductreadout.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"Model, corner {args.corner}, {HOT:g} C, pixel {PIXEL} dark, {SETTING}x, frame of {FRAME:g} s, "
          f"clamp current {CLAMP_CURRENT * 1e9:g} nA")
    print(f"dark read without injection: {dark * 1e3:.2f} mV")
    print(f"{'share':>8}{'current':>12}{'node drop':>12}{'read':>14}{'clipped':>10}{'full scale':>12}")
    for (share, unclipped, clipped, swing), fill in zip(found, fills):
        print(f"{share:>8g}{share * CLAMP_CURRENT * 1e15:>9.3g} fA{swing * 1e3:>9.1f} mV{unclipped * 1e3:>11.1f} mV"
              f"{clipped * 1e3:>7.0f} mV{fill * 1e3:>9.3g} ms")
    print("The node drop is unclamped. Below about 0 V the photodiode itself clamps the node, so a large "
          "share reads full scale at either gain.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
