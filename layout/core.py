import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import column  # noqa: E402
from column import (ACTIV, CONT, CUT, EXTBLOCK, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, NWELL, POLY,  # noqa: E402
                    POLYRES, PSD, SALBLOCK, THICKOX, TOPMETAL1, TOPVIA1, VIA, VIA1, VIA2, VIA3, VIA4, VMIM)

LINES = ["vdda", "vss", "colsig", "colref"]

# BIAS ROW
X0 = 0.5
ACTIVE = (-11.0, -6.0)
FINGER = ACTIVE[1] - ACTIVE[0]  # 5 um fingers, four to a 20 um device
MIRROR_L = 1.0
CASCODE_L = 0.5
DUMMY_L = 1.0
BUS = {"vbp": -12.6, "colsig": -13.3, "colref": -14.0, "vbpc": -14.7}  # Metal2 lines under the row
TAP_ROW = -15.45
MIRROR_BUS = ACTIVE[1] + 0.51  # poly of the mirror gates, above the row
CASCODE_BUS = ACTIVE[0] - 0.70  # poly of the cascode gates, below the row
NTAP_ROW = ACTIVE[1] + 1.15
MIDDLE_TRACK = {"C": -7.0, "A": -8.0, "B": -9.0}

# DECOUPLING CAPACITORS
CAP = 36.0
CAP_X = 25.0
CAP_Y = {"vbp": 2.0, "vbpc": 40.0}
CAP_LINE = {"vbp": 62.8, "vbpc": 64.4}  # centres of their Metal3 lines

RESISTOR_X = 35.5
RESISTOR_SEGMENTS = 5
RESISTOR_TOP = -6.0


def bias_row(sheet):
    """Mirror and cascode of the reference (C) and of the two column sources (A signal, B reference),
    as stacked units C A B B A C with a dummy at each end. Returns the row's right end."""
    sequence = [("end",), ("dummy",)]
    for unit in "CABBAC":
        sequence += [("vdda",), ("unit", unit)]
    sequence += [("vdda",), ("dummy",), ("end",)]
    drains = {"C": "vbp", "A": "colsig", "B": "colref"}

    x = X0
    bottom, top = ACTIVE
    vdda_strips, cascodes = [], []
    middles = {unit: [] for unit in "CAB"}
    for item in sequence:
        if item[0] in ("end", "vdda"):
            width = column.SIDE if item[0] == "end" else 0.38
            centre = x + (0.15 if x == X0 else width - 0.15 if item[0] == "end" else 0.19)
            vdda_strips.append(centre)
            x += width
        elif item[0] == "dummy":
            sheet.box(POLY, x, bottom - 0.37, x + DUMMY_L, top + 0.18)
            sheet.square(CONT, x + DUMMY_L / 2, bottom - 0.22, CUT)
            outer = x - 0.19 if x - X0 < 2 else x + DUMMY_L + 0.19
            sheet.box(METAL1, min(outer, x + DUMMY_L / 2) - 0.13, bottom - 0.35, max(outer, x + DUMMY_L / 2) + 0.13, bottom - 0.09)
            x += DUMMY_L
        else:
            # gM, middle, gC, drain, gC, middle, gM
            unit = item[1]
            sheet.box(POLY, x, bottom - 0.18, x + MIRROR_L, MIRROR_BUS)
            x += MIRROR_L
            middles[unit].append(x + 0.19)
            x += 0.38
            sheet.box(POLY, x, CASCODE_BUS, x + CASCODE_L, top + 0.18)
            cascodes.append(x)
            x += CASCODE_L
            drain = x + 0.19
            sheet.contacts_y(drain, bottom + 0.07, top - 0.07)
            line = BUS[drains[unit]]
            sheet.box(METAL1, drain - 0.11, line - 0.15, drain + 0.11, top)
            sheet.square(VIA1, drain, line, VIA)
            x += 0.38
            sheet.box(POLY, x, CASCODE_BUS, x + CASCODE_L, top + 0.18)
            x += CASCODE_L
            middles[unit].append(x + 0.19)
            x += 0.38
            sheet.box(POLY, x, bottom - 0.18, x + MIRROR_L, MIRROR_BUS)
            x += MIRROR_L
    right = x
    sheet.box(ACTIV, X0, bottom, right, top)

    # sources up to the vdda bus, the outer two also to their dummy's gate
    for centre in vdda_strips:
        sheet.contacts_y(centre, bottom + 0.07, top - 0.07)
        low = bottom - 0.35 if centre in (vdda_strips[0], vdda_strips[-1]) else bottom
        sheet.box(METAL1, centre - 0.11, low, centre + 0.11, NTAP_ROW)

    # middle nodes of each device joined on Metal2 across the row
    for unit, y in MIDDLE_TRACK.items():
        for centre in middles[unit]:
            sheet.contacts_y(centre, bottom + 0.07, top - 0.07)
            sheet.box(METAL1, centre - 0.11, bottom, centre + 0.11, top)
            sheet.square(VIA1, centre, y, VIA)
        sheet.box(METAL2, middles[unit][0] - 0.15, y - 0.1, middles[unit][-1] + 0.15, y + 0.1)

    # mirror gate bus (vbp) above, cascode gate bus (vbpc) below
    sheet.box(POLY, X0 - 1.0, MIRROR_BUS, right, MIRROR_BUS + 0.3)
    sheet.box(POLY, cascodes[0], CASCODE_BUS - 0.3, right + 1.0, CASCODE_BUS)
    for x_contact, y_contact, line in ((X0 - 0.75, MIRROR_BUS + 0.15, "vbp"), (right + 0.75, CASCODE_BUS - 0.15, "vbpc")):
        sheet.square(CONT, x_contact, y_contact, CUT)
        sheet.box(METAL1, x_contact - 0.13, min(y_contact, BUS[line]) - 0.15, x_contact + 0.13, max(y_contact, BUS[line]) + 0.15)
        sheet.square(VIA1, x_contact, BUS[line], VIA)
    return right


def pin_switch(sheet, left):
    """The always-on PMOS between ibias and vbpc, gate on vss."""
    bottom, top = -8.5, -6.5
    gate = left + column.SIDE
    drain = gate + CASCODE_L
    sheet.box(ACTIV, left, bottom, drain + column.SIDE, top)
    sheet.box(PSD, left - 0.18, bottom - 0.4, drain + column.SIDE + 0.18, top + 0.4)
    sheet.box(POLY, gate, bottom - 0.18, drain, top + 0.37)
    sheet.square(CONT, gate + CASCODE_L / 2, top + 0.22, CUT)
    sheet.box(METAL1, gate + CASCODE_L / 2 - 0.155, top + 0.07, gate + CASCODE_L / 2 + 0.155, top + 0.37)
    sheet.square(VIA1, gate + CASCODE_L / 2, top + 0.22, VIA)

    source_x, drain_x = left + 0.15, drain + 0.19
    for x in (source_x, drain_x):
        sheet.contacts_y(x, bottom + 0.07, top - 0.07)
    sheet.box(METAL1, source_x - 0.11, BUS["vbpc"] - 0.15, source_x + 0.11, top)
    sheet.square(VIA1, source_x, BUS["vbpc"], VIA)
    sheet.box(METAL1, drain_x - 0.11, -11.0, drain_x + 0.11, top)
    sheet.label(METAL1, "ibias", drain_x, -10.8)
    return drain + column.SIDE, top + 0.22, gate + CASCODE_L / 2


def resistor(sheet):
    """rppd of 64 um in five segments joined by Metal1, vbp at the first top head, vbpc at the last bottom head."""
    length = 64.0 / RESISTOR_SEGMENTS
    bottom = RESISTOR_TOP - length
    for index in range(RESISTOR_SEGMENTS):
        x = RESISTOR_X + index * 1.5
        sheet.box(POLY, x, bottom - 0.43, x + 0.5, RESISTOR_TOP + 0.43)
        sheet.box(SALBLOCK, x - 0.2, bottom, x + 0.7, RESISTOR_TOP)
        sheet.box(POLYRES, x, bottom, x + 0.5, RESISTOR_TOP)
        for head in (bottom - 0.28, RESISTOR_TOP + 0.28):
            sheet.square(CONT, x + 0.25, head, CUT)
            sheet.box(METAL1, x + 0.02, head - 0.15, x + 0.48, head + 0.15)
        if index:
            head = RESISTOR_TOP + 0.28 if index % 2 == 0 else bottom - 0.28
            sheet.box(METAL1, x - 1.48, head - 0.15, x + 0.48, head + 0.15)
    right = RESISTOR_X + (RESISTOR_SEGMENTS - 1) * 1.5 + 0.5
    for layer in (PSD, EXTBLOCK):
        sheet.box(layer, RESISTOR_X - 0.18, bottom - 0.61, right + 0.18, RESISTOR_TOP + 0.61)

    # both ends down or up to their Metal2 lines
    for x, head, line in ((RESISTOR_X + 0.25, RESISTOR_TOP + 0.28, "vbp"), (right - 0.25, bottom - 0.28, "vbpc")):
        sheet.square(VIA1, x, head, VIA)
        sheet.box(METAL2, x - 0.15, min(head, BUS[line]) - 0.15, x + 0.15, max(head, BUS[line]) + 0.15)
    return bottom - 0.71


def substrate_tap(sheet, x0, x1, y, horizontal=True):
    """A p+ substrate tie 0.3 um wide with a contact every 0.37 um and Metal1 over it."""
    if horizontal:
        sheet.box(ACTIV, x0, y - 0.15, x1, y + 0.15)
        sheet.box(PSD, x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18)
        sheet.contacts_x(x0 + 0.07, x1 - 0.07, y)
        sheet.box(METAL1, x0 + 0.02, y - 0.11, x1 - 0.02, y + 0.11)
    else:
        sheet.box(ACTIV, y - 0.15, x0, y + 0.15, x1)
        sheet.box(PSD, y - 0.18, x0 - 0.03, y + 0.18, x1 + 0.03)
        sheet.contacts_y(y, x0 + 0.07, x1 - 0.07, pitch=0.37)
        sheet.box(METAL1, y - 0.11, x0 + 0.02, y + 0.11, x1 - 0.02)


def capacitor(sheet, name):
    """cap_cmim of 36 x 36 um, top plate (TopMetal1) to name, bottom plate (Metal5) to vdda."""
    x0, y0 = CAP_X, CAP_Y[name]
    sheet.box(MIM, x0, y0, x0 + CAP, y0 + CAP)
    sheet.box(METAL5, x0 - 0.6, y0 - 0.6, x0 + CAP + 0.6, y0 + CAP + 0.6)
    sheet.box(TOPMETAL1, x0 + 0.36, y0 + 0.36, x0 + CAP - 0.36, y0 + CAP - 0.36)
    steps = int((CAP - 2 * 0.78 - 0.42) / 1.26 + 1e-6) + 1
    for i in range(steps):
        for j in range(steps):
            sheet.box(VMIM, x0 + 0.78 + i * 1.26, y0 + 0.78 + j * 1.26, x0 + 1.2 + i * 1.26, y0 + 1.2 + j * 1.26)

    # bottom plate to the vdda strip
    for k in range(int(CAP / 1.0)):
        sheet.square(VIA4, x0 - 0.3, y0 + 0.5 + k, VIA)

    # top plate out to its Metal3 line
    middle = y0 + CAP / 2
    line = CAP_LINE[name]
    sheet.box(TOPMETAL1, x0 + CAP - 1.0, middle - 0.82, line + 1.0, middle + 0.82)
    sheet.box(METAL5, line - 0.5, middle - 0.5, line + 0.5, middle + 0.5)
    sheet.square(TOPVIA1, line, middle, 0.42)
    for layer in (METAL4, METAL3):
        sheet.square(layer, line, middle, 1.0)
    for dx in (-0.25, 0.25):
        for dy in (-0.25, 0.25):
            sheet.square(VIA4, line + dx, middle + dy, VIA)
            sheet.square(VIA3, line + dx, middle + dy, VIA)
    sheet.box(METAL3, line - 0.3, BUS[name] - 0.3, line + 0.3, middle + 0.5)
    sheet.square(VIA2, line, BUS[name], VIA)


def draw():
    sheet = column.Sheet("core")

    # COLUMN
    # dummy, pix0 to pix9, dummy, reference and dummy from the top, drawn from the bottom. The
    # middle dummy keeps pixel 9's select line, which moves while the reference integrates, off pdref.
    vdda, vss, colsig, colref = (LINES.index(name) for name in LINES)
    dummy = dict(col=vdda, rst_line=vdda, sel_line=vss)
    rows = [dummy, dict(pd="pdref", rst="rstref", sel="selref", col=colref), dummy]
    rows += [dict(pd=f"pd{k}", rst=f"rst{k}", sel=f"sel{k}", col=colsig) for k in range(9, -1, -1)]
    rows.append(dummy)
    low, height = column.column(sheet, rows, LINES)

    # COLUMN BIAS
    right = bias_row(sheet)
    pin_right, pin_gate_y, pin_gate_x = pin_switch(sheet, right + 1.6)
    sheet.box(ACTIV, X0, NTAP_ROW - 0.15, pin_right, NTAP_ROW + 0.15)
    sheet.contacts_x(X0 + 0.07, pin_right - 0.07, NTAP_ROW)
    sheet.box(METAL1, X0, NTAP_ROW - 0.17, pin_right, NTAP_ROW + 0.17)
    sheet.box(NWELL, X0 - 0.62, ACTIVE[0] - 0.62, pin_right + 0.62, NTAP_ROW + 0.77)
    sheet.box(PSD, X0 - 0.18, ACTIVE[0] - 0.4, right + 0.18, ACTIVE[1] + 0.4)
    sheet.box(THICKOX, X0 - 1.3, ACTIVE[0] - 1.2, pin_right + 0.8, NTAP_ROW + 1.1)
    resistor_bottom = resistor(sheet)

    for name, y in BUS.items():
        sheet.box(METAL2, X0 - 1.0, y - 0.2, CAP_LINE["vbpc"] + 0.5, y + 0.2)
    for name in ("vbp", "vbpc"):
        sheet.label(METAL2, name, X0 - 0.8, BUS[name])

    # Metal3 lines of the column down to their Metal2 lines or taps
    line = {name: column.line_x(index) for index, name in enumerate(LINES)}
    for name, (left, right_edge) in line.items():
        middle = (left + right_edge) / 2
        if name == "vdda":
            sheet.box(METAL3, left, NTAP_ROW - 0.3, right_edge, low)
            sheet.stack(middle, NTAP_ROW, 1, 3)
        elif name == "vss":
            sheet.box(METAL3, left, TAP_ROW - 0.3, right_edge, low)
            sheet.stack(middle, TAP_ROW, 1, 3)
            sheet.stack(middle, pin_gate_y, 2, 3)
        else:
            sheet.box(METAL3, left, BUS[name] - 0.3, right_edge, low)
            sheet.square(VIA2, middle, BUS[name], VIA)

    # substrate ties
    substrate_tap(sheet, X0, pin_right, TAP_ROW)
    substrate_tap(sheet, resistor_bottom, RESISTOR_TOP + 0.3, RESISTOR_X - 0.7, horizontal=False)
    vss_x = (line["vss"][0] + line["vss"][1]) / 2
    sheet.box(METAL2, vss_x - 0.2, pin_gate_y - 0.15, RESISTOR_X - 0.55, pin_gate_y + 0.15)
    sheet.square(VIA1, RESISTOR_X - 0.7, pin_gate_y, VIA)

    # DECOUPLING
    for name in ("vbp", "vbpc"):
        capacitor(sheet, name)
    vdda_x = (line["vdda"][0] + line["vdda"][1]) / 2
    sheet.box(METAL4, CAP_X - 0.6, -2.6, CAP_X, CAP_Y["vbpc"] + CAP + 0.6)
    sheet.box(METAL4, vdda_x - 0.3, -2.6, CAP_X, -1.6)
    sheet.square(VIA3, vdda_x, -2.1, VIA)
    return sheet.cell


def main():
    column.write(draw(), __file__, "core: pixel column, column bias and decoupling", (5.0, 6.4),
                 [NWELL, column.NBULAY, ACTIV, PSD, POLY, METAL1, METAL2, METAL3, METAL4, MIM, TOPMETAL1])


if __name__ == "__main__":
    main()
