# ==============================================================================
# core.py : drawn cells of the huiret column slice
# ==============================================================================

import os

import pya

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "activ":    (1, 0),
    "gatpoly":  (5, 0),
    "cont":     (6, 0),
    "metal1":   (8, 0),
    "via1":     (19, 0),
    "metal2":   (10, 0),
    "via2":     (29, 0),
    "metal3":   (30, 0),
    "nwell":    (31, 0),
    "psd":      (14, 0),
    "m1_pin":   (8, 2),
    "m2_pin":   (10, 2),
    "m3_pin":   (30, 2),
    "m1_text":  (8, 25),
    "m2_text":  (10, 25),
    "m3_text":  (30, 25),
}

PCELL_LIBRARY = "SG13_dev"

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(index).insert(box)


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, bottom, top):
    """Vias from one metal to another at a point, with the landing pads each layer needs."""
    if bottom == "metal1":
        rect(cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        square(cell, "via1", x, y, 0.19)
    rect(cell, "metal2", x - 0.145, y - 0.11, x + 0.145, y + 0.11)
    if top == "metal3":
        square(cell, "via2", x, y, 0.19)
        rect(cell, "metal3", x - 0.11, y - 0.145, x + 0.11, y + 0.145)


def gate_contact(cell, fingers, edge, side=1):
    """Poly bar joining the fingers beyond one edge of the active, one contact a finger, and its Metal1 bar.

    Fingers are (left, right, end) with end the finger's end on that side; side is 1 above the active and
    -1 below it. Returns the Metal1 bar as (x1, y1, x2, y2)."""
    near, far = edge + side * 0.18, edge + side * 0.48
    contact_near, contact_far = edge + side * 0.25, edge + side * 0.41
    centres = [(left + right) / 2 for left, right, _ in fingers]
    for left, right, end in fingers:
        rect(cell, "gatpoly", left, end - side * 0.05, right, near + side * 0.05)
    rect(cell, "gatpoly", centres[0] - 0.15, near, centres[-1] + 0.15, far)
    for x in centres:
        rect(cell, "cont", x - 0.08, contact_near, x + 0.08, contact_far)
    bar = (centres[0] - 0.13, min(contact_near, contact_far), centres[-1] + 0.13, max(contact_near, contact_far))
    rect(cell, "metal1", *bar)
    return bar


def label(cell, layer, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[layer + "_text"])).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


# ------------------------------------------------------------------------------
# PCells
# ------------------------------------------------------------------------------

class Footprint:
    """A PCell variant and the shapes that wiring lands on, in um from its own origin."""

    def __init__(self, layout, name, params):
        self.cell = layout.create_cell(name, PCELL_LIBRARY, params)
        if self.cell is None:
            raise RuntimeError(f"{PCELL_LIBRARY} has no PCell {name}")
        self.active = self._boxes(layout, "activ")
        self.box = self.active[0]
        for box in self.active[1:]:
            self.box = self.box + box
        self.fingers = sorted({(box.left, box.right, box.bottom, box.top) for box in self._boxes(layout, "gatpoly")})
        self.strips = sorted({(box.left, box.right, box.bottom, box.top) for box in self._boxes(layout, "metal1")})

    def _boxes(self, layout, layer):
        index = layout.layer(*LAYERS[layer])
        return [shape.dbbox() for shape in self.cell.shapes(index).each()]


FOOTPRINTS = {}


def footprint(layout, name, params):
    key = (id(layout), name, tuple(sorted(params.items())))
    if key not in FOOTPRINTS:
        FOOTPRINTS[key] = Footprint(layout, name, params)
    return FOOTPRINTS[key]


# ------------------------------------------------------------------------------
# Bitcell helpers
# ------------------------------------------------------------------------------

CUT      = {"cont": 0.16, "via1": 0.19, "via2": 0.19}
BELOW    = {"via1": "metal1", "via2": "metal2"}
ABOVE    = {"via1": "metal2", "via2": "metal3"}
SIDE     = {"metal1": 0.01, "metal2": 0.005, "metal3": 0.005}
ENDCAP   = 0.05
POLY_PAD = 0.30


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


def gate_pad(cell, x, y):
    square(cell, "gatpoly", x, y, POLY_PAD)
    square(cell, "cont", x, y, CUT["cont"])
    rect(cell, "metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def device(cell, kind, width, x, y):
    pcell = footprint(cell.layout(), kind, {"w": width, "l": "0.13u", "ng": "1"}).cell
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
    gate_pad(cell, x0 + 0.405, level)
    rect(cell, "metal1", x0 + 0.30, level - 0.13, x0 + Y_LINE[1], level + 0.13)

    # n_Y gate island
    level = middle
    rect(cell, "gatpoly", x0 + 0.85, N_ROW + 0.3, x0 + 0.98, level)
    gate_pad(cell, x0 + 0.915, level)
    rect(cell, "metal1", x0 + 0.75, level - 0.17, x0 + 1.02, level + 0.17)
    via(cell, "via1", x0 + 0.915, level)

    # p_X gate island
    level = middle
    rect(cell, "gatpoly", x0 + 0.34, level, x0 + 0.47, P_ROW)
    gate_pad(cell, x0 + 0.405, level)
    rect(cell, "metal1", x0 + 0.30, level - 0.17, x0 + 0.57, level + 0.17)
    via(cell, "via1", x0 + 0.465, level)

    # p_Y gate to node X; the pad sits left of the gate to clear the Y line
    level = high
    rect(cell, "gatpoly", x0 + 0.91, level, x0 + 1.04, P_ROW)
    rect(cell, "gatpoly", x0 + 0.66, level - 0.15, x0 + 1.04, level + 0.15)
    gate_pad(cell, x0 + 0.81, level)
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


def draw_bitcell(layout):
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
    tap = layout.create_cell("ptap1", PCELL_LIBRARY, {"w": f"{CELL_W}u", "l": f"{TAP_H}u"})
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
    label(cell, "m2", "bl",  bl_x, CELL_H / 2)
    label(cell, "m2", "blb", blb_x, CELL_H / 2)
    label(cell, "m3", "wl",  CELL_W / 2, N_ROW - 0.69)
    label(cell, "m1", "a",   HALF_A + 0.01, N_ROW + 0.40)
    label(cell, "m1", "c",   HALF_C + 0.01, N_ROW + 0.40)
    label(cell, "m1", "vdd", CELL_W / 2, CELL_H)
    label(cell, "m1", "vss", CELL_W / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Bitcell tile
# ------------------------------------------------------------------------------


def draw_bitcell_tile(layout, bitcell):
    cell = layout.create_cell("bitcell_tile")
    for column in range(2):
        x = column * CELL_W
        cell.insert(pya.DCellInstArray(bitcell.cell_index(), pya.DTrans(x, 0)))
        cell.insert(pya.DCellInstArray(bitcell.cell_index(), pya.DTrans(pya.DTrans.M0, x, 2 * CELL_H)))
        label(cell, "m2", f"bl{column}",  x + HALF_A - 0.42, CELL_H / 2)
        label(cell, "m2", f"blb{column}", x + HALF_C + 1.74, CELL_H / 2)
    label(cell, "m3", "wl0", CELL_W, N_ROW - 0.69)
    label(cell, "m3", "wl1", CELL_W, 2 * CELL_H - N_ROW + 0.69)
    label(cell, "m1", "vdd", CELL_W, CELL_H)
    label(cell, "m1", "vss", CELL_W, 0)
    label(cell, "m1", "vss", CELL_W, 2 * CELL_H)
    return cell


# ------------------------------------------------------------------------------
# Sense slice netlist
# ------------------------------------------------------------------------------

# name: (kind, w, l, ng, drain, gate, source, bulk)
def sense_column(prefix, bl, blb, sel_n):
    return {
        f"{prefix}.xpre_bl":  ("p", 1.0,  0.13, 1, bl,  "pre_n", "vdd", "vdd"),
        f"{prefix}.xpre_blb": ("p", 1.0,  0.13, 1, blb, "pre_n", "vdd", "vdd"),
        f"{prefix}.xeq":      ("p", 0.5,  0.13, 1, bl,  "pre_n", blb,   "vdd"),
        f"{prefix}.xmux_p0":  ("p", 1.0,  0.26, 1, bl,  sel_n,   "inp", "vdd"),
        f"{prefix}.xmux_p1":  ("p", 1.0,  0.26, 1, bl,  sel_n,   "inp", "vdd"),
        f"{prefix}.xmux_n0":  ("p", 1.0,  0.26, 1, blb, sel_n,   "inn", "vdd"),
        f"{prefix}.xmux_n1":  ("p", 1.0,  0.26, 1, blb, sel_n,   "inn", "vdd"),
    }


def sense_trim_dac():
    devices = {}
    inverters = [
        ("xi0n", "t0_n",   "t0",   0.9, 0.45),
        ("xi0p", "t0_p",   "t0_n", 0.9, 0.45),
        ("xi1n", "t1_n",   "t1",   0.9, 0.9),
        ("xi1p", "t1_p",   "t1_n", 0.9, 0.9),
        ("xi2n", "t2_n",   "t2",   1.8, 1.8),
        ("xi2p", "t2_p",   "t2_n", 1.8, 1.8),
        ("xi3n", "t3_n",   "t3",   3.6, 3.6),
        ("xi3p", "t3_p",   "t3_n", 3.6, 3.6),
        ("xi4n", "t4_n",   "t4",   7.2, 7.2),
        ("xi4p", "t4_p",   "t4_n", 7.2, 7.2),
        ("xihn", "half_n", "half", 0.9, 0.45),
        ("xiz",  "zero",   "vdd",  0.9, 0.45),
        ("xio",  "one",    "zero", 0.9, 0.45),
    ]
    for name, output, data, pmos_width, nmos_width in inverters:
        devices[f"xdac.{name}_p"] = ("p", pmos_width, 0.2,  1, output, data, "vdd", "vdd")
        devices[f"xdac.{name}_n"] = ("n", nmos_width, 0.13, 1, output, data, "vss", "vss")
    units = [
        ("xn0", "t0_n", "ln", 1), ("xn1", "t1_n", "ln", 2), ("xn2", "t2_n", "ln", 4),
        ("xn3a", "t3_n", "ln", 4), ("xn3b", "t3_n", "ln", 4),
        ("xn4a", "t4_n", "ln", 4), ("xn4b", "t4_n", "ln", 4), ("xn4c", "t4_n", "ln", 4), ("xn4d", "t4_n", "ln", 4),
        ("xp0", "t0_p", "lp", 1), ("xp1", "t1_p", "lp", 2), ("xp2", "t2_p", "lp", 4),
        ("xp3a", "t3_p", "lp", 4), ("xp3b", "t3_p", "lp", 4),
        ("xp4a", "t4_p", "lp", 4), ("xp4b", "t4_p", "lp", 4), ("xp4c", "t4_p", "lp", 4), ("xp4d", "t4_p", "lp", 4),
        ("xfix", "zero", "lp", 1), ("xhalf", "half_n", "lp", 1),
        ("xbal0", "one", "ln", 1), ("xbal1", "one", "ln", 1),
    ]
    for name, line, gate, fingers in units:
        devices[f"xdac.{name}"] = ("p", 0.15 * fingers, 0.26, fingers, line, gate, line, line)
    return devices


def sense_strongarm():
    devices = {}
    for index in range(4):
        devices[f"xsa.xin_p{index}"] = ("n", 2.0, 0.3, 1, "sp", "inp", "tail", "vss")
        devices[f"xsa.xin_n{index}"] = ("n", 2.0, 0.3, 1, "sn", "inn", "tail", "vss")
        devices[f"xsa.xlat_np{index}"] = ("n", 2.0, 0.3, 1, "lp", "ln", "sp", "vss")
        devices[f"xsa.xlat_nn{index}"] = ("n", 2.0, 0.3, 1, "ln", "lp", "sn", "vss")
    for index in range(2):
        devices[f"xsa.xlat_pp{index}"] = ("p", 0.8, 0.2, 1, "lp", "ln", "vdd", "vdd")
        devices[f"xsa.xlat_pn{index}"] = ("p", 0.8, 0.2, 1, "ln", "lp", "vdd", "vdd")
    devices["xsa.xtail"] = ("n", 9.0, 0.13, 1, "tail", "sae", "vss", "vss")
    for node in ("lp", "ln", "sp", "sn"):
        devices[f"xsa.xrst_{node}"] = ("p", 0.5, 0.13, 1, node, "sae", "vdd", "vdd")
    return devices


def sense_sr_latch():
    return {
        "xsr.xbp_p": ("p", 1.2,  0.13, 1, "lp_b", "lp",   "vdd", "vdd"),
        "xsr.xbp_n": ("n", 0.3,  0.13, 1, "lp_b", "lp",   "vss", "vss"),
        "xsr.xbn_p": ("p", 1.2,  0.13, 1, "ln_b", "ln",   "vdd", "vdd"),
        "xsr.xbn_n": ("n", 0.3,  0.13, 1, "ln_b", "ln",   "vss", "vss"),
        "xsr.xdp_p": ("p", 1.5,  0.13, 1, "lp_d", "lp_b", "vdd", "vdd"),
        "xsr.xdp_n": ("n", 0.6,  0.13, 1, "lp_d", "lp_b", "vss", "vss"),
        "xsr.xdn_p": ("p", 1.5,  0.13, 1, "ln_d", "ln_b", "vdd", "vdd"),
        "xsr.xdn_n": ("n", 0.6,  0.13, 1, "ln_d", "ln_b", "vss", "vss"),
        "xsr.xset":  ("p", 2.0,  0.13, 1, "q",    "lp_d", "vdd", "vdd"),
        "xsr.xclr":  ("n", 1.0,  0.13, 1, "q",    "ln_b", "vss", "vss"),
        "xsr.xrst":  ("p", 2.0,  0.13, 1, "qb",   "ln_d", "vdd", "vdd"),
        "xsr.xrclr": ("n", 1.0,  0.13, 1, "qb",   "lp_b", "vss", "vss"),
        "xsr.xq_n":  ("n", 0.15, 0.3,  1, "q",    "qb",   "vss", "vss"),
        "xsr.xq_p":  ("p", 0.15, 0.3,  1, "q",    "qb",   "vdd", "vdd"),
        "xsr.xqb_n": ("n", 0.15, 0.3,  1, "qb",   "q",    "vss", "vss"),
        "xsr.xqb_p": ("p", 0.15, 0.3,  1, "qb",   "q",    "vdd", "vdd"),
    }


SENSE_PORTS = "bl0 blb0 bl1 blb1 pre_n sel0_n sel1_n sae t0 t1 t2 t3 t4 half q vdd vss".split()

SENSE_DEVICES = {
    **sense_column("xcol0", "bl0", "blb0", "sel0_n"),
    **sense_column("xcol1", "bl1", "blb1", "sel1_n"),
    **sense_strongarm(),
    **sense_trim_dac(),
    **sense_sr_latch(),
}

# ------------------------------------------------------------------------------
# Sense slice floorplan
# ------------------------------------------------------------------------------

# Rows from the bottom up. Each row is a list of groups (well net, items);
# "tap" is a ptap1 to vss in an NMOS row and an ntap1 to the well net in a
# PMOS group, "-" an empty place, a number extra space in um (it stands for a
# tap and a well gap where the other half of the DAC has them), and a
# trailing "~" on a device swaps its source and drain strips so that mirrored
# halves mirror their nets. A flipped row is drawn upside down and shares its
# gate channel with the row below; with as many places, the two rows share
# columns too, so that gates of one net meet in the channel. The SR latch sits
# between the DAC and the latch pair and the input pair beside the mux, so
# that lp, ln, inp and inn span as few rows as the nets allow.
SENSE_ROWS = [
    ("inv_n", [(None, ["tap", "xdac.xi4p_n", "xdac.xi3p_n", "xdac.xi2p_n", "xdac.xi1p_n", "xdac.xi0p_n",
                       "xdac.xiz_n", "xdac.xihn_n", "xdac.xio_n",
                       "xdac.xi0n_n", "xdac.xi1n_n", "xdac.xi2n_n", "xdac.xi3n_n", "xdac.xi4n_n", "tap"])]),
    ("inv_p", [("vdd", ["tap", "xdac.xi4p_p", "xdac.xi3p_p", "xdac.xi2p_p", "xdac.xi1p_p", "xdac.xi0p_p",
                        "xdac.xiz_p", "xdac.xihn_p", "xdac.xio_p",
                        "xdac.xi0n_p", "xdac.xi1n_p", "xdac.xi2n_p", "xdac.xi3n_p", "xdac.xi4n_p", "tap"])], "flip"),
    ("dac_d", [("half_n", ["tap", "xdac.xhalf"]), ("zero", ["tap", "xdac.xfix"]),
               ("one", ["xdac.xbal0", 3.6, "xdac.xbal1", "tap"])]),
    ("dac_c", [("t1_p", ["tap", "xdac.xp1"]), ("t0_p", ["tap", "xdac.xp0"]),
               ("t0_n", ["xdac.xn0", "tap"]), ("t1_n", ["xdac.xn1", "tap"])]),
    ("dac_b", [("t3_p", ["tap", "xdac.xp3a", "xdac.xp3b"]), ("t2_p", ["tap", "xdac.xp2"]),
               ("t2_n", ["xdac.xn2", "tap"]), ("t3_n", ["xdac.xn3b", "xdac.xn3a", "tap"])]),
    ("dac_a", [("t4_p", ["tap", "xdac.xp4a", "xdac.xp4b", "xdac.xp4c", "xdac.xp4d"]),
               ("t4_n", ["xdac.xn4d", "xdac.xn4c", "xdac.xn4b", "xdac.xn4a", "tap"])]),
    ("sr_n", [(None, ["tap", "xsr.xq_n", "xsr.xrclr", "-", "xsr.xdp_n", "xsr.xbp_n",
                      "xsr.xbn_n~", "xsr.xdn_n~", "-", "xsr.xclr~", "xsr.xqb_n~", "tap"])]),
    ("sr_p", [("vdd", ["tap", "xsr.xq_p", "-", "xsr.xrst", "xsr.xdp_p", "xsr.xbp_p",
                       "xsr.xbn_p~", "xsr.xdn_p~", "xsr.xset~", "-", "xsr.xqb_p~", "tap"])], "flip"),
    ("lat_b", [(None, ["tap", "xsa.xlat_nn2", "xsa.xlat_np2", "xsa.xlat_np3~", "xsa.xlat_nn3~", "tap"])]),
    ("lat_a", [(None, ["tap", "-", "-", "xsa.xlat_np0", "xsa.xlat_nn0", "xsa.xlat_nn1~", "xsa.xlat_np1~",
                       "-", "-", "tap"])]),
    ("lat_p", [("vdd", ["tap", "xsa.xrst_sp", "xsa.xrst_lp", "xsa.xlat_pp0", "xsa.xlat_pn0",
                        "xsa.xlat_pn1~", "xsa.xlat_pp1~", "xsa.xrst_ln~", "xsa.xrst_sn~", "tap"])], "flip"),
    ("in_a", [(None, ["tap", "xsa.xin_p0", "xsa.xin_n0", "xsa.xin_n1~", "xsa.xin_p1~", "tap"])]),
    ("in_b", [(None, ["tap", "xsa.xin_n2", "xsa.xin_p2", "xsa.xtail", "xsa.xin_p3~", "xsa.xin_n3~", "tap"])]),
    ("mux", [("vdd", ["tap", "xcol0.xmux_p0", "xcol0.xmux_p1", "xcol0.xmux_n0", "xcol0.xmux_n1",
                      "xcol1.xmux_n1~", "xcol1.xmux_n0~", "xcol1.xmux_p1~", "xcol1.xmux_p0~", "tap"])]),
    ("pre", [("vdd", ["tap", "xcol0.xpre_bl", "xcol0.xeq", "xcol0.xpre_blb",
                      "xcol1.xpre_blb~", "xcol1.xeq~", "xcol1.xpre_bl~", "tap"])], "flip"),
]

# Metal3 spine of each net that joins more than one channel, at x in um from
# the slice axis; None leaves a place empty. Pairs sit at mirrored places, and
# sae, pre_n, vdd and vss have one each side, so the sense enable couples
# alike into both halves. The vss spines shield lp from ln, and the empty
# places beside lp and ln and between sae and vdd keep those spines light;
# lp and ln side by side coupled 19.3 fF, which the latch sees doubled.
SPINE_PITCH = 0.5
SPINE_PAIRS = [
    ("vss", "vss"), None, ("lp", "ln"), None, ("inp", "inn"), ("sp", "sn"), ("lp_b", "ln_b"), ("lp_d", "ln_d"),
    ("t0_p", "t0_n"), ("t1_p", "t1_n"), ("t2_p", "t2_n"), ("t3_p", "t3_n"), ("t4_p", "t4_n"),
    ("zero", "one"), ("half_n", "half"), ("bl0", "blb1"), ("blb0", "bl1"), ("sel0_n", "sel1_n"),
    ("pre_n", "pre_n"), ("q", "qb"), ("t0", "t1"), ("t2", "t3"), ("t4", "tail"),
    ("sae", "sae"), None, ("vdd", "vdd"),
]
SPINES = {}
for rank, pair in enumerate(SPINE_PAIRS):
    if pair is None:
        continue
    left, right = pair
    offset = SPINE_PITCH / 2 + rank * SPINE_PITCH
    SPINES.setdefault(left, []).append(-offset)
    SPINES.setdefault(right, []).append(offset)

# Spacing, in um
DEVICE_GAP    = 0.70   # Activ to Activ in a group; merges pSD and NWell
WELL_GAP      = 2.60   # Activ to Activ across wells of different nets (NW.b1)
TRACK_PITCH   = 0.46   # Metal2 tracks, 0.22 wide
CHANNEL_GAP   = 0.70   # gate channel of a row to source/drain channel of the next
SD_CLEARING   = 0.45   # last source/drain track to Activ
GATE_CLEARING = 0.80   # Activ to first gate track
ROW_CLEARING  = 2.60   # Activ of one row to Activ of the next
TAP_SIZE      = "1u"   # ntap1 under 1 um fails NBL.a


# ------------------------------------------------------------------------------
# Sense slice
# ------------------------------------------------------------------------------


def _footprint(layout, item, kind):
    if item == "tap":
        return footprint(layout, "ptap1" if kind == "n" else "ntap1", {"w": TAP_SIZE, "l": TAP_SIZE})
    device = SENSE_DEVICES[item.rstrip("~")]
    params = {"w": f"{device[1]:g}u", "l": f"{device[2]:g}u", "ng": device[3]}
    return footprint(layout, "nmos" if device[0] == "n" else "pmos", params)


def _places(layout, groups, kind):
    """Each place of a row, with the space before it; a "-" place stays empty."""
    places = []
    for group_index, (well, names) in enumerate(groups):
        gap = WELL_GAP if group_index else 0.0
        for name in names:
            if isinstance(name, float):
                gap += name
                continue
            shape = None if name == "-" else _footprint(layout, name, kind)
            width = shape.box.width() if shape else 0.0
            places.append({"name": name, "well": well, "group": group_index, "fp": shape,
                           "gap": gap, "width": width, "column": width})
            gap = DEVICE_GAP
    return places


def _place_rows(layout):
    """Items of each row along x, centred on the slice axis."""
    rows = []
    for row_name, groups, *flags in SENSE_ROWS:
        kind = "n" if all(well is None for well, _ in groups) else "p"
        rows.append({"name": row_name, "kind": kind, "flip": "flip" in flags,
                     "places": _places(layout, groups, kind)})

    # a flipped row with as many places as the row below takes the same columns
    for lower, upper in zip(rows, rows[1:]):
        if upper["flip"] and len(lower["places"]) == len(upper["places"]):
            for one, other in zip(lower["places"], upper["places"]):
                one["column"] = other["column"] = max(one["width"], other["width"])
                one["gap"] = other["gap"] = max(one["gap"], other["gap"])

    for row in rows:
        x, items = 0.0, []
        for place in row["places"]:
            x += place["gap"]
            if place["fp"]:
                items.append(dict(place, x=x + (place["column"] - place["width"]) / 2))
            x += place["column"]
        for item in items:
            item["x"] = snap(item["x"] - x / 2)
        row["items"] = items
    return rows


def _terminals(row, item):
    """Nets of the source/drain strips (or the tap) and of the gate."""
    name = item["name"]
    if name == "tap":
        return ["vss" if row["kind"] == "n" else item["well"]], None
    kind, _, _, _, drain, gate, source, bulk = SENSE_DEVICES[name.rstrip("~")]
    expected = "vss" if kind == "n" else item["well"]
    if bulk != expected or kind != row["kind"]:
        raise RuntimeError(f"{name} has bulk {bulk} but sits on {expected}")
    order = [drain, source] if name.endswith("~") else [source, drain]
    return [order[index % 2] for index in range(len(item["fp"].strips))], gate


# The deck adds nBuLay 1 um inside any NWell wider than 3 um, and an ntap1's
# own nBuLay that sticks out of it leaves a strip under 1 um (NBL.a). Taps in
# such a well are centred on the row and kept 1.31 um from its ends.
def _deep_well(row):
    return row["kind"] == "p" and row["top"] - row["y"] + 0.62 > 3.0


# Tracks of a pair are nested about the middle of a channel (sp inp lp ln inn
# sn), with a free track and a vss guard on each side, so both nets of a pair
# see alike neighbours. Guards next to the nest added 16 fF to lp and ln, one
# track away they add 8 fF. The sense enable runs in the middle of the nest.
# With the other nets above the nest and the sense enable among them, the
# right-hand nets were nearer, and the extracted slice had 10.4 mV of offset
# at tt without mismatch; nested and guarded, it has 1.4 mV.
def _channel_order(nets, partner, rank):
    paired = sorted((net for net in nets if partner.get(net) in nets), key=rank.get)
    others = sorted((net for net in nets if net not in paired), key=rank.get)
    if paired and "sae" in others:
        others.remove("sae")
        middle = len(paired) // 2
        paired = paired[:middle] + ["sae"] + paired[middle:]
    if paired:
        others = [net for net in others if net != "vss"]
        return ["vss", None, *paired, None, "vss", *others]
    return others


def draw_sense_slice(layout):
    top = layout.create_cell("sense_slice")
    rows = _place_rows(layout)

    pairs = [pair for pair in SPINE_PAIRS if pair]
    partner = {left: right for left, right in pairs if left != right}
    partner |= {right: left for left, right in partner.items()}
    net_rank = {"vss": -1000, "vdd": 1000}
    for rank, (left, right) in enumerate(pairs):
        net_rank.setdefault(left, -rank)
        net_rank.setdefault(right, rank + 0.5)

    names = [item["name"].rstrip("~") for row in rows for item in row["items"] if item["name"] != "tap"]
    missing = set(SENSE_DEVICES) - set(names)
    doubled = {name for name in names if names.count(name) > 1}
    if missing or doubled:
        raise RuntimeError(f"floorplan misses {sorted(missing)} and repeats {sorted(doubled)}")

    # channel nets; a flipped row shares its gate channel with a normal row below it
    for index, row in enumerate(rows):
        row["shares"] = row["flip"] and index > 0 and not rows[index - 1]["flip"]
        row["nets"] = {"sd": set(), "gate": set()}
        for item in row["items"]:
            strips, gate = _terminals(row, item)
            row["nets"]["sd"].update(strips)
            if gate:
                row["nets"]["gate"].add(gate)
    for index, row in enumerate(rows):
        row["sd"] = _channel_order(row["nets"]["sd"], partner, net_rank)
        row["gate"] = _channel_order(row["nets"]["gate"], partner, net_rank)
        row["gate_owner"] = row["name"]
        if row["shares"]:
            below = rows[index - 1]
            row["gate"] = below["gate"] = _channel_order(below["nets"]["gate"] | row["nets"]["gate"], partner, net_rank)
            row["gate_owner"] = below["name"]

    # rows along y
    clearing = {"sd": SD_CLEARING, "gate": GATE_CLEARING}
    cursor, previous_top = 0.0, None
    for index, row in enumerate(rows):
        lower, upper = ("gate", "sd") if row["flip"] else ("sd", "gate")
        if row["shares"]:
            row["gate_ys"] = rows[index - 1]["gate_ys"]
        else:
            row[lower + "_ys"] = [cursor + rank * TRACK_PITCH for rank in range(len(row[lower]))]
        base = row[lower + "_ys"][-1] + clearing[lower]
        if previous_top is not None:
            base = max(base, previous_top + ROW_CLEARING)
        row["y"] = snap(base)
        row["top"] = row["y"] + max(item["fp"].box.height() for item in row["items"])
        first = row["top"] + clearing[upper]
        row[upper + "_ys"] = [first + rank * TRACK_PITCH for rank in range(len(row[upper]))]
        cursor = row[upper + "_ys"][-1] + CHANNEL_GAP
        for side in ("sd", "gate"):
            row[side + "_y"] = {net: row[side + "_ys"][row[side].index(net)] for net in row[side] if net}
        previous_top = row["top"]

    # devices, straps and vias
    landings, straps = {}, {}

    def land(row, side, net, x, rising):
        owner = row["gate_owner"] if side == "gate" else row["name"]
        y = row[side + "_y"][net]
        via_stack(top, x, y, "metal1", "metal2")
        landings.setdefault((owner, side, net), []).append(x)
        straps.setdefault((owner, side), []).append((x, y, net, rising))

    for row in rows:
        toward = -1 if row["flip"] else 1
        for item in row["items"]:
            shape, x, y = item["fp"], item["x"], row["y"]
            height = shape.box.height()
            if item["name"] == "tap" and _deep_well(row):
                y += snap((row["top"] - row["y"] - height) / 2)
            dx = x - shape.box.left
            if row["flip"]:
                dy = y + shape.box.top
                top.insert(pya.DCellInstArray(shape.cell.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(dx, dy))))
            else:
                dy = y - shape.box.bottom
                top.insert(pya.DCellInstArray(shape.cell.cell_index(), pya.DTrans(pya.DVector(dx, dy))))

            def placed(value):
                return dy - value if row["flip"] else dy + value

            strips, gate = _terminals(row, item)
            if item["name"] == "tap":
                centre = x + shape.box.width() / 2
                rect(top, "metal1", centre - 0.08, y + height / 2, centre + 0.08, row["sd_y"][strips[0]])
                land(row, "sd", strips[0], centre, row["flip"])
                continue
            for (left, right, bottom, _), net in zip(shape.strips, strips):
                centre = dx + (left + right) / 2
                rect(top, "metal1", centre - 0.08, placed(bottom) + toward * 0.1, centre + 0.08, row["sd_y"][net])
                land(row, "sd", net, centre, row["flip"])
            fingers = [(dx + left, dx + right, placed(finger_top)) for left, right, _, finger_top in shape.fingers]
            bar = gate_contact(top, fingers, y if row["flip"] else y + height, toward)
            centre = dx + sum(shape.fingers[len(fingers) // 2][:2]) / 2
            rect(top, "metal1", centre - 0.08, (bar[1] + bar[3]) / 2, centre + 0.08, row["gate_y"][gate])
            land(row, "gate", gate, centre, not row["flip"])

    # Straps meet from both sides only in a shared gate channel. One from
    # below must end two tracks under one from above unless they share a net.
    for channel, entries in straps.items():
        for x, y, net, rising in entries:
            for other_x, other_y, other_net, other_rising in entries:
                if rising and not other_rising and net != other_net and abs(x - other_x) < 0.39 \
                        and other_y - y < 0.47:
                    raise RuntimeError(f"straps of {net} and {other_net} meet at x = {x:.3f} in {channel}")

    # wells
    for row in rows:
        if row["kind"] != "p":
            continue
        for group in sorted({item["group"] for item in row["items"]}):
            members = [item for item in row["items"] if item["group"] == group]
            margins = [1.31 if _deep_well(row) and end["name"] == "tap" else 0.31 for end in (members[0], members[-1])]
            left = members[0]["x"] - margins[0]
            right = members[-1]["x"] + members[-1]["fp"].box.width() + margins[1]
            height = max(item["fp"].box.height() for item in members)
            rect(top, "nwell", left, row["y"] - 0.31, right, row["y"] + height + 0.31)

    # tracks
    channels = {}
    for row_name, side, net in landings:
        channels.setdefault(net, []).append((row_name, side))
    spined = {net for net, places in channels.items() if len(places) > 1 or net in SENSE_PORTS}
    unplaced = spined - set(SPINES)
    if unplaced:
        raise RuntimeError(f"no spine for {sorted(unplaced)}")
    spine_ys = {}
    for row in rows:
        for side in ("sd", "gate"):
            if side == "gate" and row["shares"]:
                continue
            order, ys = row[side], row[side + "_ys"]
            reaches = []
            for index, net in enumerate(order):
                xs = landings.get((row["name"], side, net), [])
                reaches.append(list(xs) + (SPINES[net] if net in spined else []))

            # pairs run mirrored lengths
            paired = [index for index, net in enumerate(order) if partner.get(net, "") in order]
            spans = {index: reaches[index] + [-x for x in reaches[order.index(partner[order[index]])]] for index in paired}
            for index, net in enumerate(order):
                if net is None:
                    continue
                reach = spans.get(index, reaches[index])
                left, right = min(reach) - 0.16, max(reach) + 0.16
                if right - left < 0.7:
                    right = left + 0.7
                rect(top, "metal2", left, ys[index] - 0.11, right, ys[index] + 0.11)
                if net in spined:
                    for x in SPINES[net]:
                        via_stack(top, x, ys[index], "metal2", "metal3")
                    spine_ys.setdefault(net, []).append(ys[index])

    # spines and port labels
    for net, ys in spine_ys.items():
        low, high = min(ys) - 0.145, max(ys) + 0.145
        if high - low < 0.8:
            high = low + 0.8
        for x in SPINES[net]:
            rect(top, "metal3", x - 0.11, low, x + 0.11, high)
        if net in SENSE_PORTS:
            x = SPINES[net][0]
            rect(top, "m3_pin", x - 0.11, high - 0.4, x + 0.11, high)
            label(top, "m3", net, x, high - 0.2)
    unlabelled = set(SENSE_PORTS) - set(spine_ys)
    if unlabelled:
        raise RuntimeError(f"ports without metal: {sorted(unlabelled)}")
    return top


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def write(top, folder):
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    options.set_format_from_filename(f"{top.name}.gds")
    top.layout().write(os.path.join(folder, f"{top.name}.gds"), options)


folder = globals().get("out", "build/gds")
os.makedirs(folder, exist_ok=True)
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
bitcell = draw_bitcell(layout)
write(bitcell, folder)
write(draw_bitcell_tile(layout, bitcell), folder)
write(draw_sense_slice(layout), folder)
