import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import column  # noqa: E402
from column import ACTIV, CONT, CUT, METAL1, METAL2, NWELL, POLY, PSD, THICKOX, VIA, VIA1  # noqa: E402

# ROWS
TAP_Y = (0.2, 0.5)  # substrate tie under the NMOS row
NMOS_TOP = 2.45  # every NMOS active ends here, facing the gate contacts
NMOS_CONTACT = NMOS_TOP + 0.4
PAIR_CONTACT = NMOS_TOP + 0.65  # gates shared by the output NMOS and PMOS
PMOS_CONTACT = NMOS_TOP + 1.02
PMOS_BOTTOM = NMOS_TOP + 1.35
NTAP_Y = (PMOS_BOTTOM + 2.45, PMOS_BOTTOM + 2.75)
ENCLOSURE = 0.62  # NWell around thick-oxide P+ and ties (NW.c1, NW.e1)
PSD_GATE = 0.4  # pSD past a thick-oxide PMOS gate (pSD.i1)

# ROUTING
# Horizontal joins are on Metal2, vertical ones on Metal1 over the drains or the gates.
TRACK = {"q": NMOS_TOP - 1.2, "qb": NMOS_TOP - 0.75, "inb": NMOS_TOP - 0.3, "in": NMOS_CONTACT,
         "inb_p": PMOS_BOTTOM + 1.0}

# COLUMNS
INPUT_NMOS_X = 0.3
INPUT_PMOS_X = 0.7
LATCH_PMOS_X = INPUT_PMOS_X + 1.86 + 2 * ENCLOSURE + 1.8  # the wells 1.8 um apart (NW.b1)
LATCH_NMOS_X = LATCH_PMOS_X - 1.66  # the latch's drains in line, so that they join straight down
OUTPUT_X = LATCH_PMOS_X + 5.28 + 0.4


def devices(sheet, x, y0, y1, lengths, inner=0.38, end=0.34):
    """One active from y0 to y1 with vertical gates of the given lengths from x. Draws the diffusion
    contacts and their Metal1, and returns the diffusion centres, the gate spans and the right edge."""
    centres, gates = [x + 0.15], []
    edge = x + end
    for index, length in enumerate(lengths):
        gates.append((edge, edge + length))
        edge += length
        if index < len(lengths) - 1:
            centres.append(edge + inner / 2)
            edge += inner
    edge += end
    centres.append(edge - 0.15)
    sheet.box(ACTIV, x, y0, edge, y1)
    for centre in centres:
        sheet.contacts_y(centre, y0 + 0.07, y1 - 0.07)
        sheet.box(METAL1, centre - 0.11, y0, centre + 0.11, y1)
    return centres, gates, edge


def gate_contact(sheet, cx, cy, via=False, low=None, high=None):
    """A poly contact with a Metal1 pad 0.21 wide, stretched to low or high when given."""
    sheet.square(CONT, cx, cy, CUT)
    sheet.box(METAL1, cx - 0.105, low if low is not None else cy - 0.15, cx + 0.105,
              high if high is not None else cy + 0.3)
    if via:
        sheet.square(VIA1, cx, cy, VIA)


def track(sheet, name, x0, x1, vias):
    y = TRACK[name]
    sheet.box(METAL2, x0 - 0.15, y - 0.1, x1 + 0.15, y + 0.1)
    for x in vias:
        sheet.square(VIA1, x, y, VIA)


def ntap(sheet, x0, x1):
    sheet.box(ACTIV, x0, NTAP_Y[0], x1, NTAP_Y[1])
    sheet.contacts_x(x0 + 0.07, x1 - 0.07, sum(NTAP_Y) / 2)
    sheet.box(METAL1, x0, NTAP_Y[0] - 0.05, x1, NTAP_Y[1] + 0.05)


def draw():
    sheet = column.Sheet("level_shifter")

    # NMOS ROW
    # input inverter: vss, in, inb
    input_n, (input_gate,), _ = devices(sheet, INPUT_NMOS_X, NMOS_TOP - 1.0, NMOS_TOP, [0.45])
    # set and reset, four fingers each: q, inb, vss, in, qb, in, vss, inb, q and again
    latch_n, latch_gates, _ = devices(sheet, LATCH_NMOS_X, NMOS_TOP - 1.5, NMOS_TOP, [0.45] * 8)
    # output NMOS, two fingers each: vss, qb, out, qb, vss, q, outb, q, vss
    output_n, output_gates, output_right = devices(sheet, OUTPUT_X, NMOS_TOP - 0.75, NMOS_TOP, [0.45] * 4)

    # PMOS ROW
    # input inverter on vddd: inb, in, vddd, in, inb
    input_p, input_p_gates, input_p_right = devices(sheet, INPUT_PMOS_X, PMOS_BOTTOM, PMOS_BOTTOM + 1.5, [0.4] * 2)
    # latch pull-ups: drain qb, gate q, vdda, gate qb, drain q
    latch_p, latch_p_gates, _ = devices(sheet, LATCH_PMOS_X, PMOS_BOTTOM, PMOS_BOTTOM + 0.5, [2.0] * 2, inner=0.6)
    # output PMOS on the output NMOS's gate pitch, so that their gates run through
    output_p, _, _ = devices(sheet, OUTPUT_X, PMOS_BOTTOM, PMOS_BOTTOM + 2.0, [0.4] * 4, inner=0.43, end=0.365)

    # GATES
    sheet.box(POLY, input_gate[0], NMOS_TOP - 1.18, input_gate[1], NMOS_CONTACT + 0.15)
    for x0, x1 in latch_gates:
        sheet.box(POLY, x0, NMOS_TOP - 1.68, x1, NMOS_CONTACT + 0.15)
    for first in (1, 5):
        sheet.box(POLY, latch_gates[first][0], NMOS_CONTACT - 0.15, latch_gates[first + 1][1], NMOS_CONTACT + 0.15)

    for x0, x1 in input_p_gates:
        sheet.box(POLY, x0, PMOS_CONTACT - 0.15, x1, PMOS_BOTTOM + 1.68)
    sheet.box(POLY, input_p_gates[0][0], PMOS_CONTACT - 0.15, input_p_gates[1][1], PMOS_CONTACT + 0.15)
    for x0, x1 in latch_p_gates:
        sheet.box(POLY, x0, PMOS_CONTACT - 0.15, x1, PMOS_BOTTOM + 0.68)

    for x0, x1 in output_gates:
        sheet.box(POLY, x0, NMOS_TOP - 0.93, x1, PAIR_CONTACT + 0.15)
        middle = (x0 + x1) / 2
        sheet.box(POLY, middle - 0.2, PAIR_CONTACT - 0.15, middle + 0.2, PMOS_BOTTOM + 2.18)
    for first, second in ((0, 1), (2, 3)):
        sheet.box(POLY, output_gates[first][0], PAIR_CONTACT - 0.15, output_gates[second][1], PAIR_CONTACT + 0.15)

    def centre(span):
        return (span[0] + span[1]) / 2

    # IN
    # Gate contacts sit over the gates, which leaves the drains free to rise into the gap.
    gate_contact(sheet, centre(input_gate), NMOS_CONTACT, via=True)
    in_pmos_x = input_p[1]
    gate_contact(sheet, in_pmos_x, PMOS_CONTACT, low=NMOS_CONTACT - 0.15, high=PMOS_CONTACT + 0.13)
    sheet.square(VIA1, in_pmos_x, NMOS_CONTACT, VIA)
    in_latch = [centre(latch_gates[1]), centre(latch_gates[5])]
    for x in in_latch:
        gate_contact(sheet, x, NMOS_CONTACT, via=True)
    track(sheet, "in", centre(input_gate), in_latch[-1], [])
    sheet.label(METAL2, "in", (centre(input_gate) + in_pmos_x) / 2, TRACK["in"])

    # INB
    inb_latch = [centre(latch_gates[k]) for k in (0, 3, 4, 7)]
    for x in inb_latch:
        gate_contact(sheet, x, NMOS_CONTACT, low=TRACK["inb"] - 0.15)
    sheet.box(METAL1, input_p[2] - 0.11, TRACK["inb"] - 0.15, input_p[2] + 0.11, PMOS_BOTTOM)
    track(sheet, "inb", input_n[1], inb_latch[-1], [input_n[1], input_p[2], *inb_latch])
    track(sheet, "inb_p", input_p[0], input_p[2], [input_p[0], input_p[2]])

    # Q AND QB
    # The pull-ups' drains run straight down into the pull-downs' qb and q drains, and their gates
    # come down to the tracks over the two set gates that carry no contact.
    for x in (latch_p[0], latch_p[2]):
        sheet.box(METAL1, x - 0.11, NMOS_TOP, x + 0.11, PMOS_BOTTOM)
    q_gate, qb_gate = centre(latch_gates[2]), centre(latch_gates[6])
    output_qb, output_q = centre(output_gates[0]), centre(output_gates[3])
    gate_contact(sheet, q_gate, PMOS_CONTACT, low=TRACK["q"] - 0.15, high=PMOS_CONTACT + 0.13)
    gate_contact(sheet, qb_gate, PMOS_CONTACT, low=TRACK["qb"] - 0.15, high=PMOS_CONTACT + 0.13)
    gate_contact(sheet, output_qb, PAIR_CONTACT, low=TRACK["qb"] - 0.15, high=PAIR_CONTACT + 0.22)
    gate_contact(sheet, output_q, PAIR_CONTACT, low=TRACK["q"] - 0.15, high=PAIR_CONTACT + 0.22)
    track(sheet, "q", latch_n[0], output_q, [latch_n[0], latch_n[4], latch_n[8], q_gate, output_q])
    track(sheet, "qb", latch_n[2], output_qb, [latch_n[2], latch_n[6], qb_gate, output_qb])

    # OUT AND OUTB
    for index, name in ((1, "out"), (3, "outb")):
        x = output_n[index]
        sheet.box(METAL1, x - 0.11, NMOS_TOP - 0.75, x + 0.11, PMOS_BOTTOM + 2.0)
        sheet.label(METAL1, name, x, PAIR_CONTACT)

    # VSS
    left, right = INPUT_NMOS_X, output_right
    sheet.box(ACTIV, left, TAP_Y[0], right, TAP_Y[1])
    sheet.box(PSD, left - 0.03, TAP_Y[0] - 0.03, right + 0.03, TAP_Y[1] + 0.03)
    sheet.contacts_x(left + 0.07, right - 0.07, sum(TAP_Y) / 2)
    sheet.box(METAL1, left, TAP_Y[0] - 0.05, right, TAP_Y[1] + 0.05)
    sheet.label(METAL1, "vss", left + 0.3, sum(TAP_Y) / 2)
    sources = [(input_n[0], NMOS_TOP - 1.0)] + [(latch_n[k], NMOS_TOP - 1.5) for k in (1, 3, 5, 7)]
    sources += [(output_n[k], NMOS_TOP - 0.75) for k in (0, 2, 4)]
    for x, top in sources:
        sheet.box(METAL1, x - 0.11, TAP_Y[1], x + 0.11, top)

    # SUPPLY WELLS
    wells = {"vddd": (INPUT_PMOS_X, input_p_right, [input_p[1]]),
             "vdda": (LATCH_PMOS_X, output_right, [latch_p[1], output_p[0], output_p[2], output_p[4]])}
    for name, (x0, x1, strips) in wells.items():
        ntap(sheet, x0, x1)
        sheet.label(METAL1, name, x0 + 0.3, sum(NTAP_Y) / 2)
        for x in strips:
            sheet.box(METAL1, x - 0.11, PMOS_BOTTOM, x + 0.11, NTAP_Y[0])
        sheet.box(NWELL, x0 - ENCLOSURE, PMOS_BOTTOM - ENCLOSURE, x1 + ENCLOSURE, NTAP_Y[1] + ENCLOSURE)
        sheet.box(PSD, x0 - 0.18, PMOS_BOTTOM - PSD_GATE, x1 + 0.18,
                  PMOS_BOTTOM + (2.0 if name == "vdda" else 1.5) + PSD_GATE)

    # THICK OXIDE
    # over the whole cell and 0.27 um past every active (TGO.a)
    (x0, y0), (x1, y1) = sheet.cell.bounding_box()
    corners = [point for polygon in sheet.cell.polygons if (polygon.layer, polygon.datatype) == ACTIV
               for point in polygon.points]
    xs, ys = [x for x, _ in corners], [y for _, y in corners]
    sheet.box(THICKOX, min(x0, min(xs) - 0.27), min(y0, min(ys) - 0.27),
              max(x1, max(xs) + 0.27), max(y1, max(ys) + 0.27))
    return sheet.cell


def main():
    column.write(draw(), __file__, "level_shifter", (5.0, 3.2), [NWELL, ACTIV, PSD, POLY, METAL1, METAL2])


if __name__ == "__main__":
    main()
