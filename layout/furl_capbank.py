#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# furl_capbank.py  ·  cap bank array, switches, straps and ties
# ------------------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

PDK_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(PDK_PYTHON), str(PDK_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
CELL = "furl_capbank"

# ------------------------------------------------------------------------------
# Device sizes (as in netlist/furl_capbank.spice)
# ------------------------------------------------------------------------------

UNIT_SIDE     = 2.89     # cap_cmim w = l, one unit
FIXED_W       = 16.0     # XCF1, XCF2, one each side of the array
FIXED_L       = 32.0
UNIT_W        = 3.6      # switch width per unit
SWITCH_L      = 0.13
GATE_RES_W    = 1.0      # XRGk, 5 kohm
GATE_RES_L    = 19.2
TIE_W         = 0.5      # XRTk, 100 kohm
TIE_L         = 192.0
BITS          = 8

C_UNIT        = 12.99e-15   # cap_cmim at 2.89 um, 1.5 fF/um2 and 40 aF/um
C_FIXED       = 2 * (1.5e-15 * FIXED_W * FIXED_L + 0.04e-15 * 2 * (FIXED_W + FIXED_L))
RON_WIDTH     = 831.0    # ohm um, switch on-resistance at ss, 1.08 V, 105 C

# Each full column of bits 5 to 7 has its own four-finger section of its
# bit's switch right below it, so no switch node crosses another. The
# centre columns share bits 4 to 0, whose switches sit under the centre.
FINGER_W      = 14.4
SECTION_FINGERS = 4
CENTRE_SWITCHES = {      # finger width, fingers, net of the outer strips
    4: (14.4, 4, "R"),
    3: (14.4, 2, "R"),
    2: (14.4, 1, "N"),
    1: (7.2,  1, "N"),
    0: (3.6,  1, "N"),
}
SECTION_OUTER = {7: "N", 6: "R", 5: "R"}

# ------------------------------------------------------------------------------
# Array plan
# ------------------------------------------------------------------------------

# Columns 0..15 hold one bit each, mirrored about the centre, except the two
# centre columns, which share bits 4 to 0 row by row. "D" is a dummy shorted
# to T; the ring around the array is shorted to VSS.
COLUMN_BITS = [7, 6, 7, 5, 7, 6, 7, None, None, 7, 6, 7, 5, 7, 6, 7]
CENTRE_ROWS = {
    7: [4, 4, 4, 4, 3, 3, 2, 1, 0, 2, 3, 3, 4, 4, 4, 4],
    8: [4, 4, 4, 4, 3, 3, 2, "D", 1, 2, 3, 3, 4, 4, 4, 4],
}
SIZE = 16
HALF = SIZE // 2

# ------------------------------------------------------------------------------
# Pitches and clearances (um)
# ------------------------------------------------------------------------------

PLATE_MARGIN  = 0.6      # Metal5 around the MIM, from the PCell
TOP_INSET     = 0.185    # TopMetal1 plate inside the MIM
PITCH_X       = 10.4
PITCH_Y       = 6.0
TAB_LEN       = 4.8      # every unit's Metal5 tab into its channel
TAB_H         = 0.8
MIM_VIA4      = 0.81     # Via4 clear of any MIM
TM1_SPACE     = 1.7
# Metal4 line of a full column, in the array. Its coupling to the column's
# own T strap adds to each unit; bit 7's wider line makes up the step that
# its own switch sections cost it against bits 5 and 6.
LINE_W        = {7: 3.6, 6: 2.8, 5: 2.8}
FOOT_W        = 5.61     # the same line below the array
SHIELD        = (5.85, 6.05)   # VSS line under the channel's far edge
PLATE_SHIELD  = (5.5, 5.9)     # VSS line between the tab ends and the next column

# centre channel lines: (net, near edge, far edge) from the plate edge
CENTRE_LINES = [
    (4, 0.05, 1.05), ("VSS", 1.29, 1.49), (3, 1.73, 2.23), ("VSS", 2.47, 2.67),
    (2, 2.88, 3.08), ("VSS", 3.29, 3.49), (1, 3.7, 3.9), ("VSS", 4.11, 4.31),
    (0, 4.52, 4.72), ("VSS", 4.93, 5.13),
]

FINGER_PITCH  = 0.51     # nmos PCell at l = 0.13 um
VIA           = 0.19
TOP_VIA       = 0.42
REACH         = 1.6      # dummy top plate out to its TopVia1
RISER_W       = 1.6
CENTRE_RISER  = 1.0
RISER_GAP     = 0.6      # riser beside a strip of its own net
RISER_CLEAR   = 1.0      # riser beside a strip of the other net
STRIP_FEED    = 14.4     # strips this long are fed at both ends

G_LINE        = 0.36
G_PITCH       = 1.32     # gate lines between VSS lines
BAND_LINE     = 0.3
BAND_PITCH    = 0.6
R_BUS_H       = 8.0
TIE_PITCH     = 1.6
GRID          = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0),
}
TEXT = {"Metal1": (8, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)


def via(name, x, y, size=VIA):
    h = size / 2
    rect(name, x - h, y - h, x + h, y + h)


def via_grid(name, x1, y1, x2, y2, pitch=0.5, margin=0.1, size=VIA):
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            via(name, x0 + i * pitch, y0 + j * pitch, size)


def stack(x1, y1, x2, y2, low, high):
    """Pads and via grids from Metal<low> up to Metal<high>."""
    for n in range(low, high + 1):
        rect(f"Metal{n}", x1, y1, x2, y2)
    for n in range(low, high):
        via_grid(f"Via{n}", x1, y1, x2, y2)


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def place(pcell, params, x, y, angle=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, angle, False, snap(x), snap(y))))
    return cell


def um(value):
    return f"{value:.4g}u"


# ------------------------------------------------------------------------------
# Floor plan, bottom up
# ------------------------------------------------------------------------------

tie_y = [3.7 + i * TIE_PITCH for i in range(BITS)]
gate_res_bottom = tie_y[-1] + 1.8
g_top = gate_res_bottom + GATE_RES_L + 1.6 + BITS * G_PITCH + 0.66
r_bus_y = g_top + 3.0
switch_y = r_bus_y + R_BUS_H + 1.0
finger_top = switch_y + FINGER_W
band_y = finger_top + 0.8                      # N connectors between VSS lines
band_top = band_y + 6 * BAND_PITCH + BAND_LINE
tap_y = band_top + 0.9
mini_y = tap_y + 0.78 + 1.5                    # centre buses
MINI = [("VSS", 0.3), (0, 0.3), ("VSS", 0.3), (1, 0.3), ("VSS", 0.3), (2, 0.4),
        ("VSS", 0.3), (3, 0.6), ("VSS", 0.3), (4, 1.0), ("VSS", 0.3)]
mini_bus = {}
y = mini_y
for net, height in MINI:
    mini_bus.setdefault(net, []).append((y, y + height))
    y += height + 0.3
mini_top = y - 0.3
array_y = mini_top + 3.2                       # MIM corner of dummy row -1
array_x = 30.0                                 # MIM corner of dummy column -1
col_x = {c: array_x + (c + 1) * PITCH_X for c in range(-1, SIZE + 1)}
row_y = {r: array_y + (r + 1) * PITCH_Y for r in range(-1, SIZE + 1)}
x_mid = col_x[HALF - 1] + UNIT_SIDE / 2 + PITCH_X / 2
ring_left = col_x[-1] - PLATE_MARGIN
ring_bottom = row_y[-1] - PLATE_MARGIN
spine_y = row_y[SIZE] + UNIT_SIDE + REACH + TM1_SPACE
fixed_x = ring_left - 5.0 - FIXED_W            # MIM corner of the left fixed part
fixed_y = r_bus_y + R_BUS_H + 5.0
block_left = fixed_x - PLATE_MARGIN - 1.0


def mirror(x):
    return 2 * x_mid - x


def both(name, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2)
    rect(name, mirror(x1), y1, mirror(x2), y2)


def both_grid(name, x1, y1, x2, y2, **keys):
    via_grid(name, x1, y1, x2, y2, **keys)
    via_grid(name, mirror(x1), y1, mirror(x2), y2, **keys)


def bit_at(col, row):
    if col < 0 or col >= SIZE or row < 0 or row >= SIZE:
        return "ring"
    if COLUMN_BITS[col] is not None:
        return COLUMN_BITS[col]
    return CENTRE_ROWS[col][row]


def plate_edge(col):
    """Plate edge on the channel side, left half frame (the right half mirrors)."""
    return col_x[col] - PLATE_MARGIN


# ------------------------------------------------------------------------------
# Units, tabs and the dummy ring
# ------------------------------------------------------------------------------

unit_params = {"w": um(UNIT_SIDE), "l": um(UNIT_SIDE)}
for col in range(-1, SIZE + 1):
    for row in range(-1, SIZE + 1):
        place("cmim", unit_params, col_x[col], row_y[row])

# every unit the same tab, into the channel on the outer side of its half
for col in range(HALF):
    edge = plate_edge(col)
    for row in range(SIZE):
        yc = row_y[row] + UNIT_SIDE / 2
        both("Metal5", edge - TAB_LEN, yc - TAB_H / 2, edge, yc + TAB_H / 2)


def short_plates(x, y, side):
    """TopVia1 from a dummy's top plate to its own Metal5, on the given side."""
    if side in ("below", "above"):
        sign = -1 if side == "below" else 1
        base = y if sign < 0 else y + UNIT_SIDE
        yv = base + sign * 0.91
        rect("Metal5", x + 1.13, base + sign * PLATE_MARGIN, x + 1.75, yv + sign * 0.31)
        rect("TopMetal1", x + TOP_INSET, y + UNIT_SIDE / 2, x + UNIT_SIDE - TOP_INSET, base + sign * REACH)
        via("TopVia1", x + 1.44, yv, TOP_VIA)
    else:
        sign = -1 if side == "left" else 1
        base = x if sign < 0 else x + UNIT_SIDE
        xv = base + sign * 0.91
        rect("Metal5", base + sign * PLATE_MARGIN, y + 1.13, xv + sign * 0.31, y + 1.75)
        rect("TopMetal1", x + UNIT_SIDE / 2, y + TOP_INSET, base + sign * REACH, y + UNIT_SIDE - TOP_INSET)
        via("TopVia1", xv, y + 1.44, TOP_VIA)


for col in range(-1, SIZE + 1):
    for row in range(-1, SIZE + 1):
        if bit_at(col, row) != "ring":
            continue
        side = "below" if row < 0 else "above" if row >= SIZE else "left" if col < 0 else "right"
        short_plates(col_x[col], row_y[row], side)

# inner dummy, both plates on T under its column strap
short_plates(col_x[8], row_y[7], "below")

# ring plates joined on Metal5 and tied to VSS at both lower corners
for col in range(-1, SIZE):
    for row in (-1, SIZE):
        y0 = row_y[row] + 1.0
        rect("Metal5", col_x[col] + UNIT_SIDE, y0, col_x[col + 1], y0 + 0.9)
for row in range(-1, SIZE):
    for col in (-1, SIZE):
        x0 = col_x[col] + 1.0
        rect("Metal5", x0, row_y[row] + UNIT_SIDE, x0 + 0.9, row_y[row + 1])

# ------------------------------------------------------------------------------
# T: a strap over every column, out between the top dummies to the spine
# ------------------------------------------------------------------------------

jog_y = (row_y[SIZE - 1] + UNIT_SIDE - TOP_INSET, row_y[SIZE] + TOP_INSET - TM1_SPACE)
for col in range(HALF):
    x = col_x[col]
    riser = (x - PITCH_X + UNIT_SIDE - TOP_INSET + TM1_SPACE, x + TOP_INSET - TM1_SPACE)
    both("TopMetal1", x + TOP_INSET, row_y[0] + TOP_INSET, x + UNIT_SIDE - TOP_INSET, jog_y[1])
    both("TopMetal1", riser[0], jog_y[0], x + UNIT_SIDE - TOP_INSET, jog_y[1])
    both("TopMetal1", riser[0], jog_y[0], riser[1], spine_y + 1.0)

# ------------------------------------------------------------------------------
# Switch-node lines in the channels
# ------------------------------------------------------------------------------

tab_top = row_y[SIZE - 1] + UNIT_SIDE / 2 + TAB_H / 2
for col in range(HALF):
    edge = plate_edge(col)
    if COLUMN_BITS[col] is not None:
        both("Metal4", edge - LINE_W[COLUMN_BITS[col]], finger_top, edge, tab_top)
        both("Metal4", edge - FOOT_W, finger_top, edge, ring_bottom)
        for row in range(SIZE):
            yc = row_y[row] + UNIT_SIDE / 2
            both_grid("Via4", edge - LINE_W[COLUMN_BITS[col]], yc - TAB_H / 2, edge - (MIM_VIA4 - PLATE_MARGIN), yc + TAB_H / 2,
                      pitch=0.41, margin=0.1)
    both("Metal4", edge - SHIELD[1], ring_bottom + 0.3, edge - SHIELD[0], row_y[SIZE] + 2.0)
    both("Metal5", edge - PLATE_SHIELD[1], row_y[-1] + 1.0, edge - PLATE_SHIELD[0], row_y[SIZE] + 1.9)
    for row in (-1, SIZE):
        y0 = row_y[row] + 1.45
        both_grid("Via4", edge - SHIELD[1], y0 - 0.45, edge - SHIELD[0], y0 + 0.45, margin=0.005)

# centre columns: one line a bit, each unit on its own line
centre = {7: 1, 8: -1}
for col, sense in centre.items():
    edge = plate_edge(HALF - 1)
    for net, near, far in CENTRE_LINES:
        x1, x2 = edge - far, edge - near
        if sense < 0:
            x1, x2 = mirror(x1), mirror(x2)
        units = [row for row in range(SIZE) if bit_at(col, row) == net]
        if net == "VSS":
            top_y = tab_top
        elif units:
            top_y = row_y[max(units)] + UNIT_SIDE / 2 + TAB_H / 2
        else:
            continue
        bottom = mini_bus[net][-1 if net == "VSS" else 0][0]
        rect("Metal4", x1, bottom, x2, top_y)
        if net == "VSS":
            y0 = row_y[-1] + 1.45
            via_grid("Via4", x1, y0 - 0.45, x2, y0 + 0.45, margin=0.005)
        for row in units:
            yc = row_y[row] + UNIT_SIDE / 2
            via_grid("Via4", x1, yc - TAB_H / 2, x2, yc + TAB_H / 2, margin=0.005, pitch=0.41)

# ring tied to the tap, the band shields and the gate-line shields at both
# lower corners
for x in (ring_left, mirror(ring_left)):
    x2 = x + (1.2 if x < x_mid else -1.2)
    rect("Metal5", x, tap_y, x2, ring_bottom + 1.5)
    stack(x, band_y, x2, tap_y + 0.78, 1, 5)
    rect("Metal2", x, g_top - BITS * G_PITCH - 0.3, x2, band_y + 0.3)

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

def body_width(fingers):
    return 0.3 + FINGER_PITCH * fingers


def strips(x0, fingers, outer):
    """(centre x, net, fingers beside it) of every source and drain strip."""
    found = []
    for strip in range(fingers + 1):
        on_n = strip % 2 == (0 if outer == "N" else 1)
        found.append((x0 + 0.15 + FINGER_PITCH * strip, "N" if on_n else "R", (strip > 0) + (strip < fingers)))
    return found


def riser_gaps(fingers, outer):
    """Gaps of the N and R risers from the outer strips."""
    left, right = strips(0, fingers, outer)[0][1], strips(0, fingers, outer)[-1][1]
    return (RISER_GAP if left == "N" else RISER_CLEAR), (RISER_GAP if right == "R" else RISER_CLEAR)


def draw_switch(x0, finger_w, fingers, outer, sense=1, riser_w=RISER_W):
    """One switch or section: N strap on top, R strap below, the gate comb
    under the fingers, the N riser on the left (right when sense is -1).
    Strips of 14.4 um are fed at both ends, the far end through a riser
    beside the device, because one end alone adds about a quarter to a
    finger's on-resistance. Returns the N and R riser spans."""
    place("nmos", {"w": um(finger_w * fingers), "l": um(SWITCH_L), "ng": str(fingers)}, x0, switch_y)
    width = body_width(fingers)
    y = switch_y
    strap = y + finger_w - 1.25
    both_ends = finger_w >= STRIP_FEED

    def at(u):
        return x0 + u if sense > 0 else x0 + width - u

    def box(name, u1, y1, u2, y2):
        rect(name, at(u1), y1, at(u2), y2)

    def grid(name, u1, u2, y1, y2, **keys):
        via_grid(name, at(u1), y1, at(u2), y2, **keys)

    n_gap, r_gap = riser_gaps(fingers, outer)
    n_riser = (-n_gap - riser_w, -n_gap)
    r_riser = (width + r_gap, width + r_gap + riser_w)

    # pads and vias on the strip ends
    for sx, net, _ in strips(x0, fingers, outer):
        pads = [strap + 0.07, y + 1.82] if net == "N" else [y + 0.32, strap - 1.43]
        for low in pads[:2 if both_ends else 1]:
            rect("Metal1", sx - 0.13, low - 0.02, sx + 0.13, low + 0.78)
            via("Via1", sx, low + 0.13)
            via("Via1", sx, low + 0.63)

    # N lines to the N riser, R lines to the R riser, each widened over its
    # riser for a larger via array
    def join(riser, low, high):
        box("Metal2", riser[0], low - 0.3, riser[1], high + 0.3)
        grid("Via2", *riser, low - 0.3, high + 0.3, pitch=0.41)

    box("Metal2", n_riser[0], strap, width, strap + 0.9)
    box("Metal2", 0, y + 0.25, r_riser[1], y + 1.15)
    join(n_riser, strap, strap + 0.9)
    join(r_riser, y + 0.25, y + 1.15)
    if both_ends:
        box("Metal2", n_riser[0], y + 1.75, width, y + 2.65)
        box("Metal2", 0, strap - 1.5, r_riser[1], strap - 0.6)
        box("Metal3", n_riser[0], y + 1.45, n_riser[1], strap + 1.2)
        join(n_riser, y + 1.75, y + 2.65)
        join(r_riser, strap - 1.5, strap - 0.6)
        r_top = strap - 0.3
    else:
        box("Metal3", n_riser[0], strap - 0.3, n_riser[1], strap + 1.2)
        r_top = y + 1.45

    # R riser down into the bus
    box("Metal3", r_riser[0], r_bus_y + R_BUS_H - 0.5, r_riser[1], r_top)
    box("Metal4", r_riser[0], r_bus_y + R_BUS_H - 0.5, r_riser[1], y + 1.15)
    grid("Via3", *r_riser, r_bus_y + R_BUS_H, y + 1.15, pitch=0.41)

    # gate comb below the active area
    first, last = x0 + 0.255, x0 + 0.555 + FINGER_PITCH * (fingers - 1)
    rect("GatPoly", first, y - 0.58, last, y - 0.17)
    for finger in range(fingers):
        gx = x0 + 0.405 + FINGER_PITCH * finger
        rect("Cont", gx - 0.08, y - 0.465, gx + 0.08, y - 0.305)
    rect("Metal1", min(first, x0 + 0.1), y - 0.53, max(last, x0 + width - 0.1), y - 0.24)
    return tuple(sorted((at(n_riser[0]), at(n_riser[1])))), tuple(sorted((at(r_riser[0]), at(r_riser[1]))))


def g_line(bit):
    bottom = g_top - G_LINE - 0.66 - (BITS - 1 - bit) * G_PITCH
    return bottom, bottom + G_LINE


for index in range(BITS + 1):
    y0 = g_top - 0.3 - index * G_PITCH
    rect("Metal2", ring_left, y0, mirror(ring_left), y0 + 0.3)


def gate_stub(x, bit):
    low, high = g_line(bit)
    rect("Metal1", x - 0.15, low, x + 0.15, switch_y - 0.24)
    via("Via1", x, (low + high) / 2)


def band_line(net):
    index = {"VSS": 0, 5: 1, 6: 3, 7: 5}[net]
    return band_y + index * BAND_PITCH, band_y + index * BAND_PITCH + BAND_LINE


sections = {bit: [] for bit in range(BITS)}       # (x0, fingers, outer, finger width)
n_risers = {bit: [] for bit in range(BITS)}
gate_x = {bit: [] for bit in range(BITS)}

# full columns: one section under each, mirrored in the right half
for col in range(HALF - 1):
    bit = COLUMN_BITS[col]
    edge = plate_edge(col)
    for x0, sense in ((edge - 2.0, 1), (mirror(edge - 2.0) - body_width(SECTION_FINGERS), -1)):
        n_riser, r_riser = draw_switch(x0, FINGER_W, SECTION_FINGERS, SECTION_OUTER[bit], sense)
        sections[bit].append((x0, SECTION_FINGERS, SECTION_OUTER[bit], FINGER_W))
        n_risers[bit].append(n_riser)
        gate_x[bit].append(x0 + body_width(SECTION_FINGERS) / 2)
    riser = n_risers[bit][-2]
    both("Metal3", riser[0], finger_top - 1.25, riser[1], band_top)
    both_grid("Via3", riser[0], finger_top, riser[1], band_top, pitch=0.41)
    low, high = band_line(bit)
    both_grid("Via2", riser[0], low, riser[1], high, pitch=0.41, margin=0.055)

# centre switches under the centre columns, each fed from its own bus
CENTRE_ORDER = [0, 2, 4, 3, 1]
spans = {bit: body_width(CENTRE_SWITCHES[bit][1]) + sum(riser_gaps(*CENTRE_SWITCHES[bit][1:])) + 2 * CENTRE_RISER
         for bit in CENTRE_ORDER}
room = 2 * (x_mid - (plate_edge(HALF - 2) - 2.0 + body_width(SECTION_FINGERS) + riser_gaps(SECTION_FINGERS, 'N')[1]
                     + RISER_W) - 0.8)
gap = (room - sum(spans.values())) / (len(CENTRE_ORDER) - 1)
assert gap > 1.0
start = x_mid - room / 2
drop_x = {}
for bit in CENTRE_ORDER:
    finger_w, fingers, outer = CENTRE_SWITCHES[bit]
    x0 = start + riser_gaps(fingers, outer)[0] + CENTRE_RISER
    n_riser, r_riser = draw_switch(x0, finger_w, fingers, outer, riser_w=CENTRE_RISER)
    sections[bit].append((x0, fingers, outer, finger_w))
    n_risers[bit].append(n_riser)
    gate_x[bit].append(x0 + body_width(fingers) / 2)
    drop_x[bit] = n_riser
    start += spans[bit] + gap

# ------------------------------------------------------------------------------
# Centre buses, N connectors and the tap
# ------------------------------------------------------------------------------

line_spans = {}
for net, near, far in CENTRE_LINES:
    edge = plate_edge(HALF - 1)
    present = [col for col in (7, 8) if any(bit_at(col, row) == net for row in range(SIZE))]
    spans_x = []
    if 7 in present or net == "VSS":
        spans_x.append((edge - far, edge - near))
    if 8 in present or net == "VSS":
        spans_x.append((mirror(edge - near), mirror(edge - far)))
    line_spans.setdefault(net, []).extend(spans_x)

# a drop runs below its bus, where only the lines of lower buses pass
for bit, (x1, x2) in drop_x.items():
    for lower in range(bit):
        for y1, y2 in line_spans[lower]:
            assert x2 + 0.3 < y1 or x1 > y2 + 0.3, (bit, lower)

edges = [x for spans_x in line_spans.values() for span in spans_x for x in span] + [x for span in drop_x.values() for x in span]
mini_left, mini_right = min(edges) - 1.0, max(edges) + 1.0
for net, levels in mini_bus.items():
    if net == "VSS":
        for low, high in levels:
            rect("Metal3", mini_left, low, mini_right, high)
        continue
    low, high = levels[0]
    xs = [x for span in line_spans[net] for x in span] + list(drop_x[net])
    rect("Metal3", min(xs) - 0.1, low, max(xs) + 0.1, high)
    for x1, x2 in line_spans[net]:
        if x2 < drop_x[net][0] or x1 > drop_x[net][1]:
            via_grid("Via3", x1, low, x2, high, margin=0.005)
        if x2 < drop_x[net][0] < x2 + 0.3 or x1 - 0.3 < drop_x[net][1] < x1:
            rect("Metal4", min(x1, drop_x[net][0]), low, max(x2, drop_x[net][1]), high)

    # drop to the switch's N strap
    finger_w = CENTRE_SWITCHES[net][0]
    strap = switch_y + finger_w - 1.25
    x1, x2 = drop_x[net]
    rect("Metal4", x1, strap, x2, high)
    via_grid("Via3", x1, low, x2, high, pitch=0.41, margin=0.05)
    via_grid("Via3", x1, strap, x2, strap + 0.9, pitch=0.41)

# VSS buses joined at both ends, and to the centre shields
low, high = mini_bus["VSS"][-1]
for x1, x2 in line_spans["VSS"]:
    via_grid("Via3", x1, low, x2, high, margin=0.005)
for x in (mini_left, mini_right - 0.6):
    levels = mini_bus["VSS"]
    rect("Metal4", x, levels[0][0], x + 0.6, levels[-1][1])
    for low, high in levels:
        via_grid("Via3", x, low, x + 0.6, high, margin=0.05)

# N connectors between VSS lines
for net in ("VSS", 5, 6, 7):
    low, high = band_line(net)
    if net == "VSS":
        for index in (0, 2, 4, 6):
            rect("Metal2", ring_left, band_y + index * BAND_PITCH, mirror(ring_left), band_y + index * BAND_PITCH + BAND_LINE)
        continue
    xs = [x for span in n_risers[net] for x in span]
    rect("Metal2", min(xs), low, max(xs), high)

tap_w = mirror(ring_left) - ring_left
place("ptap1", {"w": um(tap_w), "l": "0.78u"}, ring_left, tap_y)
label("Metal1", "VSS", ring_left + 3.0, tap_y + 0.39)

# ------------------------------------------------------------------------------
# Gate lines, R bus, gate resistors and ties
# ------------------------------------------------------------------------------

stub_x = [x for xs in gate_x.values() for x in xs]
res_x = {}
x = array_x + 11.0
for bit in range(BITS - 1, -1, -1):
    while any(abs(x + GATE_RES_W / 2 - s) < 0.7 for s in stub_x):
        x += 0.2
    res_x[bit] = x
    x += 3.0

gate_params = {"w": um(GATE_RES_W), "l": um(GATE_RES_L), "b": "0"}
for bit in range(BITS):
    for x in gate_x[bit]:
        gate_stub(x, bit)
    xr = res_x[bit]
    low, high = g_line(bit)
    rect("Metal2", min(gate_x[bit] + [xr]) - 0.3, low, max(gate_x[bit] + [xr + GATE_RES_W]) + 0.3, high)

    # gate resistor, G on top, B below
    place("rppd", gate_params, xr, gate_res_bottom)
    rect("EXTBlock", xr - 0.2, gate_res_bottom - 0.61, xr + GATE_RES_W + 0.2, gate_res_bottom + GATE_RES_L + 0.61)
    rect("Metal1", xr + 0.02, gate_res_bottom + GATE_RES_L + 0.13, xr + GATE_RES_W - 0.02, gate_res_bottom + GATE_RES_L + 0.63)
    rect("Metal1", xr + 0.35, gate_res_bottom + GATE_RES_L + 0.13, xr + 0.65, high)
    via("Via1", xr + 0.5, (low + high) / 2)
    rect("Metal1", xr + 0.02, gate_res_bottom - 0.43, xr + GATE_RES_W - 0.02, gate_res_bottom - 0.13)
    label("Metal1", f"B{bit}", xr + GATE_RES_W / 2, gate_res_bottom - 0.28)

# R bus on Metal3 to TopMetal1, pinned at the centre
bus_left = block_left + 0.5
for name in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
    rect(name, bus_left, r_bus_y, mirror(bus_left), r_bus_y + R_BUS_H)
x = bus_left + 1.0
while x + 4.0 < mirror(bus_left) - 1.0:
    via_grid("Via3", x, r_bus_y, x + 4.0, r_bus_y + R_BUS_H)
    via_grid("Via4", x, r_bus_y, x + 4.0, r_bus_y + R_BUS_H)
    via_grid("TopVia1", x, r_bus_y, x + 4.0, r_bus_y + R_BUS_H, pitch=0.84, margin=0.42, size=TOP_VIA)
    x += 8.0
label("Metal5", "R", x_mid, r_bus_y + R_BUS_H / 2)

# ties, fed from each N connector or centre switch down to its own row
feed_x = {}
for bit, gap_col in ((5, 4), (6, 3), (7, 2)):
    feed_x[bit] = mirror(plate_edge(gap_col) + 4.37)
for bit in CENTRE_SWITCHES:
    feed_x[bit] = drop_x[bit][0] + 0.15
tie_x = block_left + 1.0
tie_n_x = tie_x + TIE_L + 0.28                 # N heads on the right, R heads on the left
tie_return_x = tie_x - 0.28
tie_row = {bit: tie_y[index] for index, bit in enumerate(sorted(feed_x, key=feed_x.get))}
tie_params = {"w": um(TIE_W), "l": um(TIE_L), "b": "0"}
feed_turn = r_bus_y + R_BUS_H + 0.45          # Metal3 above the bus, Metal1 below
shield_x = tie_n_x + 1.3
for bit in range(BITS):
    row = tie_row[bit]
    x = feed_x[bit]
    place("rppd", tie_params, tie_x, row, 270)
    rect("EXTBlock", tie_x - 0.61, row - 0.7, tie_x + TIE_L + 0.61, row + 0.2)
    via("Via1", tie_return_x, row - 0.25)
    via("Via1", tie_n_x, row - 0.25)
    rect("Metal2", x - 0.15, row - 0.4, tie_n_x + 0.15, row - 0.1)
    via("Via1", x, row - 0.25)
    rect("Metal1", x - 0.15, row - 0.4, x + 0.15, feed_turn + 0.15)
    rect("Metal2", x - 0.15, feed_turn - 0.25, x + 0.15, feed_turn + 0.25)
    via("Via1", x, feed_turn)
    via("Via2", x, feed_turn)
    if bit in CENTRE_SWITCHES:
        finger_w = CENTRE_SWITCHES[bit][0]
        top_y = switch_y + (1.75 if finger_w >= STRIP_FEED else finger_w - 1.25)
    else:
        low, high = band_line(bit)
        top_y = high
        via("Via2", x, (low + high) / 2)
    rect("Metal3", x - 0.15, feed_turn - 0.15, x + 0.15, top_y + 0.3)

# VSS lines between the tie rows, so no two switch nodes run side by side
for row in tie_y[:-1]:
    rect("Metal2", tie_return_x + 0.5, row + 0.45, shield_x + 0.6, row + 0.75)
rect("Metal2", shield_x, tie_y[0] + 0.45, shield_x + 0.6, g_top)

# tie return to R, on Metal3 across the gate lines
turn = g_top - BITS * G_PITCH - 1.8
rect("Metal2", tie_return_x - 0.2, tie_y[0] - 0.45, tie_return_x + 0.2, turn + 0.6)
rect("Metal3", tie_return_x - 0.2, turn, tie_return_x + 0.2, r_bus_y + 1.0)
via_grid("Via2", tie_return_x - 0.2, turn, tie_return_x + 0.2, turn + 0.6, margin=0.005)

# ------------------------------------------------------------------------------
# Fixed part, one each side, and the T spine
# ------------------------------------------------------------------------------

fixed_params = {"w": um(FIXED_W), "l": um(FIXED_L)}
for x in (fixed_x, mirror(fixed_x + FIXED_W)):
    place("cmim", fixed_params, x, fixed_y)
    rect("Metal5", x - PLATE_MARGIN, r_bus_y + 1.0, x + FIXED_W + PLATE_MARGIN, fixed_y)
    rect("TopMetal1", x + 0.5, fixed_y + FIXED_L / 2, x + FIXED_W - 0.5, spine_y + 1.0)
rect("TopMetal1", fixed_x - PLATE_MARGIN, spine_y, mirror(fixed_x - PLATE_MARGIN), spine_y + 6.0)
label("TopMetal1", "T", x_mid, spine_y + 3.0)

out = ROOT / "build/gds" / f"{CELL}.gds"
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))

# ------------------------------------------------------------------------------
# Nets for the wiring resistance check
# ------------------------------------------------------------------------------

# Current enters each switch node at its unit plates and leaves at the
# switch's N strips; on R it enters along the R strips (three points each,
# weighted by the fingers beside them) and the fixed plates, and leaves at
# the pin. Weights count units.

def point(layer, x, y, *weight):
    return [layer, round(x, 4), round(y, 4), *weight]


def plate_points(layer, x, y, w, l, weight, count=6):
    return [point(layer, x + (i + 0.5) * w / count, y + (j + 0.5) * l / count, weight / count ** 2)
            for i in range(count) for j in range(count)]


def bit_strips(bit, net):
    fingers_all = sum(fingers for _, fingers, _, _ in sections[bit])
    for x0, fingers, outer, finger_w in sections[bit]:
        for sx, strip_net, beside in strips(x0, fingers, outer):
            if strip_net == net:
                yield sx, finger_w, 2 ** bit * beside / fingers_all


fixed_units = C_FIXED / 2 / C_UNIT
fixed_corners = (fixed_x, mirror(fixed_x + FIXED_W))
nets = []
for bit in range(BITS - 1, -1, -1):
    units = [(col_x[c] + UNIT_SIDE / 2, row_y[r] + UNIT_SIDE / 2)
             for c in range(SIZE) for r in range(SIZE) if bit_at(c, r) == bit]
    nets.append({
        "name": f"bit {bit} switch node",
        "probe": point("Metal5", *units[0]),
        "sources": [point("Metal5", x, y) for x, y in units],
        "port": ["Metal1"] + [[round(sx - 0.08, 4), round(switch_y, 4), round(sx + 0.08, 4), round(switch_y + finger_w, 4)]
                              for sx, finger_w, _ in bit_strips(bit, "N")],
        "budget_ohm": round(RON_WIDTH / (UNIT_W * 2 ** bit), 3),
        "carried_f": 2 ** bit * C_UNIT,
    })

units = [(col_x[c] + UNIT_SIDE / 2, row_y[r] + UNIT_SIDE / 2)
         for c in range(SIZE) for r in range(SIZE) if bit_at(c, r) != "D"]
nets.append({
    "name": "T at code 255",
    "probe": point("TopMetal1", x_mid, spine_y + 3.0),
    "sources": [point("TopMetal1", x, y) for x, y in units]
               + [p for x in fixed_corners for p in plate_points("TopMetal1", x + 1.0, fixed_y + 1.0, FIXED_W - 2.0,
                                                                  FIXED_L - 2.0, fixed_units)],
    "port": ["TopMetal1", [round(x_mid - 2.0, 4), round(spine_y, 4), round(x_mid + 2.0, 4), round(spine_y + 6.0, 4)]],
    "budget_ohm": 0.25,
    "carried_f": 255 * C_UNIT + C_FIXED,
})
for code, bits in ((255, range(BITS)), (128, [7])):
    sources = [point("Metal1", sx, switch_y + finger_w * part, weight / 3)
               for bit in bits for sx, finger_w, weight in bit_strips(bit, "R") for part in (1 / 6, 1 / 2, 5 / 6)]
    sources += [p for x in fixed_corners for p in plate_points("Metal5", x, fixed_y, FIXED_W, FIXED_L, fixed_units)]
    nets.append({
        "name": f"R at code {code}",
        "probe": point("Metal5", x_mid, r_bus_y + R_BUS_H / 2),
        "sources": sources,
        "port": ["Metal5", [round(x_mid - 2.0, 4), round(r_bus_y, 4), round(x_mid + 2.0, 4), round(r_bus_y + R_BUS_H, 4)]],
        "budget_ohm": 0.25,
        "carried_f": code * C_UNIT + C_FIXED,
    })
(out.parent / f"{CELL}.wires.json").write_text(json.dumps({"cell": CELL, "nets": nets}, indent=1) + "\n")
