import argparse
import math
import sys
from collections import namedtuple

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

# RULES
LATCHUP_REACH = 20.0
BURIED_LAYER_SPACE = 2.2

# name, layer, line wider than, parallel run above, space at least (all um)
WIDE_METAL = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]

Violation = namedtuple("Violation", "x y text")


# READING
def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise ValueError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0]

    top.flatten(True)
    if top.bbox().empty():
        raise ValueError(f"cell {top.name} in {path} is empty")
    return layout, top


def shapes(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer))).merged()


def places(pairs, dbu):
    # Edge pairs that touch mark one place, for example the two corner edges of a diagonal
    # space, so they are merged and reported once with their smallest distance.
    markers = db.Region()
    for pair in pairs:
        markers.insert(pair.bbox().enlarged(1, 1))
    found = []
    for marker in markers.merged().each():
        box = marker.bbox()
        distance = min(pair.distance() for pair in pairs if box.contains(pair.bbox().center()))
        found.append((box.center().x * dbu, box.center().y * dbu, distance * dbu))
    return found


# LATCH-UP
def disk(radius):
    # The corners sit on the circle, rounded towards its centre, so the reach is never
    # overstated and falls at most 2 nm short between corners.
    steps = 256
    return db.Polygon([db.Point(math.trunc(radius * math.cos(2 * math.pi * k / steps)),
                                math.trunc(radius * math.sin(2 * math.pi * k / steps)))
                       for k in range(steps)])


def latchup(layout, cell):
    activ, gatpoly, nsd, psd, nwell, nbulay = (
        shapes(layout, cell, layer) for layer in (ACTIV, GATPOLY, NSD, PSD, NWELL, NBULAY))
    dbu = layout.dbu

    nplus = ((activ & nsd) | (activ - psd)) - nwell

    # A p+ diffusion that shares its Activ with N+ or carries a gate is wired to a device,
    # so only a p+ island of its own counts as a tie.
    ties = (activ - nwell).inside(psd).not_overlapping(nsd).not_overlapping(gatpoly)

    # An isolated p-well is the hole of an NWell ring over nBuLay
    wells = (nwell.holes() - nwell).overlapping(nbulay)
    groups = [(nplus & well, ties & well, "a tap of its isolated well")
              for well in map(db.Region, wells.each())]
    groups.append((nplus - wells, ties - wells, "a substrate tie"))

    reach = disk(LATCHUP_REACH / dbu)
    found = []
    for local_nplus, local_ties, tie_kind in groups:
        covered = local_ties.minkowski_sum(reach)

        beyond = local_nplus - covered
        for shape in local_nplus.overlapping(beyond).each():
            box = (db.Region(shape) & beyond).bbox()
            found.append(Violation(
                box.center().x * dbu, box.center().y * dbu,
                f"N+ from ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
                f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um is over "
                f"{LATCHUP_REACH:g} um from {tie_kind}"))
    return found


# WIDE METAL
def wide_metal(layout, cell, layer, width, run, space):
    metal = shapes(layout, cell, layer)
    dbu = layout.dbu
    half = round(width / 2 / dbu)

    # Opening by half the width leaves the parts wider than the width. A space counts when
    # the stretch of it that lies along a wide part is longer than the run.
    wide = metal.sized(-half).sized(half)
    wide_edges = wide.edges()
    pairs = metal.space_check(round(space / dbu), False, db.Region.Projection,
                              None, round(run / dbu) + 1, None).interacting(wide)

    wide_pairs = []
    for pair in pairs.each():
        beside = (db.Edges(pair.first) | db.Edges(pair.second)) & wide_edges
        if any(edge.length() * dbu > run for edge in beside.each()):
            wide_pairs.append(pair)

    return [Violation(x, y, f"space {distance:.3f} um beside a line wider than {width:g} um")
            for x, y, distance in places(wide_pairs, dbu)]


# BURIED LAYER
def buried_layer(layout, cell):
    nwell = shapes(layout, cell, NWELL)
    nbulay = shapes(layout, cell, NBULAY)
    dbu = layout.dbu

    # NWell that touches or overlaps an nBuLay is its ring, any other NWell is unrelated
    found = []
    for polygon in nbulay.each():
        buried = db.Region(polygon)
        unrelated = nwell.not_interacting(buried)
        pairs = buried.separation_check(unrelated, round(BURIED_LAYER_SPACE / dbu))
        found += [Violation(x, y, f"nBuLay {distance:.3f} um from an unrelated NWell")
                  for x, y, distance in places(list(pairs.each()), dbu)]
    return found


# ALL RULES
def check(layout, cell):
    results = {"LU.b": latchup(layout, cell)}
    for name, layer, width, run, space in WIDE_METAL:
        results[name] = wide_metal(layout, cell, layer, width, run, space)
    results["NBL.d"] = buried_layer(layout, cell)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-up, wide-metal and nBuLay rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.top)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    results = check(layout, cell)
    for name, found in results.items():
        print(f"{name} violations = {len(found)}")
        for violation in found:
            print(f"  {violation.x:.3f}, {violation.y:.3f} um: {violation.text}")
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
