import pathlib

import gdstk

GRID = 0.005

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
MIM = (36, 0)
THICKOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)

LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

CUT = 0.16  # contact
VIA = 0.19  # Via1 to Via4
VIA_SPACE = 0.22
PITCH = 5.6  # pixel pitch along the column

# METAL3 LINES
LINE_WIDTH = 0.6
LINE_SPACE = 0.6
LINE_START = 16.7


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """A flat cell with helpers for boxes, cuts and labels."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def contacts_x(self, x0, x1, cy):
        """A row of contacts between x0 and x1 at pitch 0.37, centred."""
        count = max(1, int((x1 - x0 - CUT) / 0.37 + 1e-6) + 1)
        start = (x0 + x1) / 2 - (count - 1) * 0.37 / 2
        for k in range(count):
            self.square(CONT, start + k * 0.37, cy, CUT)

    def contacts_y(self, cx, y0, y1, pitch=0.35):
        count = max(1, int((y1 - y0 - CUT) / pitch + 1e-6) + 1)
        start = (y0 + y1) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square(CONT, cx, start + k * pitch, CUT)

    def via(self, cut, cx, cy, count=1, vertical=False):
        """Vias of one kind in a row, pitch 0.41."""
        for k in range(count):
            offset = (k - (count - 1) / 2) * (VIA + VIA_SPACE)
            self.square(cut, cx + (0 if vertical else offset), cy + (offset if vertical else 0), VIA)

    def stack(self, cx, cy, low, high, pad=0.4):
        """Vias from metal level low up to level high at one point, with a pad on each level between."""
        metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
        cuts = [VIA1, VIA2, VIA3, VIA4]
        for level in range(low, high):
            self.square(cuts[level - 1], cx, cy, VIA)
        for level in range(low + 1, high):
            self.square(metals[level - 1], cx, cy, pad)


# ISOLATED WELL
RING = 1.6  # NWell ring width, so that its tie keeps 0.62 of NWell on both sides (NW.e1)
RING_LEFT = 0.5
HOLE_LEFT = RING_LEFT + RING
TAP_X = HOLE_LEFT + 0.62
RESET_X = TAP_X + 0.6  # left edge of the reset's active
RESET_LENGTH = 0.45
SIDE = 0.34  # contacted diffusion beside a gate: 0.07 + 0.16 + 0.11
PIX_CORNER = 0.04  # far corners of the pix diffusion cut at 45 degrees
HOLE_RIGHT = RESET_X + 2 * SIDE + RESET_LENGTH + 0.62
RING_RIGHT = HOLE_RIGHT + RING
NBL_INSET = 0.4  # nBuLay edge inside the ring's outer edge, as in the kit's isolbox
WELL_OUTER = (RING_LEFT, RING_RIGHT)

# PIXEL
FOLLOWER_Y = 2.03
ROW = {"ntap": 1.67, "s1": 2.18, "d": 2.96, "s2": 3.74}  # centres of the follower's rows
TAP_Y = (2.56, 3.36)
RESET_Y = (2.81, 3.11)
RST_Y = 3.48
SEL_Y = 2.14
PIX_Y = ROW["d"]
COL_Y = ROW["s2"]
VSS_Y = ROW["d"]

FOLLOWER_X = RING_RIGHT - NBL_INSET + 2.3 + 0.62  # NBL.d (2.2 um) from the nBuLay to the follower's NWell
FOLLOWER_W = 4.0
SELECT_X = FOLLOWER_X + FOLLOWER_W + 0.62 + 0.62
SELECT_W = 1.0
SELECT_L = 0.45
SUBTAP_X = SELECT_X + 2 * SIDE + SELECT_L + 0.25


def line_x(index):
    left = LINE_START + index * (LINE_WIDTH + LINE_SPACE)
    return left, left + LINE_WIDTH


def reset(sheet, y):
    """Reset NMOS in the hole with its well tap, the vrst contact, and the pix contact that steps up to Metal2."""
    x0 = RESET_X
    gate = x0 + SIDE
    pix = gate + RESET_LENGTH
    bottom, top = y + RESET_Y[0], y + RESET_Y[1]
    right, cut = snap(pix + SIDE), PIX_CORNER
    sheet.cell.add(gdstk.Polygon([(x0, snap(bottom)), (right - cut, snap(bottom)), (right, snap(bottom) + cut),
                                  (right, snap(top) - cut), (right - cut, snap(top)), (x0, snap(top))],
                                 layer=ACTIV[0], datatype=ACTIV[1]))
    sheet.square(CONT, x0 + 0.15, y + PIX_Y, CUT)
    sheet.square(CONT, pix + 0.19, y + PIX_Y, CUT)

    # gate, contacted above the active so that rst clears the pix line on Metal2
    sheet.box(POLY, gate, bottom - 0.18, pix, y + RST_Y + 0.15)
    rst_x = gate + RESET_LENGTH / 2 + 0.03
    sheet.square(CONT, rst_x, y + RST_Y, CUT)
    sheet.box(METAL1, rst_x - 0.155, y + RST_Y - 0.15, rst_x + 0.155, y + RST_Y + 0.15)
    sheet.square(VIA1, rst_x, y + RST_Y, VIA)

    # pix: the smallest contacted source, with its pad and via
    pix_x = pix + 0.19
    sheet.box(METAL1, pix_x - 0.16, y + PIX_Y - 0.16, pix_x + 0.16, y + PIX_Y + 0.16)
    sheet.square(VIA1, pix_x, y + PIX_Y, VIA)

    # well tap, apart from the reset so that Magic keeps pix off vpw
    sheet.box(ACTIV, TAP_X, y + TAP_Y[0], TAP_X + 0.3, y + TAP_Y[1])
    sheet.box(PSD, TAP_X - 0.03, y + TAP_Y[0] - 0.03, TAP_X + 0.33, y + TAP_Y[1] + 0.03)
    sheet.contacts_y(TAP_X + 0.15, y + TAP_Y[0] + 0.07, y + TAP_Y[1] - 0.07, pitch=0.4)
    sheet.box(METAL1, TAP_X + 0.04, y + TAP_Y[0] + 0.02, TAP_X + 0.26, y + TAP_Y[1] - 0.02)
    sheet.box(METAL1, RING_LEFT + 0.57, y + PIX_Y - 0.11, TAP_X + 0.26, y + PIX_Y + 0.11)
    return rst_x, pix_x


def follower(sheet, y):
    """hv PMOS follower, two 4 um fingers in its own NWell on col, with the gate strap and the col loop."""
    x0, x1 = FOLLOWER_X, FOLLOWER_X + FOLLOWER_W
    a0, a1 = y + FOLLOWER_Y, y + FOLLOWER_Y + 1.86
    sheet.box(ACTIV, x0, a0, x1, a1)
    sheet.box(PSD, x0 - 0.4, a0 - 0.18, x1 + 0.4, a1 + 0.18)
    for gate in (a0 + 0.34, a0 + 1.12):
        sheet.box(POLY, x0 - 0.48, gate, x1 + 0.18, gate + 0.4)
    sheet.box(POLY, x0 - 0.48, a0 + 0.34, x0 - 0.18, a0 + 1.52)
    for name in ("s1", "d", "s2"):
        sheet.contacts_x(x0 + 0.07, x1 - 0.07, y + ROW[name])
        sheet.box(METAL1, x0 + 0.02, y + ROW[name] - 0.11, x1 - 0.02, y + ROW[name] + 0.11)

    # n tap of the well, below the first source row
    t0 = y + ROW["ntap"] - 0.15
    sheet.box(ACTIV, x0, t0, x1, t0 + 0.3)
    sheet.contacts_x(x0 + 0.07, x1 - 0.07, y + ROW["ntap"])
    sheet.box(METAL1, x0 + 0.02, y + ROW["ntap"] - 0.11, x1 - 0.02, y + ROW["ntap"] + 0.11)
    sheet.box(NWELL, x0 - 0.62, t0 - 0.62, x1 + 0.62, a1 + 0.62)

    # col loop on the left: both sources and the tap
    sheet.box(METAL1, x0 - 0.96, y + ROW["ntap"] - 0.11, x0 - 0.70, y + ROW["s2"] + 0.11)
    for name in ("ntap", "s1", "s2"):
        sheet.box(METAL1, x0 - 0.96, y + ROW[name] - 0.11, x0 + 0.1, y + ROW[name] + 0.11)

    # gate strap contact, reached from pix on Metal2
    strap = x0 - 0.33
    sheet.square(CONT, strap, y + PIX_Y, CUT)
    sheet.box(METAL1, strap - 0.155, y + PIX_Y - 0.155, strap + 0.155, y + PIX_Y + 0.155)
    sheet.square(VIA1, strap, y + PIX_Y, VIA)

    # col leaves on Metal2 from the right end of the upper source row
    col_x = x1 - 0.2
    sheet.square(VIA1, col_x, y + COL_Y, VIA)
    return strap, col_x


def select(sheet, y):
    """hv NMOS select on the substrate, drain to the follower's drain row, with a substrate tap."""
    x0 = SELECT_X
    gate = x0 + SIDE
    source = gate + SELECT_L
    bottom = y + ROW["d"] - SELECT_W / 2
    top = bottom + SELECT_W
    sheet.box(ACTIV, x0, bottom, source + SIDE, top)
    sheet.contacts_y(x0 + 0.15, bottom + 0.07, top - 0.07)
    sheet.contacts_y(source + 0.19, bottom + 0.07, top - 0.07)
    sheet.box(METAL1, x0 + 0.04, bottom, x0 + 0.26, top)
    sheet.box(METAL1, source + 0.08, bottom, source + 0.30, top)
    sheet.box(METAL1, FOLLOWER_X + FOLLOWER_W - 0.1, y + ROW["d"] - 0.11, x0 + 0.26, y + ROW["d"] + 0.11)

    # gate contacted below the active, on the sel line
    sel_x = gate + SELECT_L / 2
    sheet.box(POLY, gate, y + SEL_Y - 0.15, source, top + 0.18)
    sheet.square(CONT, sel_x, y + SEL_Y, CUT)
    sheet.box(METAL1, sel_x - 0.155, y + SEL_Y - 0.15, sel_x + 0.155, y + SEL_Y + 0.15)
    sheet.square(VIA1, sel_x, y + SEL_Y, VIA)

    # substrate tap joined to the source
    sheet.box(ACTIV, SUBTAP_X, bottom, SUBTAP_X + 0.3, top)
    sheet.box(PSD, SUBTAP_X - 0.03, bottom - 0.03, SUBTAP_X + 0.33, top + 0.03)
    sheet.contacts_y(SUBTAP_X + 0.15, bottom + 0.07, top - 0.07)
    sheet.box(METAL1, SUBTAP_X + 0.04, bottom, SUBTAP_X + 0.26, top)
    sheet.box(METAL1, source + 0.08, y + VSS_Y - 0.11, SUBTAP_X + 0.26, y + VSS_Y + 0.11)
    vss_x = SUBTAP_X + 0.15
    sheet.square(VIA1, vss_x, y + VSS_Y, VIA)
    return sel_x, vss_x


def to_line(sheet, x, y, index):
    """A Metal2 run from x to Metal3 line index, with a Via2 on the line."""
    left, right = line_x(index)
    sheet.box(METAL2, x - 0.15, y - 0.1, right - 0.05, y + 0.1)
    sheet.square(VIA2, right - 0.3, y, VIA)


def pixel(sheet, y, lines, rst=None, sel=None, pd=None, col=None, rst_line=None, sel_line=None):
    """One pixel at height y. A named rst, sel or pd leaves on Metal2 to the left edge with its label,
    and an unnamed one goes to a Metal3 line by index, as col always does."""
    rst_x, pix_x = reset(sheet, y)
    strap, col_x = follower(sheet, y)
    sel_x, vss_x = select(sheet, y)

    # pix from the reset's source to the follower's gate only, with a vss shield below it. Every
    # edge of rst and sel swings VDDA, so their coupling onto the floating pix must stay small.
    sheet.box(METAL2, pix_x - 0.15, y + PIX_Y - 0.1, strap + 0.15, y + PIX_Y + 0.1)
    if pd:
        sheet.label(METAL2, pd, pix_x + 0.5, y + PIX_Y)
    shield_y = y + (SEL_Y + PIX_Y) / 2
    sheet.box(METAL2, pix_x - 0.15, shield_y - 0.1, strap + 0.15, shield_y + 0.1)
    sheet.stack(pix_x + 0.6, shield_y, 2, 4)

    if rst:
        sheet.box(METAL2, 0, y + RST_Y - 0.1, rst_x + 0.15, y + RST_Y + 0.1)
        sheet.label(METAL2, rst, 0.1, y + RST_Y)
    else:
        # tied to a line above every Metal2 run of the pixel
        left, right = line_x(rst_line)
        sheet.square(METAL2, rst_x, y + RST_Y, 0.4)
        sheet.square(VIA2, rst_x, y + RST_Y, VIA)
        sheet.box(METAL3, rst_x - 0.15, y + RST_Y - 0.15, right - 0.05, y + RST_Y + 0.15)

    if sel:
        sheet.box(METAL2, 0, y + SEL_Y - 0.1, sel_x + 0.15, y + SEL_Y + 0.1)
        sheet.label(METAL2, sel, 0.1, y + SEL_Y)
    else:
        to_line(sheet, sel_x, y + SEL_Y, sel_line)

    to_line(sheet, col_x, y + COL_Y, col)
    to_line(sheet, vss_x, y + VSS_Y, lines.index("vss"))


def isolated_well(sheet, bottom, top, pixels, pitch=PITCH):
    """NWell ring with nBuLay under its hole, split into a pocket every pitch (one a pixel by default), the
    ring's tie on the left side only, and the vpw line."""
    sheet.box(NWELL, RING_LEFT, bottom - RING, RING_LEFT + RING, top + RING)
    sheet.box(NWELL, RING_RIGHT - RING, bottom - RING, RING_RIGHT, top + RING)
    sheet.box(NWELL, RING_LEFT, bottom - RING, RING_RIGHT, bottom)
    sheet.box(NWELL, RING_LEFT, top, RING_RIGHT, top + RING)

    # POCKETS
    # NWell across the hole between pixels, down to the nBuLay, so that a reset's pix diffusion
    # forward biased by an overexposed pixel meets n-type silicon before another pixel's diffusion.
    gap = pitch - (TAP_Y[1] - TAP_Y[0]) - 2 * 0.62
    for index in range(1, pixels):
        y = index * pitch
        sheet.box(NWELL, RING_LEFT, y + TAP_Y[0] - 0.62 - gap, RING_RIGHT, y + TAP_Y[0] - 0.62)
    sheet.box(NBULAY, RING_LEFT + NBL_INSET, bottom - RING + NBL_INSET, RING_RIGHT - NBL_INSET, top + RING - NBL_INSET)

    # ring tie with a contact every 0.37 um (LU.d)
    tie = RING_LEFT + RING / 2
    sheet.box(ACTIV, tie - 0.18, bottom - 0.3, tie + 0.18, top + 0.3)
    count = int((top - bottom + 0.6 - 0.3) / 0.37) + 1
    start = (bottom + top) / 2 - (count - 1) * 0.37 / 2
    for k in range(count):
        sheet.square(CONT, tie, start + k * 0.37, CUT)
    return tie


def column(sheet, rows, lines, shield=True):
    """Pixels (dicts of pixel() arguments) from y = 0 up, the isolated well, the Metal3 lines and the shield.
    Returns the column's height."""
    for index, row in enumerate(rows):
        pixel(sheet, index * PITCH, lines, **row)
    height = len(rows) * PITCH
    bottom = TAP_Y[0] - 0.62
    top = (len(rows) - 1) * PITCH + TAP_Y[1] + 0.62
    tie = isolated_well(sheet, bottom, top, len(rows))

    # vpw on the ring's tie, vrst over the resets' drains; both run out below the column
    low = -3.0
    sheet.box(METAL1, tie - 0.23, low, tie + 0.23, top + 0.35)
    vrst = RESET_X + 0.15
    sheet.box(METAL1, vrst - 0.11, low, vrst + 0.11, top)
    sheet.label(METAL1, "vpw", tie, low + 0.2)
    sheet.label(METAL1, "vrst", vrst, low + 0.2)

    for index, name in enumerate(lines):
        left, right = line_x(index)
        sheet.box(METAL3, left, low, right, height)
        sheet.label(METAL3, name, (left + right) / 2, low + 0.2)

    # thick gate oxide over every device of the column
    sheet.box(THICKOX, RING_LEFT, bottom - RING, SUBTAP_X + 1.0, top + RING)

    if shield:
        vss_left, vss_right = line_x(lines.index("vss"))
        sheet.box(METAL4, RING_LEFT, 0, vss_right, height)
        for index in range(len(rows)):
            sheet.via(VIA3, (vss_left + vss_right) / 2, index * PITCH + 0.5)
    return low, height


# OUTPUT
# colour and opacity of each layer in the pictures
STYLE = {NWELL: ("#c8e6c9", 1.0), NBULAY: ("#fff59d", 0.6), ACTIV: ("#66bb6a", 1.0), PSD: ("#ffab91", 0.35),
         POLY: ("#e53935", 1.0), METAL1: ("#1e88e5", 0.45), METAL2: ("#8e24aa", 0.35), METAL3: ("#00897b", 0.35),
         METAL4: ("#546e7a", 0.18), MIM: ("#ffb300", 0.3), TOPMETAL1: ("#6d4c41", 0.2), (134, 0): ("#37474f", 0.35)}


def picture(cell, path, title, size, layers, script):
    """Top view of the given layers, small enough for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    figure, axes = plt.subplots(figsize=size, dpi=100)
    for layer in layers:
        colour, alpha = STYLE[layer]
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = cell.bounding_box()
    margin = 0.02 * max(x1 - x0, y1 - y0)
    axes.set_xlim(x0 - margin, x1 + margin)
    axes.set_ylim(y0 - margin, y1 + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": f"made by {script}"})
    plt.close(figure)


def write(cell, script, title, size, layers):
    """build/gds/CELL.gds, and the committed picture CELL.png beside the script."""
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell)
    out = pathlib.Path("build/gds") / f"{cell.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    script = pathlib.Path(script)
    picture(cell, script.with_name(f"{cell.name}.png"), title, size, layers, f"layout/{script.name}")
