# ------------------------------------------------------------------------------
# furl_tuning.py  ·  tuning resistor with its interdigitated triode pair
# ------------------------------------------------------------------------------

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "furl_tuning"

# ------------------------------------------------------------------------------
# Device sizes, um
# ------------------------------------------------------------------------------

PAIR_WIDTH      = 10.0      # XM1, XM2 each
PAIR_FINGERS    = 10
PAIR_LENGTH     = 0.13

SHUNT_WIDTH     = 2.0       # XRF
SHUNT_LENGTH    = 4.065

GATE_RES_WIDTH  = 0.5       # XRG1, XRG2
GATE_RES_LENGTH = 98.19

TIE_WIDTH       = 0.5       # XRT
TIE_LENGTH      = 39.11

# ------------------------------------------------------------------------------
# Wiring, um
# ------------------------------------------------------------------------------

FEED_WIDTH   = 1.2          # T and R buses
STRIP_WIDTH  = 0.3          # T and R risers out of the pair, gate routes
BAR_WIDTH    = 0.3          # gate poly bars
BAR_REACH    = 0.56         # Activ edge to a gate bar, past the dummy gate contacts
BUS_SPACE    = 1.0          # gate bar to the T or R bus
DUMMY_PAD    = 0.15         # Activ edge to the dummy gate contact (Cnt.e 0.14)
GATE_CONTACT = -0.85        # x of both gate contacts
GAP          = 1.0          # between device rows
TAP_HEIGHT   = 0.6
G1_ROUTE_X   = -2.4
G2_ROUTE_X   = -1.6
GRID         = 0.005

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

ACTIV    = layout.layer(1, 0)
POLY     = layout.layer(5, 0)
CONT     = layout.layer(6, 0)
METAL1   = layout.layer(8, 0)
M1_LABEL = layout.layer(8, 25)
METAL2   = layout.layer(10, 0)
VIA1     = layout.layer(19, 0)
EXTBLOCK = layout.layer(111, 0)

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def um(value):
    return f"{round(value, 4):g}u"


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, trans=db.DTrans()):
    cell = layout.create_cell(name, "SG13_dev", params)
    return top.insert(db.DCellInstArray(cell.cell_index(), trans))


def shapes_of(instance, layer):
    cell = layout.cell(instance.cell_index)
    return [shape.dbbox().transformed(instance.dcplx_trans)
            for shape in cell.shapes(layer).each() if not shape.is_text()]


def extblock(instance):
    # Magic writes rppd without EXTBlock, so the top cell carries its own copy.
    for box in shapes_of(instance, EXTBLOCK):
        top.shapes(EXTBLOCK).insert(box)


def resistor(width, length, x, y):
    """Horizontal rppd whose body starts at (x, y) and hangs below y."""
    instance = place("rppd", {"w": um(width), "l": um(length), "b": 0},
                     db.DTrans(db.DTrans.R270, db.DVector(x, y)))
    extblock(instance)
    return sorted(shapes_of(instance, METAL1), key=lambda box: box.left)


def poly_contact(x, y):
    rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via1(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def label(text, x, y):
    top.shapes(M1_LABEL).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# ------------------------------------------------------------------------------
# Triode pair
# ------------------------------------------------------------------------------

# Both devices share one diffusion with MID on every odd row. The two end
# fingers belong to XM1 and the inner ones pair up as XM2 XM2 XM1 XM1 ... XM2 XM2,
# so the pattern is mirror symmetric about the centre. That needs an even
# finger count. A dummy finger closes each end of the diffusion.
if PAIR_FINGERS % 2:
    sys.exit("furl_tuning.py: the common-centroid pattern needs an even PAIR_FINGERS")

pair = place("nmos", {"w": um(2 * PAIR_WIDTH + 2 * PAIR_WIDTH / PAIR_FINGERS), "l": um(PAIR_LENGTH),
                      "ng": 2 * PAIR_FINGERS + 2})
all_rows = sorted(shapes_of(pair, METAL1), key=lambda box: box.left)
all_fingers = sorted(shapes_of(pair, POLY), key=lambda box: box.left)
active = max(shapes_of(pair, ACTIV), key=lambda box: box.area())

outer_rows = (all_rows[0], all_rows[-1])
dummies = (all_fingers[0], all_fingers[-1])
rows = all_rows[1:-1]
fingers = all_fingers[1:-1]

t_rows = [row for index, row in enumerate(rows) if index % 4 == 0]
r_rows = [row for index, row in enumerate(rows) if index % 4 == 2]
mid_rows = rows[1::2]

# Each gate bar lies on its own device's side, XM1 under the T risers and XM2
# under the R risers, so that neither gate couples to the far end of the winding.
g1_bar = active.top + BAR_REACH
g2_bar = active.bottom - BAR_REACH - BAR_WIDTH
bar_left = GATE_CONTACT - 0.15
bar_right = all_fingers[-1].right
rect(POLY, bar_left, g1_bar, bar_right, g1_bar + BAR_WIDTH)
rect(POLY, bar_left, g2_bar, bar_right, g2_bar + BAR_WIDTH)

# XM1 fingers up to G1, XM2 fingers down to G2
for index, finger in enumerate(fingers):
    outer_row = index + index % 2
    if outer_row % 4 == 0:
        rect(POLY, finger.left, finger.top, finger.right, g1_bar + BAR_WIDTH / 2)
    else:
        rect(POLY, finger.left, g2_bar + BAR_WIDTH / 2, finger.right, finger.bottom)

g1_y = g1_bar + BAR_WIDTH / 2
g2_y = g2_bar + BAR_WIDTH / 2
poly_contact(GATE_CONTACT, g1_y)
poly_contact(GATE_CONTACT, g2_y)

# Dummies: gate and outer row on T, the source of the end finger beside them,
# so each is shorted and carries no signal of its own.
for dummy in dummies:
    poly_contact(dummy.center().x, active.top + DUMMY_PAD + 0.08)

# Every MID row lies between one XM1 and one XM2 finger, so the strap carries
# only the difference current and stays narrow.
for row in mid_rows:
    via1(row.center().x, active.center().y)
rect(METAL2, mid_rows[0].center().x - 0.145, active.center().y - 0.25,
     mid_rows[-1].center().x + 0.145, active.center().y + 0.25)

# ------------------------------------------------------------------------------
# Fixed shunt and carrier feeds
# ------------------------------------------------------------------------------

t_bus = g1_bar + BAR_WIDTH + BUS_SPACE
r_bus = g2_bar - BUS_SPACE
shunt_x = active.right + 1.2
shunt_y = snap(active.center().y - SHUNT_LENGTH / 2)

shunt = place("rppd", {"w": um(SHUNT_WIDTH), "l": um(SHUNT_LENGTH), "b": 0},
              db.DTrans(shunt_x, shunt_y))
extblock(shunt)
r_head, t_head = sorted(shapes_of(shunt, METAL1), key=lambda box: box.bottom)

# T and R risers, then the buses, which step onto the shunt heads from outside.
# The end risers are widened over the outer rows and the dummy gate contacts.
for row in t_rows[1:-1]:
    x = row.center().x
    rect(METAL1, x - STRIP_WIDTH / 2, active.top, x + STRIP_WIDTH / 2, t_bus)
for outer, row in zip(outer_rows, (t_rows[0], t_rows[-1])):
    rect(METAL1, min(outer.left, row.left), active.top, max(outer.right, row.right), t_bus)
for row in r_rows:
    x = row.center().x
    rect(METAL1, x - STRIP_WIDTH / 2, active.bottom, x + STRIP_WIDTH / 2, r_bus)

feed_left = outer_rows[0].left
r_feed_left = r_rows[0].center().x - STRIP_WIDTH / 2
feed_right = shunt_x - 0.2
rect(METAL1, feed_left, t_bus, feed_right, t_bus + FEED_WIDTH)
rect(METAL1, feed_right - FEED_WIDTH, t_bus, feed_right, max(t_bus + FEED_WIDTH, t_head.top))
rect(METAL1, feed_right - FEED_WIDTH, t_head.bottom, t_head.right, max(t_bus + FEED_WIDTH, t_head.top))

rect(METAL1, r_feed_left, r_bus - FEED_WIDTH, feed_right, r_bus)
rect(METAL1, feed_right - FEED_WIDTH, min(r_bus - FEED_WIDTH, r_head.bottom), feed_right, r_bus)
rect(METAL1, feed_right - FEED_WIDTH, min(r_bus - FEED_WIDTH, r_head.bottom), r_head.right, r_head.top)

label("T", (feed_left + feed_right) / 2, t_bus + FEED_WIDTH / 2)
label("R", (r_feed_left + feed_right) / 2, r_bus - FEED_WIDTH / 2)

# ------------------------------------------------------------------------------
# DC tie and substrate tap
# ------------------------------------------------------------------------------

tie_y = min(r_bus - FEED_WIDTH, r_head.bottom) - GAP
tie_x = r_rows[0].center().x + 0.5
tie_start, tie_end = resistor(TIE_WIDTH, TIE_LENGTH, tie_x, tie_y)
rect(METAL1, tie_start.left, tie_start.bottom, tie_start.right, r_bus - FEED_WIDTH)

tap_y = tie_y - TIE_WIDTH - GAP
tap_length = tie_end.right + 0.5
tap = place("ptap1", {"w": um(tap_length), "l": um(TAP_HEIGHT)},
            db.DTrans(0, tap_y - TAP_HEIGHT))
tap_metal = max(shapes_of(tap, METAL1), key=lambda box: box.area())
rect(METAL1, tie_end.left, tap_metal.bottom, tie_end.right, tie_end.top)
label("VSS", tap_metal.center().x, tap_metal.center().y)

# ------------------------------------------------------------------------------
# Gate resistors
# ------------------------------------------------------------------------------

gate_x = G2_ROUTE_X + STRIP_WIDTH / 2 + 0.13
gate2_y = tap_y - TAP_HEIGHT - GAP
gate1_y = gate2_y - GATE_RES_WIDTH - GAP
gate2_start, gate2_end = resistor(GATE_RES_WIDTH, GATE_RES_LENGTH, gate_x, gate2_y)
gate1_start, gate1_end = resistor(GATE_RES_WIDTH, GATE_RES_LENGTH, gate_x, gate1_y)

# G2 straight down from its bar on the R side, G1 from the T side round the
# outside, clear of the R bus
rect(METAL1, G2_ROUTE_X - STRIP_WIDTH / 2, g2_y - 0.15, GATE_CONTACT, g2_y + 0.15)
rect(METAL1, G2_ROUTE_X - STRIP_WIDTH / 2, gate2_start.bottom, G2_ROUTE_X + STRIP_WIDTH / 2, g2_y + 0.15)

g1_low = gate1_start.center().y
rect(METAL1, G1_ROUTE_X - STRIP_WIDTH / 2, g1_y - 0.15, GATE_CONTACT, g1_y + 0.15)
rect(METAL1, G1_ROUTE_X - STRIP_WIDTH / 2, g1_low - 0.15, G1_ROUTE_X + STRIP_WIDTH / 2, g1_y + 0.15)
rect(METAL1, G1_ROUTE_X - STRIP_WIDTH / 2, g1_low - 0.15, gate1_start.right, g1_low + 0.15)

rect(METAL1, gate2_end.left, gate1_end.bottom, gate2_end.right, gate2_end.top)
label("VG", gate2_end.center().x, gate2_end.center().y)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
layout.write(os.path.join(ROOT, "build", "gds", CELL + ".gds"))
