import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import column  # noqa: E402
from column import (ACTIV, CONT, CUT, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, NWELL, POLY, POLYRES,  # noqa: E402
                    PSD, SALBLOCK, THICKOX, TOPMETAL1, TOPVIA1, VIA, VIA1, VIA2, VIA3, VIA4, VMIM, EXTBLOCK)

STRIP = 0.38  # contacted diffusion between two gates
END = column.SIDE
PAD = 0.8  # pin pads
M4_PAD = 0.5

# PMOS ROW (tail and load in one active)
ROW_X = 3.2
ROW_ACTIVE = (1.3, 16.3)  # 15 um fingers
ROW_LINES = {"loadmid": 4.0, "tailmid": 5.5, "out": 9.0, "tail": 11.0}
ROW_WELL_TOP = 18.25
SUBSTRATE_TAP = 19.2  # substrate tie between the two wells

# INPUT PAIR
PAIR_X = 3.62
PAIR_WELL = (3.0, 20.1)  # left and bottom edge of the tail well
PAIR_FINGER = 5.0
PAIR_LOWER = 22.4  # bottom of the lower row's active
PAIR_GAP = 1.32  # between the two rows, room for the inp bus
PAIR_LINES = {"tail": 1.6, "mirror": 2.8, "stage1": 4.0}  # above each row's bottom

# NMOS ROWS
NMOS_BOTTOM = 20.6
MIRROR_X = 28.2
MIRROR_FINGER = 4.0
MIRROR_LINES = {"stage1": 21.5, "mirror": 23.4}
DRIVER_X = 45.3
DRIVER_FINGER = 10.0
DRIVER_L = 0.6
DRIVER_LINE = 25.6

# COMPENSATION
RESISTOR_X = 58.8
RESISTOR_W = 1.0
RESISTOR_L = 5.5
CAP = 36.5

# BLOCK
WIDTH = 64.2
HEIGHT = 41.0
PIN_Y = HEIGHT - PAD / 2
SHIELD_Y = 38.1  # vss under the input routes
ROUTE_Y = {"inp": 38.8, "inn": 39.5}
X = {"vbp": 0.7, "vbpc": 2.1, "vss_drop": 3.0, "inn": 24.0, "inp": 24.8, "tail": 25.6, "mirror": 26.4, "stage1": 27.2,
     "stage1_jog": 44.5, "vdda": 62.3, "out": 63.7}


def row(sheet, x, bottom, top, pattern):
    """One active with vertical gates. pattern alternates strips (net names) and gates (length, tag), from
    a strip to a strip. Every strip is contacted and gets Metal1 over the active. Returns the strips as
    (centre, net), the gates as (left, right, tag) and the right end."""
    strips, gates = [], []
    start = x
    for index, item in enumerate(pattern):
        if isinstance(item, str):
            if index == 0:
                centre, width = x + 0.15, END
            elif index == len(pattern) - 1:
                centre, width = x + END - 0.15, END
            else:
                centre, width = x + STRIP / 2, STRIP
            sheet.contacts_y(centre, bottom + 0.07, top - 0.07)
            sheet.box(METAL1, centre - 0.11, bottom, centre + 0.11, top)
            strips.append((centre, item))
            x += width
        else:
            length, tag = item
            sheet.box(POLY, x, bottom - 0.18, x + length, top + 0.18)
            gates.append((x, x + length, tag))
            x += length
    sheet.box(ACTIV, start, bottom, x, top)
    return strips, gates, x


def centres(strips, net):
    return [centre for centre, name in strips if name == net]


def line(sheet, xs, y, x_from=None, x_to=None, width=0.3):
    """A Metal2 line over the active at y with a Via1 on every strip centre in xs."""
    left = min(xs + [x_from] if x_from is not None else xs) - 0.15
    right = max(xs + [x_to] if x_to is not None else xs) + 0.15
    sheet.box(METAL2, left, y - width / 2, right, y + width / 2)
    for x in xs:
        sheet.square(VIA1, x, y, VIA)


def bus(sheet, gates, edge, above, poly_from=None, strap_from=None, strap_to=None, strap=True):
    """Poly bus 0.51 um beyond the active edge, joining the gates listed, with a contact on each gate and
    a Metal1 strap. Returns the bus centre."""
    if above:
        low, high = edge + 0.51, edge + 0.81
    else:
        low, high = edge - 0.81, edge - 0.51
    for left, right, _ in gates:
        sheet.box(POLY, left, min(low, edge), right, max(high, edge))
        if strap:
            sheet.square(CONT, (left + right) / 2, (low + high) / 2, CUT)
    left = min(gate[0] for gate in gates)
    right = max(gate[1] for gate in gates)
    sheet.box(POLY, left if poly_from is None else min(left, poly_from - 0.15), low, right, high)
    if strap:
        first = (gates[0][0] + gates[0][1]) / 2 if strap_from is None else strap_from
        last = (gates[-1][0] + gates[-1][1]) / 2 if strap_to is None else strap_to
        sheet.box(METAL1, min(first, last) - 0.15, low, max(first, last) + 0.15, high)
    return (low + high) / 2


def jumper(sheet, gates, y, x_to):
    """Metal2 from the bus strap at the last gate to a Metal3 line at x_to."""
    x = (gates[-1][0] + gates[-1][1]) / 2
    sheet.square(VIA1, x, y, VIA)
    sheet.box(METAL2, x - 0.15, y - 0.15, x_to + 0.15, y + 0.15)
    sheet.square(VIA2, x_to, y, VIA)


def dummy_tie(sheet, gate, strip, edge, above):
    """Contact a dummy gate beyond the active at the bus level and join it to the outer strip."""
    centre = (gate[0] + gate[1]) / 2
    y = edge + 0.66 if above else edge - 0.66
    sheet.box(POLY, gate[0], min(edge, y - 0.15), gate[1], max(edge, y + 0.15))
    sheet.square(CONT, centre, y, CUT)
    sheet.box(METAL1, min(centre, strip) - 0.15, y - 0.15, max(centre, strip) + 0.15, y + 0.15)
    sheet.box(METAL1, strip - 0.11, min(edge, y), strip + 0.11, max(edge, y))


def ntap(sheet, x0, x1, y):
    """An n+ well tie 0.3 um tall with Metal1 over it."""
    sheet.box(ACTIV, x0, y - 0.15, x1, y + 0.15)
    sheet.contacts_x(x0 + 0.07, x1 - 0.07, y)
    sheet.box(METAL1, x0 + 0.02, y - 0.11, x1 - 0.02, y + 0.11)


def substrate_tap(sheet, x0, x1, y):
    sheet.box(ACTIV, x0, y - 0.15, x1, y + 0.15)
    sheet.box(PSD, x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18)
    sheet.contacts_x(x0 + 0.07, x1 - 0.07, y)
    sheet.box(METAL1, x0 + 0.02, y - 0.11, x1 - 0.02, y + 0.11)


def up(sheet, x, y):
    """Metal1 to Metal3 at one point."""
    sheet.stack(x, y, 1, 3)


def vertical(sheet, layer, x, y0, y1, width=0.4):
    sheet.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


# PMOS ROW
def pmos_row(sheet):
    """Tail (two units) among the load (ten units). A unit is gate vbp, middle, gate vbpc, drain, gate vbpc,
    middle, gate vbp, with vdda strips between units."""
    units = ["load"] * 4 + ["tail"] * 2 + ["load"] * 6
    names = {"load": ("loadmid", "out"), "tail": ("tailmid", "tail")}
    pattern = ["vdda"]
    for unit in units:
        middle, drain = names[unit]
        pattern += [(1.0, "vbp"), middle, (0.5, "vbpc"), drain, (0.5, "vbpc"), middle, (1.0, "vbp"), "vdda"]
    bottom, top = ROW_ACTIVE
    strips, gates, right = row(sheet, ROW_X, bottom, top, pattern)

    bus(sheet, [g for g in gates if g[2] == "vbp"], top, True, poly_from=X["vbp"], strap=False)
    sheet.square(CONT, X["vbp"], top + 0.66, CUT)
    sheet.square(METAL1, X["vbp"], top + 0.66, 0.36)
    up(sheet, X["vbp"], top + 0.66)
    y = bus(sheet, [g for g in gates if g[2] == "vbpc"], bottom, False, strap_from=X["vbpc"])
    up(sheet, X["vbpc"], y)

    # well tie above the vbp bus, with every vdda strip up to it
    tie = top + 1.15
    ntap(sheet, ROW_X, right, tie)
    for x in centres(strips, "vdda"):
        sheet.box(METAL1, x - 0.11, top, x + 0.11, tie)
    sheet.box(METAL1, right - 0.1, tie - 0.11, X["vdda"] + 0.15, tie + 0.11)
    up(sheet, X["vdda"], tie)

    for net, y in ROW_LINES.items():
        xs = centres(strips, net)
        if net == "out":
            line(sheet, xs, y, x_to=X["out"])
            sheet.square(VIA2, X["out"], y, VIA)
        elif net == "tail":
            line(sheet, xs, y, x_to=X["tail"])
            sheet.square(VIA2, X["tail"], y, VIA)
        else:
            line(sheet, xs, y)

    sheet.box(NWELL, ROW_X - 0.62, bottom - 0.62, right + 0.62, ROW_WELL_TOP)
    sheet.box(PSD, ROW_X - 0.18, bottom - 0.4, right + 0.18, top + 0.4)
    return right


# INPUT PAIR
def pair(sheet):
    """Two rows of twelve 5 um fingers with a dummy at each end, drains ABBAAB over BAABBA (A inn,
    B inp), in one well on the tail. The inn gates meet buses above the upper and below the lower row,
    the inp gates one bus between the rows."""
    lower = (PAIR_LOWER, PAIR_LOWER + PAIR_FINGER)
    upper = (lower[1] + PAIR_GAP, lower[1] + PAIR_GAP + PAIR_FINGER)
    drains = {"A": "mirror", "B": "stage1"}
    gate_net = {"A": "inn", "B": "inp"}
    inp_gates, bus_y = [], {}
    for (bottom, top), order in ((lower, "BAABBA"), (upper, "ABBAAB")):
        pattern = ["tail", (1.0, "dummy"), "tail"]
        for device in order:
            pattern += [(1.0, gate_net[device]), drains[device], (1.0, gate_net[device]), "tail"]
        pattern += [(1.0, "dummy"), "tail"]
        strips, gates, right = row(sheet, PAIR_X, bottom, top, pattern)
        inn_above = bottom == upper[0]
        inn = [g for g in gates if g[2] == "inn"]
        y = bus(sheet, inn, top if inn_above else bottom, inn_above)
        jumper(sheet, inn, y, X["inn"])
        bus_y["top" if inn_above else "bottom"] = y
        inp_gates += [g for g in gates if g[2] == "inp"]
        dummies = [g for g in gates if g[2] == "dummy"]
        dummy_tie(sheet, dummies[0], strips[0][0], top if inn_above else bottom, inn_above)
        dummy_tie(sheet, dummies[1], strips[-1][0], top if inn_above else bottom, inn_above)
        for net, offset in PAIR_LINES.items():
            line(sheet, centres(strips, net), bottom + offset, x_to=X[net])
            sheet.square(VIA2, X[net], bottom + offset, VIA)

    # inp: gates of both rows on the middle bus
    middle = (lower[1] + upper[0]) / 2
    half = len(inp_gates) // 2
    for index, (left, right_edge, _) in enumerate(inp_gates):
        if index < half:
            sheet.box(POLY, left, lower[1], right_edge, middle + 0.15)
        else:
            sheet.box(POLY, left, middle - 0.15, right_edge, upper[0])
    sheet.box(POLY, min(g[0] for g in inp_gates), middle - 0.15, max(g[1] for g in inp_gates) + 0.15, middle + 0.15)
    for left, right_edge, _ in inp_gates[len(inp_gates) // 2:]:
        sheet.square(CONT, (left + right_edge) / 2, middle, CUT)
    upper_inp = sorted(inp_gates[len(inp_gates) // 2:])
    sheet.box(METAL1, (upper_inp[0][0] + upper_inp[0][1]) / 2 - 0.15, middle - 0.15,
              (upper_inp[-1][0] + upper_inp[-1][1]) / 2 + 0.15, middle + 0.15)
    jumper(sheet, upper_inp, middle, X["inp"])

    # inn: both outer buses joined at the right end
    vertical(sheet, METAL3, X["inn"], bus_y["bottom"], ROUTE_Y["inn"])
    vertical(sheet, METAL3, X["inp"], middle, ROUTE_Y["inp"])

    # well tie (tail) under the lower row, out to the tail line
    tie = PAIR_WELL[1] + 0.77
    ntap(sheet, PAIR_X, right, tie)
    sheet.box(METAL1, right - 0.1, tie - 0.11, X["tail"] + 0.15, tie + 0.11)
    up(sheet, X["tail"], tie)

    sheet.box(NWELL, PAIR_WELL[0], PAIR_WELL[1], right + 0.62, upper[1] + 0.62)
    sheet.box(PSD, PAIR_X - 0.18, lower[0] - 0.4, right + 0.18, upper[1] + 0.4)
    for net in ("tail", "mirror", "stage1"):
        low = min(lower[0] + PAIR_LINES[net], ROW_LINES["tail"] if net == "tail" else MIRROR_LINES[net])
        vertical(sheet, METAL3, X[net], low, upper[0] + PAIR_LINES[net])
    return upper[1] + 0.81, right


# NMOS ROWS
def nmos_row(sheet, x, finger, length, drains, gate_net):
    """A row with source strips on vss, drains as listed, a dummy at each end, the gate bus above and the
    sources down to the substrate tie."""
    bottom, top = NMOS_BOTTOM, NMOS_BOTTOM + finger
    pattern = ["vss", (length, "dummy"), "vss"]
    for drain in drains:
        pattern += [(length, gate_net), drain, (length, gate_net), "vss"]
    pattern += [(length, "dummy"), "vss"]
    strips, gates, right = row(sheet, x, bottom, top, pattern)
    dummies = [g for g in gates if g[2] == "dummy"]
    dummy_tie(sheet, dummies[0], strips[0][0], bottom, False)
    dummy_tie(sheet, dummies[1], strips[-1][0], bottom, False)
    for centre in centres(strips, "vss"):
        sheet.box(METAL1, centre - 0.11, SUBSTRATE_TAP, centre + 0.11, bottom)
    return strips, [g for g in gates if g[2] != "dummy"], right


def mirror(sheet):
    strips, gates, right = nmos_row(sheet, MIRROR_X, MIRROR_FINGER, 1.0, ["mirror", "stage1", "stage1", "mirror"], "mirror")
    bus_y = bus(sheet, gates, NMOS_BOTTOM + MIRROR_FINGER, True)
    for net, y in MIRROR_LINES.items():
        xs = centres(strips, net)
        line(sheet, xs, y, x_from=X[net], x_to=X["stage1_jog"] if net == "stage1" else None)
        sheet.square(VIA2, X[net], y, VIA)

    # diode: drain line up to the gate bus
    x = centres(strips, "mirror")[0]
    sheet.box(METAL2, x - 0.15, MIRROR_LINES["mirror"] - 0.15, x + 0.15, bus_y + 0.15)
    sheet.square(VIA1, x, bus_y, VIA)
    return right


def driver(sheet):
    strips, gates, right = nmos_row(sheet, DRIVER_X, DRIVER_FINGER, DRIVER_L, ["out"] * 5, "stage1")
    resistor_x = RESISTOR_X + RESISTOR_W / 2
    bus_y = bus(sheet, gates, NMOS_BOTTOM + DRIVER_FINGER, True, strap_from=X["stage1_jog"], strap_to=resistor_x)
    sheet.box(METAL2, X["stage1_jog"] - 0.15, MIRROR_LINES["stage1"] - 0.15, X["stage1_jog"] + 0.15, bus_y + 0.15)
    sheet.square(VIA1, X["stage1_jog"], bus_y, VIA)
    for y in (DRIVER_LINE - 2.5, DRIVER_LINE, DRIVER_LINE + 2.5):
        line(sheet, centres(strips, "out"), y, x_to=X["out"])
        sheet.square(VIA2, X["out"], y, VIA)
    return right, bus_y


def resistor(sheet, bottom_head):
    """rppd of 1 x 5.5 um, stage1 at the bottom head on the driver's gate bus, zero at the top head."""
    x0, x1 = RESISTOR_X, RESISTOR_X + RESISTOR_W
    bottom = bottom_head + 0.28
    top = bottom + RESISTOR_L
    sheet.box(POLY, x0, bottom - 0.43, x1, top + 0.43)
    sheet.box(SALBLOCK, x0 - 0.2, bottom, x1 + 0.2, top)
    sheet.box(POLYRES, x0, bottom, x1, top)
    for head in (bottom - 0.28, top + 0.28):
        sheet.contacts_x(x0 + 0.07, x1 - 0.07, head)
        sheet.box(METAL1, x0 + 0.02, head - 0.15, x1 - 0.02, head + 0.15)
    for layer in (PSD, EXTBLOCK):
        sheet.box(layer, x0 - 0.18, bottom - 0.61, x1 + 0.18, top + 0.61)
    return (x0 + x1) / 2, top + 0.28


# COMPENSATION CAPACITOR
def capacitor(sheet, zero_x, zero_y):
    """cap_cmim with its bottom plate (Metal5) on out, reached from the out line at two points, and its
    top plate bridged on TopMetal1 to the zero stack above the plate."""
    x1 = X["out"] - 0.6
    x0 = x1 - CAP
    y0 = 0.6
    sheet.box(MIM, x0, y0, x1, y0 + CAP)
    sheet.box(METAL5, x0 - 0.6, y0 - 0.6, X["out"] + 0.5, y0 + CAP + 0.6)
    sheet.box(TOPMETAL1, x0 + 0.36, y0 + 0.36, x1 - 0.36, y0 + CAP - 0.36)
    steps = int((CAP - 2 * 0.78 - 0.42) / 1.26 + 1e-6) + 1
    for i in range(steps):
        for j in range(steps):
            sheet.box(VMIM, x0 + 0.78 + i * 1.26, y0 + 0.78 + j * 1.26, x0 + 1.2 + i * 1.26, y0 + 1.2 + j * 1.26)

    # bottom plate down to the out line at two points, top plate to zero. These three Metal4 pads
    # are the only Metal4 of the block, and a shield above must leave them room.
    stacks = [(X["out"], ROW_LINES["out"] + 2.0), (X["out"], DRIVER_LINE + 6.0), (zero_x, zero_y)]
    for x, y in stacks:
        sheet.square(VIA3, x, y, VIA)
        sheet.square(METAL4, x, y, M4_PAD)
        sheet.square(VIA4, x, y, VIA)
    sheet.box(TOPMETAL1, zero_x - 0.82, y0 + CAP - 1.0, zero_x + 0.82, zero_y + 0.82)
    sheet.square(METAL5, zero_x, zero_y, 1.0)
    sheet.square(TOPVIA1, zero_x, zero_y, 0.42)
    return stacks


def draw(sheet, x0, y0):
    """Draw the OTA with its lower-left corner at (x0, y0). Returns the box, the pads' centres, both vss
    pads (joined inside, pins holds the left one) and the Metal4 pads of the capacitor's stacks."""
    local = column.Sheet("ota_local")
    right = pmos_row(local)
    pair_top, _ = pair(local)
    mirror(local)
    driver_right, bus_y = driver(local)
    zero_x, zero_head = resistor(local, bus_y)

    # tie between the wells, with a Metal2 line over it
    substrate_tap(local, 0.5, driver_right, SUBSTRATE_TAP)
    local.box(METAL2, 0.5, SUBSTRATE_TAP - 0.15, driver_right, SUBSTRATE_TAP + 0.15)
    for k in range(int((driver_right - 1.0) / 2.0) + 1):
        local.square(VIA1, 0.8 + 2.0 * k, SUBSTRATE_TAP, VIA)

    # thick gate oxide over every transistor
    local.box(THICKOX, 2.0, ROW_ACTIVE[0] - 0.5, max(right, driver_right) + 0.45, pair_top + 0.2)

    # zero from the resistor's top head up to the stack above the plate
    zero_y = ROUTE_Y["inp"]
    local.square(VIA1, zero_x, zero_head, VIA)
    vertical(local, METAL2, zero_x, zero_head, zero_y, width=0.3)
    local.square(VIA2, zero_x, zero_y, VIA)
    local.square(METAL3, zero_x, zero_y, 0.5)
    stacks = capacitor(local, zero_x, zero_y)

    # PADS
    middle = WIDTH / 2
    pads = {"vbp": X["vbp"], "vbpc": X["vbpc"], "vss": middle - 2.1, "inn": middle - 0.7, "inp": middle + 0.7,
            "vss_right": middle + 2.1, "vdda": X["vdda"], "out": X["out"]}
    for x in pads.values():
        local.square(METAL3, x, PIN_Y, PAD)

    # bias lines down the left edge
    vertical(local, METAL3, X["vbp"], ROW_ACTIVE[1] + 0.66, PIN_Y)
    vertical(local, METAL3, X["vbpc"], ROW_ACTIVE[0] - 0.66, PIN_Y)

    # inputs above the plate's edge, over a vss line
    for net in ("inn", "inp"):
        local.box(METAL3, X[net] - 0.2, ROUTE_Y[net] - 0.2, pads[net] + 0.2, ROUTE_Y[net] + 0.2)
        vertical(local, METAL3, pads[net], ROUTE_Y[net], PIN_Y)
    local.box(METAL2, X["vss_drop"] - 0.15, SHIELD_Y - 0.2, pads["vss_right"] + 0.15, SHIELD_Y + 0.2)
    for name in ("vss", "vss_right"):
        local.square(VIA2, pads[name], PIN_Y, VIA)
        vertical(local, METAL2, pads[name], SHIELD_Y, PIN_Y, width=0.3)
    vertical(local, METAL2, X["vss_drop"], SUBSTRATE_TAP, SHIELD_Y, width=0.3)

    # supply and output down the right edge
    vertical(local, METAL3, X["vdda"], ROW_ACTIVE[1] + 1.15, PIN_Y)
    vertical(local, METAL3, X["out"], ROW_LINES["out"], PIN_Y)

    # copy into the sheet at (x0, y0)
    for polygon in local.cell.polygons:
        moved = polygon.copy()
        moved.translate(x0, y0)
        sheet.cell.add(moved)
    pins = {name: (column.snap(x0 + x), column.snap(y0 + PIN_Y)) for name, x in pads.items() if name != "vss_right"}
    vss = [pins["vss"], (column.snap(x0 + pads["vss_right"]), column.snap(y0 + PIN_Y))]
    metal4 = [tuple(column.snap(value) for value in (x0 + x - M4_PAD / 2, y0 + y - M4_PAD / 2, x0 + x + M4_PAD / 2,
                                                     y0 + y + M4_PAD / 2)) for x, y in stacks]
    return {"box": (x0, y0, column.snap(x0 + WIDTH), column.snap(y0 + HEIGHT)), "pins": pins, "vss": vss,
            "metal4": metal4}
