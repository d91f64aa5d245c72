# ==============================================================================
# core.py : drawn cells of the huiret column slice
# ==============================================================================

import os

import pya

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "activ":     (1, 0),
    "gatpoly":   (5, 0),
    "cont":      (6, 0),
    "metal1":    (8, 0),
    "metal1_tx": (8, 25),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "metal2_tx": (10, 25),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "metal3_tx": (30, 25),
    "nwell":     (31, 0),
}

CUT      = {"cont": 0.16, "via1": 0.19, "via2": 0.19}
BELOW    = {"via1": "metal1", "via2": "metal2"}
ABOVE    = {"via1": "metal2", "via2": "metal3"}
SIDE     = {"metal1": 0.01, "metal2": 0.005, "metal3": 0.005}
ENDCAP   = 0.05
POLY_PAD = 0.30

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def enclose(cell, layer, x, y, size, horizontal):
    side, cap = SIDE[layer] + size / 2, ENDCAP + size / 2
    if horizontal:
        rect(cell, layer, x - cap, y - side, x + cap, y + side)
    else:
        rect(cell, layer, x - side, y - cap, x + side, y + cap)


def via(cell, kind, x, y, lower="v", upper="v"):
    """One cut with the least enclosure, endcaps along "v" or "h"."""
    size = CUT[kind]
    square(cell, kind, x, y, size)
    enclose(cell, BELOW[kind], x, y, size, lower == "h")
    enclose(cell, ABOVE[kind], x, y, size, upper == "h")


def gate_contact(cell, x, y):
    square(cell, "gatpoly", x, y, POLY_PAD)
    square(cell, "cont", x, y, CUT["cont"])
    rect(cell, "metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def label(cell, layer, text, x, y):
    cell.shapes(LAYER[layer]).insert(pya.DText(text, pya.DTrans(x, y)))


def device(cell, kind, width, x, y):
    pcell = layout.create_cell(kind, "SG13_dev", {"w": width, "l": "0.13u", "ng": "1"})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


# ------------------------------------------------------------------------------
# Bitcell floorplan
# ------------------------------------------------------------------------------

# Each half holds one node of each same-value pair, so a and c (and b and d)
# sit in different halves. The nearest diffusions of a and c are 2.26 um
# apart, as are those of b and d, both in the n-channel row. Word lines run
# in x on Metal3, bit lines in y on Metal2, and rows mirror about the rails.

CELL_W  = 5.34
CELL_H  = 3.66
HALF_A  = 0.675
HALF_C  = HALF_A + 2.67
N_ROW   = 0.90
P_ROW   = N_ROW + 1.88
LEVELS  = [N_ROW + 0.625 + 0.48 * step for step in range(3)]
X_LINE  = (-0.10, 0.12)
Y_LINE  = (1.20, 1.42)
TAP_H   = 0.32

# ------------------------------------------------------------------------------
# Bitcell half
# ------------------------------------------------------------------------------


def bitcell_half(cell, x0):
    """Devices and local wiring of nodes X (a or c) and Y (b or d).

    Gates: n_X by Y and p_Y by X inside the half, n_Y and p_X from the other half
    on Metal2 islands. The two islands share the middle level.
    """
    low, middle, high = LEVELS
    device(cell, "nmos", "0.15u", x0 - 0.57, N_ROW)
    device(cell, "nmos", "0.3u",  x0,        N_ROW)
    device(cell, "nmos", "0.3u",  x0 + 0.51, N_ROW)
    device(cell, "nmos", "0.15u", x0 + 1.02, N_ROW)
    device(cell, "pmos", "0.15u", x0 - 0.03, P_ROW)
    device(cell, "pmos", "0.15u", x0 + 0.54, P_ROW)

    # node lines
    rect(cell, "metal1", x0 + X_LINE[0], N_ROW, x0 + X_LINE[1], P_ROW + 0.3)
    rect(cell, "metal1", x0 + Y_LINE[0], N_ROW, x0 + Y_LINE[1], P_ROW + 0.3)

    # access gates down to the word-line poly
    for gate in (-0.20, 1.39):
        rect(cell, "gatpoly", x0 + gate, N_ROW - 0.49, x0 + gate + 0.13, N_ROW)

    # n_X gate to node Y
    level = low
    rect(cell, "gatpoly", x0 + 0.34, N_ROW + 0.3, x0 + 0.47, level)
    gate_contact(cell, x0 + 0.405, level)
    rect(cell, "metal1", x0 + 0.30, level - 0.13, x0 + Y_LINE[1], level + 0.13)

    # n_Y gate island
    level = middle
    rect(cell, "gatpoly", x0 + 0.85, N_ROW + 0.3, x0 + 0.98, level)
    gate_contact(cell, x0 + 0.915, level)
    rect(cell, "metal1", x0 + 0.75, level - 0.17, x0 + 1.02, level + 0.17)
    via(cell, "via1", x0 + 0.915, level)

    # p_X gate island
    level = middle
    rect(cell, "gatpoly", x0 + 0.34, level, x0 + 0.47, P_ROW)
    gate_contact(cell, x0 + 0.405, level)
    rect(cell, "metal1", x0 + 0.30, level - 0.17, x0 + 0.57, level + 0.17)
    via(cell, "via1", x0 + 0.465, level)

    # p_Y gate to node X; the pad sits left of the gate to clear the Y line
    level = high
    rect(cell, "gatpoly", x0 + 0.91, level, x0 + 1.04, P_ROW)
    rect(cell, "gatpoly", x0 + 0.66, level - 0.15, x0 + 1.04, level + 0.15)
    gate_contact(cell, x0 + 0.81, level)
    rect(cell, "metal1", x0 + X_LINE[0], level - 0.13, x0 + 0.89, level + 0.13)

    # rails
    rect(cell, "metal1", x0 + 0.58, 0, x0 + 0.74, N_ROW)
    rect(cell, "metal1", x0 + 0.61, P_ROW + 0.2, x0 + 0.77, CELL_H)

    # bit-line contacts
    for pad in (-0.42, 1.74):
        rect(cell, "metal1", x0 + pad - 0.105, N_ROW - 0.15, x0 + pad + 0.105, N_ROW + 0.3)
        via(cell, "via1", x0 + pad, N_ROW + 0.15)


def wire(cell, points):
    """Metal2 path of 0.2 um through points, with a Via1 at each end."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, "metal2", min(x1, x2) - 0.1, min(y1, y2) - 0.1, max(x1, x2) + 0.1, max(y1, y2) + 0.1)
    for x, y in (points[0], points[-1]):
        via(cell, "via1", x, y)


# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------


def draw_bitcell():
    cell = layout.create_cell("bitcell")
    low, middle, high = LEVELS
    bitcell_half(cell, HALF_A)
    bitcell_half(cell, HALF_C)

    # cross-coupling between halves
    # Node d runs over the p-channel row to clear the islands at the middle level.
    over_p = P_ROW + 0.16
    wire(cell, [(HALF_A + 0.01, low), (HALF_C + 0.915, low), (HALF_C + 0.915, middle)])
    wire(cell, [(HALF_A + 1.31, high), (HALF_C + 0.465, high), (HALF_C + 0.465, middle)])
    wire(cell, [(HALF_A + 0.915, middle), (HALF_C + 0.01, middle)])
    wire(cell, [(HALF_A + 0.465, middle), (HALF_A + 0.465, over_p), (HALF_C + 1.31, over_p)])

    # bit lines
    # The inner bl and blb contacts reach the edge lines through Metal3 straps.
    bl_x, blb_x = HALF_A - 0.42, HALF_C + 1.74
    rect(cell, "metal2", bl_x - 0.1, 0, bl_x + 0.1, CELL_H)
    rect(cell, "metal2", blb_x - 0.1, 0, blb_x + 0.1, CELL_H)
    rect(cell, "metal2", HALF_A + 1.64, N_ROW - 0.43, HALF_A + 1.84, N_ROW + 0.30)
    rect(cell, "metal2", HALF_C - 0.52, N_ROW - 0.45, HALF_C - 0.32, N_ROW + 0.295)
    for x in (bl_x, HALF_C - 0.42):
        via(cell, "via2", x, N_ROW + 0.15, upper="h")
    for x in (HALF_A + 1.74, blb_x):
        via(cell, "via2", x, N_ROW - 0.28, upper="h")
    rect(cell, "metal3", bl_x - 0.145, N_ROW + 0.05, HALF_C - 0.275, N_ROW + 0.25)
    rect(cell, "metal3", HALF_A + 1.595, N_ROW - 0.38, blb_x + 0.145, N_ROW - 0.18)

    # word line
    # A poly strip under the n-channel row joins the access gates, with one
    # stack up to Metal3.
    stack_x, stack_y = HALF_A + 1.28, N_ROW - 0.44
    rect(cell, "gatpoly", 0, N_ROW - 0.49, CELL_W, N_ROW - 0.36)
    square(cell, "gatpoly", stack_x, stack_y, POLY_PAD)
    square(cell, "cont", stack_x, stack_y, CUT["cont"])
    rect(cell, "metal1", stack_x - 0.16, stack_y - 0.145, stack_x + 0.16, stack_y + 0.145)
    via(cell, "via1", stack_x, stack_y)
    rect(cell, "metal2", stack_x - 0.15, N_ROW - 0.79, stack_x + 0.15, stack_y + 0.145)
    via(cell, "via2", stack_x, N_ROW - 0.69, upper="h")
    rect(cell, "metal3", 0, N_ROW - 0.79, CELL_W, N_ROW - 0.59)

    # substrate tie under vss
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{CELL_W}u", "l": f"{TAP_H}u"})
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(0, -TAP_H / 2)))
    rect(cell, "metal1", 0, -0.10, CELL_W, 0.10)

    # well tie under vdd
    # Drawn by hand, because ntap1 adds nBuLay that a strip this narrow breaks
    # (NBL.a). The tie stops 0.25 um short of the cell sides for NW.e.
    rect(cell, "nwell", 0, P_ROW - 0.40, CELL_W, CELL_H + 0.40)
    rect(cell, "activ", 0.25, CELL_H - TAP_H / 2, CELL_W - 0.25, CELL_H + TAP_H / 2)
    for step in range(int((CELL_W - 1.0) / 0.5) + 1):
        square(cell, "cont", 0.5 + 0.5 * step, CELL_H, CUT["cont"])
    rect(cell, "metal1", 0, CELL_H - 0.15, CELL_W, CELL_H + 0.15)

    # ports
    label(cell, "metal2_tx", "bl",  bl_x, CELL_H / 2)
    label(cell, "metal2_tx", "blb", blb_x, CELL_H / 2)
    label(cell, "metal3_tx", "wl",  CELL_W / 2, N_ROW - 0.69)
    label(cell, "metal1_tx", "a",   HALF_A + 0.01, N_ROW + 0.40)
    label(cell, "metal1_tx", "c",   HALF_C + 0.01, N_ROW + 0.40)
    label(cell, "metal1_tx", "vdd", CELL_W / 2, CELL_H)
    label(cell, "metal1_tx", "vss", CELL_W / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Bitcell tile
# ------------------------------------------------------------------------------


def draw_bitcell_tile(bitcell):
    cell = layout.create_cell("bitcell_tile")
    for column in range(2):
        x = column * CELL_W
        cell.insert(pya.DCellInstArray(bitcell.cell_index(), pya.DTrans(x, 0)))
        cell.insert(pya.DCellInstArray(bitcell.cell_index(), pya.DTrans(pya.DTrans.M0, x, 2 * CELL_H)))
        label(cell, "metal2_tx", f"bl{column}",  x + HALF_A - 0.42, CELL_H / 2)
        label(cell, "metal2_tx", f"blb{column}", x + HALF_C + 1.74, CELL_H / 2)
    label(cell, "metal3_tx", "wl0", CELL_W, N_ROW - 0.69)
    label(cell, "metal3_tx", "wl1", CELL_W, 2 * CELL_H - N_ROW + 0.69)
    label(cell, "metal1_tx", "vdd", CELL_W, CELL_H)
    label(cell, "metal1_tx", "vss", CELL_W, 0)
    label(cell, "metal1_tx", "vss", CELL_W, 2 * CELL_H)
    return cell


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def write(top, folder):
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    options.set_format_from_filename(f"{top.name}.gds")
    layout.write(os.path.join(folder, f"{top.name}.gds"), options)


folder = globals().get("out", "build/gds")
os.makedirs(folder, exist_ok=True)
bitcell = draw_bitcell()
tile = draw_bitcell_tile(bitcell)
write(bitcell, folder)
write(tile, folder)
