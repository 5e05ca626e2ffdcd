import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import column  # noqa: E402
from column import (ACTIV, CUT, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, NWELL, POLY, PSD,  # noqa: E402
                    THICKOX, TOPMETAL1, TOPVIA1, VIA, VIA1, VIA2, VIA3, VIA4, VMIM)
import ota  # noqa: E402

TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# CAPACITOR ARRAY
UNIT = 11.5  # 200 fF cap_cmim
# Both Cf units are drawn 5 fF small, which their extracted wiring on out (vcm) and extra (extraref)
# makes up at 10x. At full size the gain came out 2.6% low.
CF_UNIT = 11.35
PLATE = 0.6  # Metal5 around the MIM (MIM.c)
PLATE_BELOW = 1.4  # room under the plate for the bottom plate's via stack
PITCH_X = 13.6
PITCH_Y = 14.4
COLUMNS, ROWS = 8, 5  # active units, inside a ring of dummies
SIGNAL_COLUMNS = (1, 3, 4, 6)  # both sides centred on the middle of the array
REFERENCE_COLUMNS = (0, 2, 5, 7)

# Both sides use the same pattern in their own four columns, so their Cin centroids coincide. Each Cf has
# Cin above, below and beside it and the other Cf on its other side, never an extra unit, because at 10x
# extra sits on inn and any coupling from out to it adds to Cf.
CIN = {(1, 1), (2, 1), (1, 3), (2, 3), (0, 2), (2, 2), (0, 0), (3, 0), (0, 4), (3, 4)}
CF = (1, 2)
BOTTOM = {"signal": {"cin": "colsig", "cf": "out", "extra": "extra"},
          "reference": {"cin": "colref", "cf": "vcm", "extra": "extraref"}}
LINE_OFFSET = {"cin": -3.5, "extra": 0.0, "cf": 3.5}  # Metal3 lines under each column

# BUSES UNDER THE ARRAY
BUS_TOP = -2.5
# every bus between vss lines, in an order mirrored about the middle
BUS_NAMES = ["vss", "extra", "vss", "out", "vss", "colsig", "vss", "colref", "vss", "vcm", "vss", "extraref", "vss"]
BUS_WIDTH = 0.5
SIGNAL_BUS_Y = -4.0  # TopMetal1, inn
REFERENCE_BUS_Y = -8.5  # TopMetal2, inp
TOP_WIDTH = 2.2

# SWITCHES
DEVICE_TOP = BUS_TOP - len(BUS_NAMES) - 0.5
CHANNEL = 5.0  # half width of the inn and inp channel between the switch blocks
DROP = 2.5  # inn and inp come down this far from the channel's centre
SWITCH_SPACE = 1.3
SIDE = column.SIDE
SIGNAL_NETS = {"in": "inn", "feedback": "out", "extra": "extra"}
REFERENCE_NETS = {"in": "inp", "feedback": "vcm", "extra": "extraref"}
# name, width, length, gate, first terminal, second terminal
NMOS = [("az", 6.0, 0.45, "az", "in", "feedback"),
        ("gain10", 1.0, 0.45, "gain", "in", "extra"),
        ("gain1", 4.0, 0.45, "gainb", "extra", "feedback")]
PMOS = [("az", 12.0, 0.4, "azb", "in", "feedback"),
        ("gain10", 2.0, 0.4, "gainb", "in", "extra"),
        ("gain1", 8.0, 0.4, "gain", "extra", "feedback")]
DEVICE_BOTTOM = DEVICE_TOP - 12.0  # the tallest switch
LOWER = {name: DEVICE_BOTTOM - 1.5 - index for index, name in enumerate(["in", "vss_shield", "az", "azb", "gain", "gainb", "vdda"])}
OTA_GAP = 4.0  # from the vdda line down to the OTA's top edge


def bus_y(name, which=0):
    """Centre of a bus under the array; which picks one of the vss lines."""
    if name == "vss":
        index = [k for k, bus in enumerate(BUS_NAMES) if bus == "vss"][which]
    else:
        index = BUS_NAMES.index(name)
    return BUS_TOP - index


class Frame:
    """Draws in coordinates that run away from the channel, to the left (direction -1) or the right."""

    def __init__(self, sheet, origin, direction):
        self.sheet, self.origin, self.direction = sheet, origin, direction

    def x(self, local):
        return self.origin + self.direction * local

    def box(self, layer, x0, y0, x1, y1):
        self.sheet.box(layer, self.x(x0), y0, self.x(x1), y1)

    def square(self, layer, x, y, size):
        self.sheet.square(layer, self.x(x), y, size)

    def contacts_y(self, x, y0, y1):
        self.sheet.contacts_y(self.x(x), y0, y1)


# CAPACITORS

def unit_plates(sheet, x0, y0, size=UNIT):
    """MIM, its Metal5 bottom plate and its TopMetal1 top plate with the Vmim grid. The bottom plate
    keeps the full unit's outline whatever the MIM's size."""
    sheet.box(MIM, x0, y0, x0 + size, y0 + size)
    sheet.box(METAL5, x0 - PLATE, y0 - PLATE_BELOW, x0 + UNIT + PLATE, y0 + UNIT + PLATE)
    sheet.box(TOPMETAL1, x0 + 0.36, y0 + 0.36, x0 + size - 0.36, y0 + size - 0.36)
    steps = int((size - 2 * 0.78 - 0.42) / 1.26 + 1e-6) + 1
    for i in range(steps):
        for j in range(steps):
            sheet.box(VMIM, x0 + 0.78 + i * 1.26, y0 + 0.78 + j * 1.26, x0 + 1.2 + i * 1.26, y0 + 1.2 + j * 1.26)


def unit_origin(c, r):
    return c * PITCH_X, r * PITCH_Y


def assignment():
    """Role of each active unit: {(column, row): (side, role)}."""
    roles = {}
    for side, columns in (("signal", SIGNAL_COLUMNS), ("reference", REFERENCE_COLUMNS)):
        for local, k in enumerate(columns):
            for row in range(ROWS):
                role = "cin" if (local, row) in CIN else "cf" if (local, row) == CF else "extra"
                roles[(k, row)] = (side, role)
    return roles


def unit_stacks():
    """Where each active unit's bottom plate goes down to its Metal3 line."""
    places = []
    for (k, row), (side, role) in assignment().items():
        x0, y0 = unit_origin(k + 1, row + 1)
        places.append((x0 + UNIT / 2 + LINE_OFFSET[role], y0 - 0.75))
    return places


def array(sheet):
    """The units, the dummy ring on vss, the Metal3 lines under the columns and the top-plate buses.
    Returns the array's outline."""
    roles = assignment()
    lines = {}
    for c in range(COLUMNS + 2):
        for r in range(ROWS + 2):
            x0, y0 = unit_origin(c, r)
            k, row = c - 1, r - 1
            unit_plates(sheet, x0, y0, CF_UNIT if roles.get((k, row), (None, None))[1] == "cf" else UNIT)
            if (k, row) not in roles:
                # dummy: bottom plate onto the vss plane below it
                sheet.via(VIA4, x0 + UNIT / 2, y0 - 0.75, count=4)
                continue
            side, role = roles[(k, row)]
            net = BOTTOM[side][role]
            x = x0 + UNIT / 2 + LINE_OFFSET[role]
            sheet.via(VIA4, x, y0 - 0.75)
            sheet.square(METAL4, x, y0 - 0.75, 0.5)
            sheet.square(VIA3, x, y0 - 0.75, VIA)
            top = lines.get((k, role), (x, net, y0))[2]
            lines[(k, role)] = (x, net, max(top, y0))

            # top plates of a column joined across the gap above
            if row < ROWS - 1:
                sheet.box(TOPMETAL1, x0 + UNIT / 2 - 1.5, y0 + UNIT - 1.0, x0 + UNIT / 2 + 1.5, y0 + PITCH_Y + 1.0)

    # dummy top plates joined in a ring
    for c in range(COLUMNS + 2):
        for r in range(ROWS + 2):
            x0, y0 = unit_origin(c, r)
            ring_right = r in (0, ROWS + 1) and c < COLUMNS + 1
            ring_up = c in (0, COLUMNS + 1) and r < ROWS + 1
            if ring_right:
                sheet.box(TOPMETAL1, x0 + UNIT - 1.0, y0 + UNIT / 2 - 1.5, x0 + PITCH_X + 1.0, y0 + UNIT / 2 + 1.5)
            if ring_up:
                sheet.box(TOPMETAL1, x0 + UNIT / 2 - 1.5, y0 + UNIT - 1.0, x0 + UNIT / 2 + 1.5, y0 + PITCH_Y + 1.0)

    # ring top plates down to vss at the lower left corner
    x_tie, y_tie = -4.0, UNIT / 2
    sheet.box(TOPMETAL1, x_tie - 1.0, y_tie - 1.5, 1.0, y_tie + 1.5)
    sheet.box(METAL5, x_tie - 0.6, y_tie - 0.6, x_tie + 0.6, y_tie + 0.6)
    sheet.square(TOPVIA1, x_tie, y_tie, 0.42)
    for dx in (-0.25, 0.25):
        for dy in (-0.25, 0.25):
            sheet.square(VIA4, x_tie + dx, y_tie + dy, VIA)

    # Metal3 lines from each column's highest unit of a net down to its bus
    for (k, role), (x, net, top) in lines.items():
        sheet.box(METAL3, x - 0.3, bus_y(net) - 0.3, x + 0.3, top - 0.45)
        sheet.square(VIA2, x, bus_y(net), VIA)

    # top plates of each column down over the dummy row on TopMetal2
    for k in range(COLUMNS):
        x0, y0 = unit_origin(k + 1, 1)
        centre = x0 + UNIT / 2
        sheet.square(TOPVIA2, centre, y0 + 2.0, 0.9)
        signal = k in SIGNAL_COLUMNS
        end = SIGNAL_BUS_Y if signal else REFERENCE_BUS_Y
        sheet.box(TOPMETAL2, centre - TOP_WIDTH / 2, end - TOP_WIDTH / 2, centre + TOP_WIDTH / 2, y0 + 3.0)
        if signal:
            sheet.square(TOPVIA2, centre, end, 0.9)

    # inn bus on TopMetal1 and inp bus on TopMetal2
    left = unit_origin(SIGNAL_COLUMNS[0] + 1, 0)[0] + UNIT / 2 - TOP_WIDTH / 2
    right = unit_origin(SIGNAL_COLUMNS[-1] + 1, 0)[0] + UNIT / 2 + TOP_WIDTH / 2
    sheet.box(TOPMETAL1, left, SIGNAL_BUS_Y - TOP_WIDTH / 2, right, SIGNAL_BUS_Y + TOP_WIDTH / 2)
    left = unit_origin(REFERENCE_COLUMNS[0] + 1, 0)[0] + UNIT / 2 - TOP_WIDTH / 2
    right = unit_origin(REFERENCE_COLUMNS[-1] + 1, 0)[0] + UNIT / 2 + TOP_WIDTH / 2
    sheet.box(TOPMETAL2, left, REFERENCE_BUS_Y - TOP_WIDTH / 2, right, REFERENCE_BUS_Y + TOP_WIDTH / 2)

    x1, y1 = unit_origin(COLUMNS + 1, ROWS + 1)
    return -PLATE, -PLATE_BELOW, x1 + UNIT + PLATE, y1 + UNIT + PLATE


def top_stack(sheet, x, y):
    """From a TopMetal1 line down to Metal3 at one point."""
    sheet.square(TOPVIA1, x, y, 0.42)
    for layer in (METAL5, METAL4, METAL3):
        sheet.square(layer, x, y, 1.0)
    for dx in (-0.25, 0.25):
        for dy in (-0.25, 0.25):
            sheet.square(VIA4, x + dx, y + dy, VIA)
            sheet.square(VIA3, x + dx, y + dy, VIA)


# SWITCHES

def transistor(frame, x, width, length, gate_line, lower_net, upper_net, nets, pmos):
    """One hv MOS with its width upwards. The in terminal runs down to its line below the devices,
    every other terminal up to its bus, and the gate down to its control line."""
    top = DEVICE_TOP
    bottom = top - width
    gate = x + SIDE
    right = gate + length
    frame.box(ACTIV, x, bottom, right + SIDE, top)
    if pmos:
        frame.box(PSD, x - 0.45, bottom - 0.45, right + SIDE + 0.45, top + 0.45)
    frame.box(POLY, gate, LOWER[gate_line] - 0.15, right, top + 0.18)
    gate_x = gate + length / 2
    frame.square(column.CONT, gate_x, LOWER[gate_line], CUT)
    frame.box(METAL1, gate_x - 0.155, LOWER[gate_line] - 0.15, gate_x + 0.155, LOWER[gate_line] + 0.15)
    frame.square(VIA1, gate_x, LOWER[gate_line], VIA)

    for terminal, centre in ((lower_net, x + 0.15), (upper_net, right + 0.19)):
        frame.contacts_y(centre, bottom + 0.07, top - 0.07)
        if terminal == "in":
            end = LOWER["in"]
            frame.box(METAL1, centre - 0.11, end - 0.15, centre + 0.11, top)
        else:
            end = bus_y(nets[terminal])
            frame.box(METAL1, centre - 0.11, bottom, centre + 0.11, end + 0.15)
        frame.square(VIA1, centre, end, VIA)
    return right + SIDE


def switches(sheet, x_channel, direction, nets):
    """Three NMOS and three PMOS switches of one side, drawn away from the channel. Returns the block's
    far end from the channel's centre."""
    frame = Frame(sheet, x_channel, direction)

    # substrate tie beside the channel
    tie = CHANNEL + 0.6
    frame.box(ACTIV, tie - 0.15, DEVICE_TOP - 6.0, tie + 0.15, DEVICE_TOP)
    frame.box(PSD, tie - 0.18, DEVICE_TOP - 6.03, tie + 0.18, DEVICE_TOP + 0.03)
    frame.contacts_y(tie, DEVICE_TOP - 5.93, DEVICE_TOP - 0.07)
    frame.box(METAL1, tie - 0.11, DEVICE_TOP - 5.98, tie + 0.11, bus_y("vss", -1) + 0.15)
    sheet.stack(frame.x(tie), bus_y("vss", -1), 1, 4)

    x = tie + 1.2
    for name, width, length, gate, lower, upper in NMOS:
        x = transistor(frame, x, width, length, gate, lower, upper, nets, pmos=False) + SWITCH_SPACE
    nmos_end = x - SWITCH_SPACE

    well_start = nmos_end + 1.4
    x = well_start + 0.62
    for name, width, length, gate, lower, upper in PMOS:
        x = transistor(frame, x, width, length, gate, lower, upper, nets, pmos=True) + SWITCH_SPACE
    pmos_end = x - SWITCH_SPACE
    in_last = pmos_end

    # n tap of the well on vdda, beyond the in line's end
    ntap = pmos_end + 1.5
    tallest = max(device[1] for device in PMOS)
    frame.box(ACTIV, ntap - 0.15, DEVICE_TOP - tallest, ntap + 0.15, DEVICE_TOP)
    frame.contacts_y(ntap, DEVICE_TOP - tallest + 0.07, DEVICE_TOP - 0.07)
    frame.box(METAL1, ntap - 0.11, LOWER["vdda"] - 0.15, ntap + 0.11, DEVICE_TOP)
    frame.square(VIA1, ntap, LOWER["vdda"], VIA)
    frame.box(NWELL, well_start, DEVICE_TOP - tallest - 0.62, ntap + 0.77, DEVICE_TOP + 0.62)
    frame.box(THICKOX, tie - 1.0, DEVICE_TOP - tallest - 1.0, ntap + 1.2, DEVICE_TOP + 1.0)

    # in line below the devices, from its drop in the channel
    frame.box(METAL2, DROP - 0.3, LOWER["in"] - 0.2, in_last, LOWER["in"] + 0.2)
    frame.square(VIA2, DROP, LOWER["in"], VIA)
    return ntap + 1.2


def draw_switches(sheet, x_centre, left):
    """Both sides' switches, mirrored about the channel, with the lines they share."""
    signal_end = switches(sheet, x_centre, -1, SIGNAL_NETS)
    reference_end = switches(sheet, x_centre, 1, REFERENCE_NETS)

    # control lines and vdda, which cross the channel on Metal1 under a vss plate
    west, east = x_centre - signal_end, x_centre + reference_end
    for name in ("az", "azb", "gain", "gainb", "vdda"):
        y = LOWER[name]
        sheet.box(METAL2, left, y - 0.2, x_centre - CHANNEL + 0.5, y + 0.2)
        sheet.box(METAL2, x_centre + CHANNEL - 0.5, y - 0.2, east, y + 0.2)
        sheet.box(METAL1, x_centre - CHANNEL, y - 0.15, x_centre + CHANNEL, y + 0.15)
        for x in (x_centre - CHANNEL + 0.2, x_centre + CHANNEL - 0.2):
            sheet.square(VIA1, x, y, VIA)
        sheet.label(METAL2, name, left + 0.3, y)
    shield_low, shield_high = LOWER["vdda"] - 0.6, LOWER["vss_shield"] + 0.2
    sheet.box(METAL2, x_centre - CHANNEL + 1.0, shield_low, x_centre + CHANNEL - 1.0, shield_high)
    sheet.box(METAL2, west, LOWER["vss_shield"] - 0.2, east, LOWER["vss_shield"] + 0.2)
    return west, east


def draw_buses(sheet, left, right):
    for index, name in enumerate(BUS_NAMES):
        y = BUS_TOP - index
        sheet.box(METAL2, left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
        if name != "vss" and not name.startswith("extra"):
            sheet.label(METAL2, name, left + 0.3, y)


def drops(sheet, x_centre, pins):
    """inn from its TopMetal1 bus and inp from its TopMetal2 bus, down the channel to Metal3 and into the
    OTA's pads between vss lines."""
    pad_y = pins["inn"][1]
    ota_top = pad_y + 0.4
    jog, vss_jog = ota_top + 2.0, ota_top + 1.0
    low = LOWER["in"] - 1.0
    sheet.box(TOPMETAL1, x_centre - DROP - TOP_WIDTH / 2, low, x_centre - DROP + TOP_WIDTH / 2, SIGNAL_BUS_Y)
    sheet.square(TOPVIA2, x_centre + DROP, REFERENCE_BUS_Y, 0.9)
    sheet.box(TOPMETAL1, x_centre + DROP - TOP_WIDTH / 2, low, x_centre + DROP + TOP_WIDTH / 2, REFERENCE_BUS_Y + TOP_WIDTH / 2)

    for sign, net in ((-1, "inn"), (1, "inp")):
        x, pin = x_centre + sign * DROP, pins[net][0]
        top_stack(sheet, x, LOWER["in"])
        sheet.box(METAL3, x - 0.3, jog - 0.3, x + 0.3, LOWER["in"])
        sheet.box(METAL3, x - 0.3, jog - 0.3, pin + 0.3, jog + 0.3)
        sheet.box(METAL3, pin - 0.3, pad_y, pin + 0.3, jog + 0.3)

        # vss beside it, into the OTA's vss pad of that side
        outer = x_centre + sign * 3.8
        vss_pad = min(pins["vss_all"], key=lambda pad: abs(pad[0] - pin - sign * 1.4))
        sheet.box(METAL3, outer - 0.3, vss_jog - 0.3, outer + 0.3, LOWER["in"] + 0.5)
        sheet.box(METAL3, outer - 0.3, vss_jog - 0.3, vss_pad[0] + 0.3, vss_jog + 0.3)
        sheet.box(METAL3, vss_pad[0] - 0.3, pad_y, vss_pad[0] + 0.3, vss_jog + 0.3)
        sheet.square(VIA3, vss_pad[0], pad_y, VIA)
        for y in (LOWER["vss_shield"], LOWER["vdda"] - 0.3):
            sheet.square(VIA2, outer, y, VIA)
        sheet.square(VIA3, outer, LOWER["in"] + 0.2, VIA)

    # vss between the two drops, down to the shield plate
    sheet.box(METAL3, x_centre - 0.3, jog + 0.7, x_centre + 0.3, LOWER["in"] + 0.5)
    for y in (LOWER["vss_shield"], LOWER["vdda"] - 0.3):
        sheet.square(VIA2, x_centre, y, VIA)
    sheet.square(VIA3, x_centre, LOWER["in"] + 0.2, VIA)
    return [(x_centre - DROP, LOWER["in"]), (x_centre + DROP, LOWER["in"])]


def plane(sheet, box, holes, gaps):
    """Metal4 on vss over the whole cell, with a hole around every via that is not vss. The plane is cut
    into bands at the gaps and joined at its left edge, since Metal4 over 30 um wide needs slits."""
    x0, y0, x1, y1 = box
    cut = [gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2)) for x, y, size in holes]
    cut += [gdstk.rectangle((x0 + 3.0, y - 0.5), (x1, y + 0.5)) for y in gaps]
    shapes = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), cut, "not", layer=METAL4[0], datatype=METAL4[1])
    sheet.cell.add(*shapes)
    sheet.label(METAL4, "vss", x0 + 0.5, y0 + 0.5)


def place_ota(sheet, x_centre, top):
    """The OTA with its inn and inp pads centred under the channel and its top edge at top. Returns its
    pins and the Metal4 pads that the vss plane must clear."""
    trial = column.Sheet("ota_trial")
    placed = ota.draw(trial, 0.0, 0.0)
    x0, y0, x1, y1 = placed["box"]
    middle = (placed["pins"]["inn"][0] + placed["pins"]["inp"][0]) / 2
    dx, dy = column.snap(x_centre - middle), column.snap(top - y1)
    placed = ota.draw(sheet, dx, dy)
    pins = dict(placed["pins"])
    pins["vss_all"] = placed["vss"]
    pads = [((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2 + dx, (p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 + dy)
            for p in trial.cell.polygons if (p.layer, p.datatype) == METAL4]
    return pins, pads


def draw():
    sheet = column.Sheet("amplifier")
    x0, y0, x1, y1 = array(sheet)
    x_centre = (x0 + x1) / 2
    left, right = x0 - 6.0, x1 + 2.0
    draw_buses(sheet, left, right)
    _, east = draw_switches(sheet, x_centre, left)

    # OTA
    ota_top = LOWER["vdda"] - OTA_GAP
    pins, ota_pads = place_ota(sheet, x_centre, ota_top)
    stacks = drops(sheet, x_centre, pins)
    for name in ("vbp", "vbpc"):
        sheet.label(METAL3, name, *pins[name])

    # vdda up to its line, out up to its bus
    x, y = pins["vdda"]
    sheet.box(METAL3, x - 0.3, y, x + 0.3, LOWER["vdda"] + 0.3)
    sheet.square(VIA2, x, LOWER["vdda"], VIA)
    sheet.box(METAL2, east - 0.5, LOWER["vdda"] - 0.2, x + 0.3, LOWER["vdda"] + 0.2)
    x, y = pins["out"]
    sheet.box(METAL3, x - 0.3, y, x + 0.3, bus_y("out") + 0.3)
    sheet.square(VIA2, x, bus_y("out"), VIA)

    # vss buses onto the plane at both ends
    for index, name in enumerate(BUS_NAMES):
        if name == "vss":
            for x in (left + 1.0, right - 1.0):
                sheet.stack(x, BUS_TOP - index, 2, 4)

    holes = [(x, y, 1.3) for x, y in unit_stacks()] + [(x, y, 1.8) for x, y in stacks] + [(x, y, 1.3) for x, y in ota_pads]
    # gaps under the middle of each row of units, and one through the switches
    gaps = [unit_origin(0, r)[1] + UNIT / 2 for r in range(ROWS + 2)] + [DEVICE_TOP - 6.5]
    plane(sheet, (left, ota_top - 1.0, right, y1), holes, gaps)
    return sheet.cell


def main():
    column.write(draw(), __file__, "amplifier: capacitor array, switches and OTA", (5.0, 6.2),
                 [NWELL, ACTIV, PSD, POLY, METAL1, METAL2, METAL3, METAL4, MIM, TOPMETAL1, TOPMETAL2])


if __name__ == "__main__":
    main()
