import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import column  # noqa: E402
from column import ACTIV, CONT, CUT, METAL1, METAL2, NWELL, POLY, PSD, THICKOX, VIA, VIA1  # noqa: E402

# ROWS
TAP_Y = (0.2, 0.5)  # substrate tie under the NMOS row
TAP_TO_NMOS = 0.45
NMOS_CONTACT = 0.4  # gate contacts of NMOS alone, above the NMOS tops
PAIR_CONTACT = 0.65  # gates shared by an NMOS and the PMOS above it
PMOS_CONTACT = 1.02  # gate contacts of PMOS alone, below the PMOS bottoms
PMOS_BOTTOM = 1.35
NTAP_GAP = 0.45
ENCLOSURE = 0.62  # NWell around thick-oxide P+ and ties, and from thick-oxide N+ (NW.c1, NW.e1, NW.d1)
WELL_SPACE = 1.8  # NW.b1
PSD_GATE = 0.4  # pSD past a thick-oxide PMOS gate (pSD.i1)
COLUMN_SPACE = 0.5
SIDE = 0.34  # contacted diffusion beside a gate


class Row:
    """Devices of one finger each in columns, NMOS on the substrate below and PMOS in their wells
    above. Gates and drains join on Metal2 tracks under the NMOS row; a drain with no track is a
    Metal1 strip with a label. NMOS sources go down to the substrate tie, PMOS sources up to their
    well's tie."""

    def __init__(self, name, columns, tracks, labels):
        self.sheet = column.Sheet(name)
        self.columns = columns
        self.tracks = tracks
        self.labels = labels
        self.track_points = {}
        tallest = max(entry["nmos"][0] for entry in columns if entry.get("nmos"))
        self.nmos_top = max(TAP_Y[1] + TAP_TO_NMOS + tallest, max(tracks.values()) + 0.5)
        self.tallest = {}
        for entry in columns:
            if entry.get("pmos"):
                self.tallest[entry["well"]] = max(self.tallest.get(entry["well"], 0.0), entry["pmos"][0])
        for name_, y in tracks.items():
            if not TAP_Y[1] + 0.4 <= y <= self.nmos_top - 0.2:
                raise ValueError(f"track {name_} at {y} lies outside the NMOS row")

    def draw(self):
        x = 0.3
        previous_well = None
        wells = {}
        for entry in self.columns:
            well = entry.get("well") if entry.get("pmos") else None
            if well and previous_well and well != previous_well:
                x = max(x, wells[previous_well][1] + 2 * ENCLOSURE + WELL_SPACE)
            right = self.device_column(entry, x)
            if well:
                low, high, tallest = wells.get(well, (x, right, 0.0))
                wells[well] = (min(low, x), max(high, right), max(tallest, entry["pmos"][0]))
                previous_well = well
            x = right + COLUMN_SPACE
        self.right = x - COLUMN_SPACE
        for well, (x0, x1, tallest) in wells.items():
            self.well(well, x0, x1, tallest)
        self.substrate_tie()
        for name, y in self.tracks.items():
            self.track(name, y)
        self.thick_oxide()
        return self.sheet.cell

    # DEVICES

    def active(self, x, y0, y1, length, end):
        """One gate of the given length with a contacted diffusion each side. Returns the source and
        drain centres, the gate span and the right edge."""
        gate = (x + end, x + end + length)
        right = gate[1] + end
        self.sheet.box(ACTIV, x, y0, right, y1)
        centres = (x + 0.15, right - 0.15)
        for centre in centres:
            self.sheet.contacts_y(centre, y0 + 0.07, y1 - 0.07)
            self.sheet.box(METAL1, centre - 0.11, y0, centre + 0.11, y1)
        return centres, gate, right

    def via_to(self, net, x):
        self.sheet.square(VIA1, x, self.tracks[net], VIA)
        self.track_points.setdefault(net, []).append(x)

    def device_column(self, entry, x):
        top = self.nmos_top
        nmos, pmos = entry.get("nmos"), entry.get("pmos")
        gate_net, drain_net = entry["gate"], entry["drain"]
        right, drain_x, spans = x, None, []
        low, high = None, None
        if nmos:
            width, length = nmos
            (source, drain_x), gate, right = self.active(x, top - width, top, length, SIDE)
            spans.append(gate)
            self.sheet.box(POLY, gate[0], top - width - 0.18, gate[1], top + 0.15 +
                           (PAIR_CONTACT if pmos else NMOS_CONTACT))
            self.sheet.box(METAL1, source - 0.11, TAP_Y[1], source + 0.11, top)
            low, high = top - width, top
        if pmos:
            width, length = pmos
            end = SIDE + (nmos[1] - length) / 2 if nmos else SIDE
            bottom = top + PMOS_BOTTOM
            (source, pmos_drain), gate, pmos_right = self.active(x, bottom, bottom + width, length, end)
            right = max(right, pmos_right)
            drain_x = pmos_drain if drain_x is None else drain_x
            spans.append(gate)
            middle = (gate[0] + gate[1]) / 2
            start = top + (PAIR_CONTACT if nmos else PMOS_CONTACT) - 0.15
            self.sheet.box(POLY, middle - length / 2, start, middle + length / 2, bottom + width + 0.18)
            self.sheet.box(METAL1, source - 0.11, bottom, source + 0.11, bottom + self.tallest[entry["well"]] + NTAP_GAP)
            low = bottom if low is None else low
            high = bottom + width
        gate = spans[0]
        gate_x = (gate[0] + gate[1]) / 2
        contact = top + (PAIR_CONTACT if nmos and pmos else NMOS_CONTACT if nmos else PMOS_CONTACT)

        # gate contact and its strip down to the gate's track
        self.sheet.square(CONT, gate_x, contact, CUT)
        self.sheet.box(POLY, gate_x - 0.15, contact - 0.15, gate_x + 0.15, contact + 0.15)
        if gate_net in self.tracks:
            self.sheet.box(METAL1, gate_x - 0.105, self.tracks[gate_net] - 0.15, gate_x + 0.105, contact + 0.13)
            self.via_to(gate_net, gate_x)
        else:
            self.sheet.box(METAL1, gate_x - 0.105, contact - 0.13, gate_x + 0.105, contact + 0.13)
            self.sheet.label(METAL1, gate_net, gate_x, contact)

        # drain strip, through the gap between the rows and down to its track
        if drain_net in self.tracks:
            low = min(low, self.tracks[drain_net] - 0.15)
            self.via_to(drain_net, drain_x)
        self.sheet.box(METAL1, drain_x - 0.11, low, drain_x + 0.11, high)
        if drain_net in self.labels:
            self.sheet.label(METAL1, drain_net, drain_x, (low + high) / 2)
        return right

    # TIES AND WELLS

    def well(self, name, x0, x1, tallest):
        bottom = self.nmos_top + PMOS_BOTTOM
        tie = bottom + tallest + NTAP_GAP
        self.sheet.box(ACTIV, x0, tie, x1, tie + 0.3)
        self.sheet.contacts_x(x0 + 0.07, x1 - 0.07, tie + 0.15)
        self.sheet.box(METAL1, x0, tie - 0.05, x1, tie + 0.35)
        self.sheet.label(METAL1, name, x0 + 0.3, tie + 0.15)
        self.sheet.box(NWELL, x0 - ENCLOSURE, bottom - ENCLOSURE, x1 + ENCLOSURE, tie + 0.3 + ENCLOSURE)
        self.sheet.box(PSD, x0 - 0.18, bottom - PSD_GATE, x1 + 0.18, bottom + tallest + PSD_GATE)

    def substrate_tie(self):
        left, right = 0.3, self.right
        self.sheet.box(ACTIV, left, TAP_Y[0], right, TAP_Y[1])
        self.sheet.box(PSD, left - 0.03, TAP_Y[0] - 0.03, right + 0.03, TAP_Y[1] + 0.03)
        self.sheet.contacts_x(left + 0.07, right - 0.07, sum(TAP_Y) / 2)
        self.sheet.box(METAL1, left, TAP_Y[0] - 0.05, right, TAP_Y[1] + 0.05)
        self.sheet.label(METAL1, "vss", left + 0.3, sum(TAP_Y) / 2)

    def track(self, name, y):
        points = self.track_points.get(name, [])
        if len(points) < 2 and name not in self.labels:
            raise ValueError(f"track {name} joins {len(points)} terminals")
        x0, x1 = min(points), max(points)
        if name in self.labels:
            x0 = 0.45  # ports run to the cell's left edge
        self.sheet.box(METAL2, x0 - 0.15, y - 0.1, x1 + 0.15, y + 0.1)
        if name in self.labels:
            self.sheet.label(METAL2, name, (x0 + x1) / 2, y)

    def thick_oxide(self):
        """Over the whole cell and 0.27 um past every active (TGO.a)."""
        (x0, y0), (x1, y1) = self.sheet.cell.bounding_box()
        corners = [point for polygon in self.sheet.cell.polygons if (polygon.layer, polygon.datatype) == ACTIV
                   for point in polygon.points]
        xs, ys = [x for x, _ in corners], [y for _, y in corners]
        self.sheet.box(THICKOX, min(x0, min(xs) - 0.27), min(y0, min(ys) - 0.27),
                       max(x1, max(xs) + 0.27), max(y1, max(ys) + 0.27))


# SHIFTER
# Columns from the left: the input inverter in the VDDD well, the NMOS of the latch, the latch's
# pull-ups and the two output inverters in the VDDA well.
COLUMNS = [
    {"nmos": (1.0, 0.45), "pmos": (3.0, 0.4), "well": "vddd", "gate": "in", "drain": "inb"},
    {"nmos": (6.0, 0.45), "gate": "in", "drain": "qb"},
    {"nmos": (6.0, 0.45), "gate": "inb", "drain": "q"},
    {"nmos": (0.3, 0.45), "gate": "vddd_off", "drain": "q"},
    {"pmos": (0.5, 2.0), "well": "vdda", "gate": "qb", "drain": "q"},
    {"pmos": (0.5, 2.0), "well": "vdda", "gate": "q", "drain": "qb"},
    {"nmos": (0.3, 0.45), "pmos": (0.9, 0.4), "well": "vdda", "gate": "qb", "drain": "out"},
    {"nmos": (0.3, 0.45), "pmos": (0.9, 0.4), "well": "vdda", "gate": "q", "drain": "outb"},
]
TRACKS = {"in": 1.5, "inb": 2.0, "q": 2.5, "qb": 3.0, "vddd_off": 3.5}
LABELS = {"in", "vddd_off", "out", "outb"}


def draw():
    return Row("level_shifter", COLUMNS, TRACKS, LABELS).draw()


def main():
    column.write(draw(), __file__, "level_shifter", (5.0, 3.6), [NWELL, ACTIV, PSD, POLY, METAL1, METAL2])


if __name__ == "__main__":
    main()
