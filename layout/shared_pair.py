import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import column  # noqa: E402
from column import (ACTIV, COL_Y, LINE_START, METAL1, METAL2, METAL3, METAL4, NBULAY, NWELL, PIX_Y, POLY,  # noqa: E402
                    PSD, RESET_X, RING, RING_LEFT, RST_Y, SEL_Y, SUBTAP_X, TAP_Y, THICKOX, VIA, VIA1, VIA3, VSS_Y)

LINES = ["col", "vss", "vrst"]

# POCKETS
POCKET = 3.0  # pocket pitch along the column
ORDER = ["a", "b", "reset", "c", "d"]  # pockets of one shared pixel, bottom up
HEIGHT = len(ORDER) * POCKET
SN_RISE = 1.34  # sn leaves the reset's pocket on Metal2 this far above its contact row


def shared_pixel(sheet, y, index):
    """Four transfer switches and the reset, each in its own pocket, with the follower and select beside
    the reset. Every pocket holds the 3T reset's drawing: sn on the left contact, and on the right the
    smallest contacted diffusion (pdX, or vrst for the reset)."""
    pockets = {name: y + k * POCKET for k, name in enumerate(ORDER)}
    gates = {name: column.reset(sheet, pocket) for name, pocket in pockets.items()}

    # GATES AND PHOTODIODE SIDES
    for name, pocket in pockets.items():
        gate_x, right_x = gates[name]
        port = f"rst{index}" if name == "reset" else f"tx{name}{index}"
        sheet.box(METAL2, 0, pocket + RST_Y - 0.1, gate_x + 0.15, pocket + RST_Y + 0.1)
        sheet.label(METAL2, port, 0.1, pocket + RST_Y)
        if name != "reset":
            sheet.box(METAL2, right_x - 0.15, pocket + PIX_Y - 0.1, right_x + 0.65, pocket + PIX_Y + 0.1)
            sheet.label(METAL2, f"pd{name}{index}", right_x + 0.4, pocket + PIX_Y)

    # SN
    # One Metal1 line over the left contacts of all five pockets, up to Metal2 in the NWell above the reset
    sn_x = RESET_X + 0.15
    sheet.box(METAL1, sn_x - 0.11, pockets["a"] + PIX_Y - 0.15, sn_x + 0.11, pockets["d"] + PIX_Y + 0.15)
    sn_y = pockets["reset"] + PIX_Y + SN_RISE
    sheet.square(VIA1, sn_x, sn_y, VIA)

    # FOLLOWER AND SELECT
    # Drawn as in the 3T pixel, placed so that the follower's gate strap sits on the sn run
    base = sn_y - PIX_Y
    strap, col_x = column.follower(sheet, base)
    sel_x, vss_x = column.select(sheet, base)
    sheet.box(METAL2, sn_x - 0.15, sn_y - 0.1, strap + 0.15, sn_y + 0.1)
    sheet.box(METAL2, sel_x - 0.15, base + SEL_Y - 0.1, LINE_START - 0.4, base + SEL_Y + 0.1)
    sheet.label(METAL2, f"sel{index}", LINE_START - 0.6, base + SEL_Y)

    # LINES
    column.to_line(sheet, col_x, base + COL_Y, LINES.index("col"))
    column.to_line(sheet, vss_x, base + VSS_Y, LINES.index("vss"))
    column.to_line(sheet, gates["reset"][1], pockets["reset"] + PIX_Y, LINES.index("vrst"))


def draw():
    sheet = column.Sheet("shared_pair")
    pixels = 2
    for index in range(pixels):
        shared_pixel(sheet, index * HEIGHT, index)

    # ISOLATED WELL
    pockets = pixels * len(ORDER)
    bottom = TAP_Y[0] - 0.62
    top = (pockets - 1) * POCKET + TAP_Y[1] + 0.62
    tie = column.isolated_well(sheet, bottom, top, pockets, pitch=POCKET)
    low = -3.0
    sheet.box(METAL1, tie - 0.23, low, tie + 0.23, top + 0.35)
    sheet.label(METAL1, "vpw", tie, low + 0.2)

    # METAL3 LINES AND SHIELD
    height = top + RING
    for index, name in enumerate(LINES):
        left, right = column.line_x(index)
        sheet.box(METAL3, left, low, right, height)
        sheet.label(METAL3, name, (left + right) / 2, low + 0.2)
    sheet.box(THICKOX, RING_LEFT, bottom - RING, SUBTAP_X + 1.0, top + RING)
    vss_left, vss_right = column.line_x(LINES.index("vss"))
    sheet.box(METAL4, RING_LEFT, 0, vss_right, height)
    for index in range(pixels):
        sheet.via(VIA3, (vss_left + vss_right) / 2, index * HEIGHT + 0.5)
    return sheet.cell


def main():
    column.write(draw(), __file__, "shared_pair: two shared pixels", (4.0, 5.6),
                 [NWELL, NBULAY, ACTIV, PSD, POLY, METAL1, METAL2, METAL3, METAL4])


if __name__ == "__main__":
    main()
