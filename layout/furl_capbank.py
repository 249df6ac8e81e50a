#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# furl_capbank.py  ·  cap bank array, switches and ties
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
FIXED_SIDE    = 32.45    # XCF
UNIT_W        = 3.6      # switch width per unit
SWITCH_L      = 0.13
GATE_RES_W    = 1.0      # XRGk, 5 kohm
GATE_RES_L    = 19.2
TIE_W         = 0.5      # XRTk, 100 kohm
TIE_L         = 192.0
C_UNIT        = 12.99e-15   # cap_cmim at 2.89 um, 1.5 fF/um2 and 40 aF/um
C_FIXED       = 1.585e-12
RON_WIDTH     = 831.0    # ohm um, switch on-resistance at ss, 1.08 V, 105 C
BITS          = 8

# Switch fingers by bit: finger width (um), count, and the net of the outer
# strips. Bits 3 to 6 give their outer strips to R and bit 7 keeps them on N,
# because junction on N raises a bit's step. Of the splits measured, this one
# left the smallest worst code step.
FINGERS = {
    7: (14.4, 32, "N"),
    6: (14.4, 16, "R"),
    5: (14.4, 8,  "R"),
    4: (14.4, 4,  "R"),
    3: (14.4, 2,  "R"),
    2: (14.4, 1,  "N"),
    1: (7.2,  1,  "N"),
    0: (3.6,  1,  "N"),
}
ROW_H         = max(width for width, _, _ in FINGERS.values())
FEED_BOTH_W   = 14.4     # strips fed at both ends
LINE_GAP      = 0.6      # between the R and N lines at each end

# The ties return to TIE_NET. Any other name leaves the return line off R and
# labels it as a port of that name, for a separate tie bias.
TIE_NET       = "R"

# ------------------------------------------------------------------------------
# Array plan
# ------------------------------------------------------------------------------

# Columns 0..15 hold one bit each, mirrored about the centre, except the two
# centre columns, which share bits 4 to 0 row by row. "D" is the shorted dummy.
COLUMN_BITS = [7, 6, 7, 5, 7, 6, 7, None, None, 7, 6, 7, 5, 7, 6, 7]
CENTRE_ROWS = {
    7: [4, 4, 4, 4, 3, 3, 2, 1, 0, 2, 3, 3, 4, 4, 4, 4],
    8: [4, 4, 4, 4, 3, 3, 2, "D", 1, 2, 3, 3, 4, 4, 4, 4],
}
SIZE = 16

# Every channel carries five slots between VSS shields, so no two bits of a
# column run side by side. The other slots of a single-bit column stay VSS:
# wiring on a switch node to VSS lowers the code-0 capacitance, but all of it
# lands on R at full code.
SLOT = {7: 0, 6: 0, 5: 0, 4: 0, 3: 1, 2: 2, 1: 3, 0: 4}
SLOTS = 5

# ------------------------------------------------------------------------------
# Pitches and clearances (um)
# ------------------------------------------------------------------------------

PLATE_MARGIN  = 0.6      # Metal5 around the MIM, from the PCell
PITCH_X       = 10.4
PITCH_Y       = 6.0
LINE_W        = 0.2
LINE_PITCH    = 0.41
CHANNEL_GAP   = 0.4      # plate edge to the nearest channel line
TAB_Y         = 1.295    # bottom of the plate tab, from the MIM corner
TAB_W         = 0.3
STRAP_X       = (0.185, 2.705)   # TopMetal1 of the unit PCell
FINGER_PITCH  = 0.51     # nmos PCell at l = 0.13 um
VIA           = 0.19
TOP_VIA       = 0.42
ENDCAP        = 0.06
SPINE_W       = 0.6
SWITCH_MARGIN = 2.5      # strap overhang left of each switch
SWITCH_GAP    = 3.0
TIE_PITCH     = 1.6

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "TopMetal1": (126, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(name, x, y, size=VIA):
    h = size / 2
    rect(name, x - h, y - h, x + h, y + h)


def via_grid(name, x1, y1, x2, y2, pitch=0.5):
    nx = max(1, int((x2 - x1 - 0.2 - VIA) / pitch) + 1)
    ny = max(1, int((y2 - y1 - 0.2 - VIA) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            via(name, x0 + i * pitch, y0 + j * pitch)


def stack(x1, y1, x2, y2, low, high):
    """Pads and via grids from Metal<low> up to Metal<high>."""
    for n in range(low, high + 1):
        rect(f"Metal{n}", x1, y1, x2, y2)
    for n in range(low, high):
        via_grid(f"Via{n}", x1, y1, x2, y2)


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(pcell, params, x, y, angle=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, angle, False, x, y)))
    return cell


def um(value):
    return f"{value:.4g}u"


# ------------------------------------------------------------------------------
# Floor plan, bottom up
# ------------------------------------------------------------------------------

spine_x = 0.5                                  # VSS spine, Metal3
tie_x = spine_x + SPINE_W + 2.5                # left heads of the ties
tie_y = [3.0 + 0.7 + i * TIE_PITCH for i in range(BITS)]
gate_res_bottom = tie_y[-1] + 0.2 + 1.6
switch_y = gate_res_bottom + GATE_RES_L + 0.61 + 0.9
band_bottom = switch_y + ROW_H + 2.0
band_lines = 2 * BITS + 1
band_top = band_bottom + (band_lines - 1) * LINE_PITCH + LINE_W
array_x = spine_x + SPINE_W + 6.0              # MIM corner of dummy column -1
array_y = band_top + 2.5                       # MIM corner of dummy row -1
col_x = {c: array_x + (c + 1) * PITCH_X for c in range(-1, SIZE + 1)}
row_y = {r: array_y + (r + 1) * PITCH_Y for r in range(-1, SIZE + 1)}
array_top = row_y[SIZE] + UNIT_SIDE + PLATE_MARGIN
bar_y = array_top + 0.6                        # VSS bar, Metal3
spine_t = bar_y + 0.4 + 2.0                    # T spine, TopMetal1
fixed_x = col_x[SIZE] + UNIT_SIDE + PLATE_MARGIN + 10.0 + PLATE_MARGIN
fixed_y = array_top - PLATE_MARGIN - FIXED_SIDE


def bit_at(col, row):
    if col < 0 or col >= SIZE or row < 0 or row >= SIZE:
        return "D"
    if COLUMN_BITS[col] is not None:
        return COLUMN_BITS[col]
    return CENTRE_ROWS[col][row]


def line_x(col, index):
    """Left edge of channel line index (0 at the plate) left of column col."""
    return col_x[col] - PLATE_MARGIN - CHANNEL_GAP - LINE_W - index * LINE_PITCH


def band_line_y(index):
    """Bottom edge of band line index, 0 at the top."""
    return band_top - LINE_W - index * LINE_PITCH


def bus_line(bit):
    return 2 * (BITS - 1 - bit) + 1


# ------------------------------------------------------------------------------
# Unit array with its dummy ring
# ------------------------------------------------------------------------------

unit_params = {"w": um(UNIT_SIDE), "l": um(UNIT_SIDE)}
channel_left = line_x(0, 2 * SLOTS) - col_x[0]
for col in range(-1, SIZE + 1):
    for row in range(-1, SIZE + 1):
        x, y = col_x[col], row_y[row]
        place("cmim", unit_params, x, y)
        rect("Metal5", x + channel_left - 0.1, y + TAB_Y, x - PLATE_MARGIN, y + TAB_Y + TAB_W)
        bit = bit_at(col, row)
        if bit == "D":
            # Dummies tie both plates to T. The TopVia1 sits below the plate
            # under the dummy's own strap, clear of the channel lines.
            rect("Metal5", x + 1.13, y - PLATE_MARGIN - 0.62, x + 1.75, y - PLATE_MARGIN)
            via("TopVia1", x + 1.44, y - PLATE_MARGIN - 0.31, TOP_VIA)
        else:
            line = line_x(col, 2 * SLOT[bit] + 1)
            via("Via4", line + LINE_W / 2, y + TAB_Y + TAB_W / 2)

# T straps, one a column, joined on the spine above the array
for col in range(-1, SIZE + 1):
    x = col_x[col]
    rect("TopMetal1", x + STRAP_X[0], row_y[-1] - PLATE_MARGIN - 1.0, x + STRAP_X[1], spine_t)
rect("TopMetal1", col_x[-1] + STRAP_X[0], spine_t, fixed_x + FIXED_SIDE - 0.475, spine_t + 2.0)
label("TopMetal1", "T", col_x[SIZE // 2] + 1.4, spine_t + 1.0)

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

line_bottom_vss = band_top + 0.5
line_top = bar_y + 0.4
bus_extent = {bit: [] for bit in range(BITS)}
for col in range(-1, SIZE + 1):
    for index in range(2 * SLOTS + 1):
        x = line_x(col, index)
        bits = {bit_at(col, row) for row in range(SIZE)} - {"D"}
        owner = [b for b in bits if index == 2 * SLOT[b] + 1]
        vss_from = line_bottom_vss
        if owner:
            bit = owner[0]
            rows = [row for row in range(SIZE) if bit_at(col, row) == bit]
            n_top = row_y[max(rows)] + TAB_Y + TAB_W + 0.5
            y_bus = band_line_y(bus_line(bit))
            rect("Metal4", x, y_bus - ENDCAP, x + LINE_W, n_top)
            via("Via3", x + LINE_W / 2, y_bus + LINE_W / 2)
            bus_extent[bit].append(x)
            vss_from = n_top + 0.3
        rect("Metal4", x, vss_from, x + LINE_W, line_top)
        via("Via3", x + LINE_W / 2, line_top - 0.2)

rect("Metal3", spine_x, bar_y, line_x(SIZE, 0) + LINE_W + 0.3, bar_y + 0.4)

# ------------------------------------------------------------------------------
# Switches, gate resistors and ties
# ------------------------------------------------------------------------------

def switch_width(fingers):
    return 0.3 + FINGER_PITCH * fingers


def strap_y(bit):
    """Bottom of the N strap, near the top of the switch."""
    return switch_y + FINGERS[bit][0] - 1.25


def draw_switch(bit, x):
    """One switch, sources on the upper strap (N), drains on the R bus."""
    finger_w, fingers, outer = FINGERS[bit]
    assert abs(finger_w * fingers - UNIT_W * 2 ** bit) < 1e-6
    place("nmos", {"w": um(finger_w * fingers), "l": um(SWITCH_L), "ng": str(fingers)}, x, switch_y)
    width = switch_width(fingers)
    y = switch_y
    top = strap_y(bit) + 0.07

    # source and drain straps
    # Strips of FEED_BOTH_W or longer are fed at both ends, because a 0.16 um
    # Metal1 strip fed from one end adds about a quarter to the on-resistance
    # of a 14.4 um finger.
    both = finger_w >= FEED_BOTH_W
    for strip in range(fingers + 1):
        sx = x + 0.15 + FINGER_PITCH * strip
        on_n = strip % 2 == (0 if outer == "N" else 1)
        pads = [top, y + 1.22 + LINE_GAP] if on_n else [y + 0.32, top - 0.9 - LINE_GAP]
        for low in pads[:2 if both else 1]:
            rect("Metal1", sx - 0.13, low - 0.02, sx + 0.13, low + 0.78)
            via("Via1", sx, low + 0.13)
            via("Via1", sx, low + 0.63)
    rect("Metal2", x - SWITCH_MARGIN, strap_y(bit), x + width, strap_y(bit) + 0.9)
    if both:
        # lower N line, joined on the tie feed
        lower = y + 1.15 + LINE_GAP
        rect("Metal2", x - 1.2, lower, x + width, lower + 0.9)
        via("Via2", x - 1.0, lower + 0.45)

        # upper R line, dropped to the R bus on the right
        riser = x + width + 0.6
        upper = strap_y(bit) - LINE_GAP - 0.9
        rect("Metal2", x, upper, riser + 0.2, upper + 0.9)
        rect("Metal3", riser - 0.15, y + 0.45, riser + 0.15, upper + 0.7)
        via("Via2", riser, y + 0.7)
        via("Via2", riser, upper + 0.45)

    # gate comb below the active area
    first, last = x + 0.255, x + 0.555 + FINGER_PITCH * (fingers - 1)
    rect("GatPoly", first, y - 0.58, last, y - 0.17)
    for finger in range(fingers):
        gx = x + 0.405 + FINGER_PITCH * finger
        rect("Cont", gx - 0.08, y - 0.465, gx + 0.08, y - 0.305)
    rect("Metal1", min(first, x + 0.1), y - 0.53, max(last, x + width - 0.1), y - 0.24)
    return width


# The row is placed so that bit 7 drops to its bus at the centroid of its
# columns. Its whole current runs along 0.2 um bus lines, which the capacitance
# extraction does not show.
pitches = [switch_width(FINGERS[bit][1]) + SWITCH_GAP + SWITCH_MARGIN for bit in range(BITS)]
columns_7 = [line_x(col, 2 * SLOT[7] + 1) for col in range(SIZE) if COLUMN_BITS[col] == 7]
x = max(tie_x + 5.0, sum(columns_7) / len(columns_7) + 2.0 - sum(pitches[:BITS - 1]))

switch_x = {}
for bit in range(BITS):
    switch_x[bit] = x
    x += draw_switch(bit, x) + SWITCH_GAP + SWITCH_MARGIN
switch_right = x - SWITCH_GAP - SWITCH_MARGIN

tie_return_x = tie_x + TIE_L + 0.28
r_bus_right = max(tie_return_x + 0.5, fixed_x + 4.5)
rect("Metal2", switch_x[0] - SWITCH_MARGIN, switch_y + 0.25, r_bus_right, switch_y + 1.15)
label("Metal2", "R", r_bus_right - 0.5, switch_y + 0.7)

gate_params = {"w": um(GATE_RES_W), "l": um(GATE_RES_L), "b": "0"}
tie_params = {"w": um(TIE_W), "l": um(TIE_L), "b": "0"}
for bit in range(BITS):
    x = switch_x[bit]
    centre = x + switch_width(FINGERS[bit][1]) / 2

    # gate resistor, G on top, B below
    res_x = centre - GATE_RES_W / 2
    place("rppd", gate_params, res_x, gate_res_bottom)
    rect("EXTBlock", res_x - 0.2, gate_res_bottom - 0.61, res_x + GATE_RES_W + 0.2, gate_res_bottom + GATE_RES_L + 0.61)
    rect("Metal1", res_x + 0.02, gate_res_bottom + GATE_RES_L + 0.13, res_x + GATE_RES_W - 0.02, switch_y - 0.24)
    rect("Metal1", res_x + 0.02, gate_res_bottom - 0.43, res_x + GATE_RES_W - 0.02, gate_res_bottom - 0.13)
    label("Metal1", f"B{bit}", centre, gate_res_bottom - 0.28)

    # switch node from the band
    drop = x - 2.0
    y_bus = band_line_y(bus_line(bit))
    rect("Metal2", drop - 0.2, strap_y(bit) + 0.65, drop + 0.2, y_bus + LINE_W + ENDCAP)
    via("Via2", drop, y_bus + LINE_W / 2)
    bus_extent[bit].append(drop - 0.2)

    # tie, fed down from the switch strap and along its own row
    feed = x - 1.0
    row = tie_y[BITS - 1 - bit]
    rect("Metal3", feed - 0.15, row - 0.4, feed + 0.15, strap_y(bit) + 0.65)
    via("Via2", feed, strap_y(bit) + 0.45)
    via("Via2", feed, row - 0.25)
    rect("Metal2", tie_x - 0.43, row - 0.4, feed + 0.15, row - 0.1)
    place("rppd", tie_params, tie_x, row, 270)
    rect("EXTBlock", tie_x - 0.61, row - 0.7, tie_x + TIE_L + 0.61, row + 0.2)
    via("Via1", tie_x - 0.28, row - 0.25)
    via("Via1", tie_return_x, row - 0.25)

# tie return, joined to R unless re-tied
return_top = switch_y + 0.6 if TIE_NET == "R" else gate_res_bottom
rect("Metal2", tie_return_x - 0.2, tie_y[0] - 0.45, tie_return_x + 0.2, return_top)
if TIE_NET != "R":
    label("Metal2", TIE_NET, tie_return_x, tie_y[0])

# band buses between VSS shields
band_right = max(max(v) for v in bus_extent.values()) + LINE_W + 0.5
for index in range(band_lines):
    y = band_line_y(index)
    if index % 2 == 0:
        rect("Metal3", spine_x, y, band_right, y + LINE_W)
for bit in range(BITS):
    y = band_line_y(bus_line(bit))
    rect("Metal3", min(bus_extent[bit]) - 0.1, y, max(bus_extent[bit]) + LINE_W + 0.1, y + LINE_W)

# ------------------------------------------------------------------------------
# Fixed capacitor
# ------------------------------------------------------------------------------

place("cmim", {"w": um(FIXED_SIDE), "l": um(FIXED_SIDE)}, fixed_x, fixed_y)
rect("TopMetal1", fixed_x + 0.475, fixed_y + FIXED_SIDE - 0.475, fixed_x + FIXED_SIDE - 0.475, spine_t + 2.0)
rect("Metal5", fixed_x + 1.0, switch_y + 0.25, fixed_x + 4.0, fixed_y)
stack(fixed_x + 1.0, switch_y + 0.25, fixed_x + 4.0, switch_y + 1.15, 2, 5)

# ------------------------------------------------------------------------------
# VSS spine and substrate tap
# ------------------------------------------------------------------------------

# One long tap above the switch row keeps every switch within the latch-up
# distance of a substrate tie.
tap_y = switch_y + ROW_H + 0.7
tap_right = switch_right + 1.0
place("ptap1", {"w": um(tap_right - spine_x), "l": "0.78u"}, spine_x, tap_y)
rect("Metal3", spine_x, tap_y, spine_x + SPINE_W, bar_y + 0.4)
stack(spine_x, tap_y + 0.14, spine_x + SPINE_W, tap_y + 0.64, 1, 3)
label("Metal1", "VSS", spine_x + 2.0, tap_y + 0.39)

out = ROOT / "build/gds" / f"{CELL}.gds"
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))

# ------------------------------------------------------------------------------
# Nets for the wiring resistance check
# ------------------------------------------------------------------------------


def strips(bit):
    finger_w, fingers, outer = FINGERS[bit]
    x = switch_x[bit]
    found = {"N": [], "R": []}
    for strip in range(fingers + 1):
        sx = x + 0.15 + FINGER_PITCH * strip
        on_n = strip % 2 == (0 if outer == "N" else 1)
        adjacent = (strip > 0) + (strip < fingers)
        found["N" if on_n else "R"].append((sx, adjacent))
    return found


def plate_grid(x, y, side, count=8):
    step = side / count
    return [(x + (i + 0.5) * step, y + (j + 0.5) * step) for i in range(count) for j in range(count)]


def r_sources(bits):
    sources = []
    for bit in bits:
        finger_w, fingers, _ = FINGERS[bit]
        for sx, adjacent in strips(bit)["R"]:
            sources.append(["Metal1", round(sx, 4), round(switch_y + finger_w / 2, 4), 2 ** bit * adjacent / fingers])
    fixed = plate_grid(fixed_x, fixed_y, FIXED_SIDE)
    sources += [["Metal5", round(px, 4), round(py, 4), C_FIXED / C_UNIT / len(fixed)] for px, py in fixed]
    return sources


nets = []
for bit in range(BITS - 1, -1, -1):
    units = [(col_x[c], row_y[r]) for c in range(SIZE) for r in range(SIZE) if bit_at(c, r) == bit]
    finger_w = FINGERS[bit][0]
    nets.append({
        "name": f"bit {bit} switch node",
        "probe": ["Metal5", round(units[0][0] + 1.445, 4), round(units[0][1] + 1.445, 4)],
        "sources": [["Metal5", round(ux + 1.445, 4), round(uy + 1.445, 4)] for ux, uy in units],
        "port": ["Metal1"] + [[round(sx - 0.08, 4), round(switch_y, 4), round(sx + 0.08, 4), round(switch_y + finger_w, 4)]
                              for sx, _ in strips(bit)["N"]],
        "budget_ohm": round(RON_WIDTH / (UNIT_W * 2 ** bit), 3),
        "carried_f": 2 ** bit * C_UNIT,
    })

t_label = (col_x[SIZE // 2] + 1.4, spine_t + 1.0)
units = [(col_x[c], row_y[r]) for c in range(SIZE) for r in range(SIZE)]
fixed = plate_grid(fixed_x + 0.475, fixed_y + 0.475, FIXED_SIDE - 0.95)
nets.append({
    "name": "T at code 255",
    "probe": ["TopMetal1", *t_label],
    "sources": [["TopMetal1", round(ux + 1.445, 4), round(uy + 1.445, 4)] for ux, uy in units]
               + [["TopMetal1", round(px, 4), round(py, 4), C_FIXED / C_UNIT / len(fixed)] for px, py in fixed],
    "port": ["TopMetal1", [t_label[0] - 1.0, spine_t, t_label[0] + 1.0, spine_t + 2.0]],
    "budget_ohm": 0.25,
    "carried_f": 255 * C_UNIT + C_FIXED,
})
r_pin = [r_bus_right - 0.9, switch_y + 0.25, r_bus_right, switch_y + 1.15]
for code, bits in ((255, range(BITS)), (128, [7])):
    nets.append({
        "name": f"R at code {code}",
        "probe": ["Metal2", r_bus_right - 0.5, switch_y + 0.7],
        "sources": r_sources(bits),
        "port": ["Metal2", r_pin],
        "budget_ohm": 0.25,
        "carried_f": code * C_UNIT + C_FIXED,
    })
(out.parent / f"{CELL}.wires.json").write_text(json.dumps({"cell": CELL, "nets": nets}, indent=1) + "\n")
