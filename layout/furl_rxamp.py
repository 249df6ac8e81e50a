# ------------------------------------------------------------------------------
# furl_rxamp.py  ·  common-gate RX amplifier with matched sink
# ------------------------------------------------------------------------------

import json
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "furl_rxamp"

# ------------------------------------------------------------------------------
# Device sizes, um (as in netlist/furl_rxamp.spice)
# ------------------------------------------------------------------------------

MIRROR_WIDTH    = 2.0       # XMS, XMB0, XMB1, XMB2 and the dummies, a finger
MIRROR_LENGTH   = 0.5
SINK_FINGERS    = 100       # XMS, drawn as two halves about the references

ENABLE_WIDTH    = 16.0      # XMEN
ENABLE_FINGERS  = 2
CG_WIDTH        = 64.0      # XMCG
CG_FINGERS      = 8
REPLICA_WIDTH   = 0.64      # XMR
SHORT_LENGTH    = 0.13

PMOS_FINGER     = 8.0       # XMP0, XMBL, XMP1, XMP2 fingers
PMOS_LENGTH     = 0.5
BLEED_FINGERS   = 31        # XMBL
SOURCE_FINGERS  = 4         # XMP1, XMP2

LOAD_WIDTH      = 4.0       # XRL
LOAD_LENGTH     = 23.1
SHIFT_WIDTH     = 1.0       # XRX
SHIFT_LENGTH    = 66.0

COUPLING_SIDE   = 70.7      # XCCA, XCCB
DECOUPLE_SIDE   = 36.0      # XCG, XCN, XCP

# ------------------------------------------------------------------------------
# Plan, um
# ------------------------------------------------------------------------------

X0            = 151.2       # left edge of the device rows, right of XCCB
SINK_ROW_Y    = 1.6         # Activ bottom of the sink row
SMALL_ROW_Y   = 7.2         # Activ bottom of XMCG and XMEN
PMOS_ROW_Y    = 20.82       # Activ bottom of the PMOS row
CAP_ROW_Y     = 34.0        # MIM bottom of the decoupling caps
ISLAND_GAP    = 0.6
BAR           = 0.34        # gate poly bars
DRAIN_BAR_AT  = 0.82        # drain bar from the Activ edge
BUS           = 0.5
SOURCE_GAP    = 0.6
DUMMY_PAD     = 0.15        # Activ edge to a dummy's gate contact (Cnt.e 0.14)
TAP_HEIGHT    = 3.0         # VSS bus on Metal1 and Metal2 over the substrate tap
NTAP_HEIGHT   = 1.0         # NBL.a
PLATE_MARGIN  = 0.6         # Metal5 around the MIM, from the PCell
COUPLING_GAP  = 2.0
TAB_REACH     = 2.0         # MIM edge to the centre of a plate's top via
STRAP         = 0.5
TRUNK         = 1.0
GRID          = 0.005

# Every DC path is held to the kit's maximum current densities (SG13G2 Process
# Specification, section 2.15): 1 mA/um on Metal1 wider than 0.36 um and 0.36 mA
# on a narrower line, 2 mA/um on Metal2 to Metal5, 0.3 mA a contact and 0.4 mA
# a Via1 to Via4 cut.
SINK_BAR      = 1.2         # S drain bar over the near sink half, up to 1.06 mA
SINK_BAR_FAR  = 0.6         # and over the far half, up to 0.53 mA
CG_DRAIN_BAR  = 1.0         # OUT bar over the common-gate drains, up to 0.5 mA
BLEED_BAR     = 1.2         # OUT bar under the bleed drains, up to 0.75 mA
VDD_RAIL      = 1.6         # Metal1 over the n-tap, up to 1 mA
CG_RISER      = 0.3         # each common-gate source row onto the S plate, 0.25 mA
CG_SOURCE_GAP = 0.3         # common-gate Activ to the S plate
S_FIELD_LEFT  = 144.7       # S via field, clear of the IN plate's Metal5 (Mn.f)
S_FIELD_RIGHT = 150.1
S_FIELD_LOW   = 0.5

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

ACTIV     = layout.layer(1, 0)
POLY      = layout.layer(5, 0)
CONT      = layout.layer(6, 0)
METAL1    = layout.layer(8, 0)
METAL2    = layout.layer(10, 0)
METAL3    = layout.layer(30, 0)
METAL4    = layout.layer(50, 0)
METAL5    = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)
VIA1      = layout.layer(19, 0)
VIA2      = layout.layer(29, 0)
VIA3      = layout.layer(49, 0)
VIA4      = layout.layer(66, 0)
TOPVIA1   = layout.layer(125, 0)
NWELL     = layout.layer(31, 0)
PSD       = layout.layer(14, 0)
EXTBLOCK  = layout.layer(111, 0)
M1_LABEL  = layout.layer(8, 25)
M5_LABEL  = layout.layer(67, 25)

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def um(value):
    return f"{round(value, 4):g}u"


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def hwire(layer, x1, x2, y, width=STRAP):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=STRAP):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def place(name, params, trans=db.DTrans()):
    cell = layout.create_cell(name, "SG13_dev", params)
    return top.insert(db.DCellInstArray(cell.cell_index(), trans))


def shapes_of(instance, layer):
    cell = layout.cell(instance.cell_index)
    boxes = {shape.dbbox().transformed(instance.dcplx_trans)
             for shape in cell.shapes(layer).each() if not shape.is_text()}
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def stack(x, y, bottom, top_layer, columns=2, rows=2):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}
    return place("via_stack", params, db.DTrans(snap(x), snap(y)))


def poly_contact(x, y):
    rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via1(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via_array(cut, x1, y1, x2, y2, size=0.19, space=(0.22, 0.29), inset=0.05):
    """Cuts filling a box, spaced wider in y as Vn.b1 asks of arrays over 3 by 3."""
    columns = int((x2 - x1 - 2 * inset + space[0]) // (size + space[0]))
    rows = int((y2 - y1 - 2 * inset + space[1]) // (size + space[1]))
    left = (x1 + x2 - columns * size - (columns - 1) * space[0]) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space[1]) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space[0])
            y = bottom + row * (size + space[1])
            rect(cut, x, y, x + size, y + size)
    return columns * rows


def via_field(x1, y1, x2, y2, layers, clear=0.0):
    """Plates on every layer of a stack over one box, with full cut arrays between
    them; the arrays keep clear of the box's left edge by clear."""
    cuts = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}
    for layer in layers:
        rect(layer, x1, y1, x2, y2)
    for lower, upper in zip(layers, layers[1:]):
        if upper == TOPMETAL1:
            via_array(TOPVIA1, x1 + clear, y1, x2, y2, 0.42, (0.42, 0.42), 0.42)
        else:
            via_array(cuts[lower], x1 + clear, y1, x2, y2)


def label(layer, text, x, y):
    top.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def resistor(width, length, x, y, rotation=db.DTrans.R0):
    """rppd with its heads, lowest or leftmost first."""
    instance = place("rppd", {"w": um(width), "l": um(length), "b": 0},
                     db.DTrans(rotation, db.DVector(snap(x), snap(y))))
    # Magic writes rppd without EXTBlock, so the top cell carries its own copy.
    for box in shapes_of(instance, EXTBLOCK):
        top.shapes(EXTBLOCK).insert(box)
    return sorted(shapes_of(instance, METAL1), key=lambda box: (box.left, box.bottom) if rotation else (box.bottom, box.left))


def capacitor(side, x, y):
    """MIM whose dielectric starts at (x, y); returns its MIM box."""
    instance = place("cmim", {"w": um(side), "l": um(side)}, db.DTrans(snap(x), snap(y)))
    return max(shapes_of(instance, layout.layer(36, 0)), key=lambda box: box.area())


def top_plate_via(plate, x, side=-1):
    """TopMetal1 tab from a MIM's lower (side -1) edge to a Metal3 landing at x."""
    y = plate.bottom - TAB_REACH if side < 0 else plate.top + TAB_REACH
    rect(TOPMETAL1, x - 0.82, y, x + 0.82, plate.bottom + 0.5 if side < 0 else plate.top - 0.5)
    stack(x, y, "Metal3", "TopMetal1")
    return y


class Device:
    """One MOS PCell. Drains and the gate bar face one way, sources the other."""

    def __init__(self, model, width, length, fingers, x, y, face=1, drain_width=BUS):
        trans = db.DTrans(snap(x), snap(y)) if face > 0 else db.DTrans(db.DTrans.M0, db.DVector(snap(x), snap(y)))
        self.drain_width = drain_width
        params = {"w": um(width), "l": um(length), "ng": fingers}
        self.instance = place(model, params, trans)
        self.rows = shapes_of(self.instance, METAL1)
        self.gates = shapes_of(self.instance, POLY)
        self.active = max(shapes_of(self.instance, ACTIV), key=lambda box: box.area())
        self.face = face
        self.near = self.active.top if face > 0 else self.active.bottom
        self.far = self.active.bottom if face > 0 else self.active.top

    def out(self, distance):
        return self.near + self.face * distance

    def back(self, distance):
        return self.far - self.face * distance

    @property
    def drains(self):
        return self.rows[1::2]

    @property
    def sources(self):
        return self.rows[0::2]

    @property
    def bar_y(self):
        return self.out(0.18 + BAR / 2)

    @property
    def drain_y(self):
        return self.out(DRAIN_BAR_AT + self.drain_width / 2)

    @property
    def source_y(self):
        return self.back(SOURCE_GAP + BUS / 2)

    def gate_bar(self, left=None, right=None):
        left = self.gates[0].left if left is None else left
        right = self.gates[-1].right if right is None else right
        rect(POLY, left, self.out(0.18), right, self.out(0.18 + BAR))

    def drain_bar(self, left=None, right=None):
        for row in self.drains:
            rect(METAL1, row.left, self.near, row.right, self.drain_y)
        left = self.drains[0].left if left is None else left
        right = self.drains[-1].right if right is None else right
        hwire(METAL1, left, right, self.drain_y, self.drain_width)

    def source_risers(self, to_y, rows=None):
        for row in self.sources if rows is None else rows:
            rect(METAL1, row.left, self.far, row.right, to_y)

    def source_bar(self):
        self.source_risers(self.source_y)
        hwire(METAL1, self.sources[0].left, self.sources[-1].right, self.source_y)

    def gate_contact(self, x):
        poly_contact(x, self.bar_y)

    def diode(self, index):
        """Gate contact over source row index, tied to the drain bar."""
        x = self.rows[index].center().x
        self.gate_contact(x)
        rect(METAL1, x - 0.15, self.bar_y, x + 0.15, self.drain_y)
        return x

    def gate_straps(self, every=4):
        """Poly contacts on the bar over inner source rows, each with a Via1 to a Metal2 strap."""
        inner = self.sources[1:-1][::every]
        for row in inner:
            self.gate_contact(row.center().x)
            via1(row.center().x, self.bar_y)
        return inner


# ------------------------------------------------------------------------------
# Coupling capacitor and RF input
# ------------------------------------------------------------------------------

# Two halves, because the kit's largest MIM is 75 um square (MIM.g)
coupling_a = capacitor(COUPLING_SIDE, 0.0, 0.0)
coupling = capacitor(COUPLING_SIDE, coupling_a.right + COUPLING_GAP, 0.0)
rect(METAL5, coupling_a.right, 1.0, coupling.left, coupling.top - 1.0)
rect(TOPMETAL1, coupling_a.right - 0.5, 1.0, coupling.left + 0.5, coupling.top - 1.0)
label(M5_LABEL, "IN", coupling_a.center().x, coupling_a.center().y)

# ------------------------------------------------------------------------------
# Sink row: XMS halves about the mirror references, one diffusion
# ------------------------------------------------------------------------------

# Finger order: dummy, XMS half, dummy XMB0 XMB1 XMB1 XMB2 dummy, XMS half,
# dummy. XMB1 sits on the centre row, and every reference finger has the
# sink's own neighbours. The end dummies are shorted to VSS. The inner ones
# part BN and BR from VSS with their gates on VSS, so they stand in the
# schematic as XMDN and XMDR.
half = SINK_FINGERS // 2
if half % 2:
    sys.exit("furl_rxamp.py: each sink half needs an even finger count to end on VSS")
centre = ("dummy", "XMB0", "XMB1", "XMB1", "XMB2", "dummy")
owners = ("dummy",) + ("XMS",) * half + centre + ("XMS",) * half + ("dummy",)
half_nets = ("VSS", "S") * (half // 2) + ("VSS",)
nets = ("VSS",) + half_nets + ("BN", "VSS", "BP", "VSS", "BR") + half_nets + ("VSS",)

sink = Device("nmos", MIRROR_WIDTH * len(owners), MIRROR_LENGTH, len(owners), X0, SINK_ROW_Y,
              drain_width=SINK_BAR)
fingers = sink.gates
s_rows = [row for row, net in zip(sink.rows, nets) if net == "S"]
vss_rows = [row for row, net in zip(sink.rows, nets) if net == "VSS"]
bn_row, bp_row, br_row = (sink.rows[nets.index(net)] for net in ("BN", "BP", "BR"))
centre_x = bp_row.center().x

# VSS bus on Metal1 and Metal2 over the substrate tap, pinned at the centre
bus_top = SINK_ROW_Y - 0.9
bus_bottom = bus_top - TAP_HEIGHT
bus_left = X0 - 0.5
bus_right = sink.active.right + 0.5
place("ptap1", {"w": um(bus_right - bus_left), "l": um(TAP_HEIGHT)}, db.DTrans(bus_left, bus_bottom))
vss_y = (bus_top + bus_bottom) / 2
rect(METAL1, bus_left, bus_bottom, bus_right, bus_top)
rect(METAL2, bus_left, bus_bottom, bus_right, bus_top)
via_array(VIA1, bus_left, bus_bottom, bus_right, bus_top)
label(M1_LABEL, "VSS", centre_x, vss_y)
vss_pin = (centre_x - TAP_HEIGHT / 2, bus_bottom, centre_x + TAP_HEIGHT / 2, bus_top)

for row in vss_rows:
    vwire(METAL1, row.center().x, bus_top, sink.far, 0.3)

# Dummies: gate contact below the Activ, joined to the VSS rows beside it
dummy_y = sink.far - DUMMY_PAD - 0.08
for index, (finger, owner) in enumerate(zip(fingers, owners)):
    if owner != "dummy":
        continue
    x = finger.center().x
    beside = [sink.rows[row] for row in (index, index + 1) if nets[row] == "VSS"]
    poly_contact(x, dummy_y)
    rect(METAL1, min(x - 0.15, beside[0].left), dummy_y - 0.15, max(x + 0.15, beside[-1].right), dummy_y + 0.15)

# BN gate bar in three pieces between the inner dummies, strapped on Metal2
pieces = []
start = None
for index, owner in enumerate(owners + ("dummy",)):
    if owner != "dummy" and start is None:
        start = index
    elif owner == "dummy" and start is not None:
        pieces.append((start, index - 1))
        start = None
for first, last in pieces:
    sink.gate_bar(fingers[first].left, fingers[last].right)

# XMB0 is the diode, its gate contact over the VSS row beside BN
diode_row = sink.rows[nets.index("BN") + 1]
bn_x = bn_row.center().x
sink.gate_contact(diode_row.center().x)
via1(diode_row.center().x, sink.bar_y)
rect(METAL1, bn_row.left, sink.bar_y - 0.15, diode_row.center().x, sink.bar_y + 0.15)

inner = [row for index, row in enumerate(sink.rows[1:-1], 1)
         if nets[index] == "VSS" and owners[index - 1] == owners[index] == "XMS"]
straps = [row.center().x for row in inner[1::4]]
for x in straps:
    sink.gate_contact(x)
    via1(x, sink.bar_y)
hwire(METAL2, straps[0] - 0.145, straps[-1] + 0.145, sink.bar_y, 0.3)

# S drain bars over each half, bridged on Metal2 over the references
for row in s_rows:
    rect(METAL1, row.left, sink.near, row.right, sink.drain_y)
split = len(s_rows) // 2
bar_bottom = sink.out(DRAIN_BAR_AT)
bar_top = sink.out(DRAIN_BAR_AT + SINK_BAR)
rect(METAL1, s_rows[0].left, bar_bottom, s_rows[split - 1].right, bar_top)
rect(METAL1, s_rows[split].left, bar_bottom, s_rows[-1].right, bar_bottom + SINK_BAR_FAR)
bridge_left = s_rows[split - 1].right - 2.0
bridge_right = s_rows[split].left + 2.0
rect(METAL2, bridge_left, bar_bottom, bridge_right, bar_top)
via_array(VIA1, bridge_left, bar_bottom, s_rows[split - 1].right, bar_top)
via_array(VIA1, s_rows[split].left, bar_bottom, bridge_right, bar_bottom + SINK_BAR_FAR)

# BP and BR rise to Metal2 above the bridge
riser_top = bar_top + 0.6
for row in (bp_row, br_row):
    rect(METAL1, row.left, sink.near, row.right, riser_top + 0.15)
    via1(row.center().x, riser_top)
bp_x = bp_row.center().x
br_x = br_row.center().x

# ------------------------------------------------------------------------------
# Common-gate device, replica and enable switch
# ------------------------------------------------------------------------------

cg = Device("nmos", CG_WIDTH, SHORT_LENGTH, CG_FINGERS, X0 + 1.0, SMALL_ROW_Y, drain_width=CG_DRAIN_BAR)
replica_y = cg.active.top - REPLICA_WIDTH
replica = Device("nmos", REPLICA_WIDTH, SHORT_LENGTH, 1, cg.active.right + ISLAND_GAP, replica_y)

# one VCG bar over both, the replica's diode on its source row
cg.gate_bar(cg.gates[0].left, replica.gates[-1].right)
vcg_x = replica.diode(0)
replica.drain_bar(vcg_x - 0.15)
cg.drain_bar()

# S: every source row onto one Metal1 plate, which covers the sink's drain
# bar below and reaches left to the via field under the coupling plate
s_plate_top = cg.far - CG_SOURCE_GAP
for row in cg.sources:
    vwire(METAL1, row.center().x, s_plate_top, cg.far, CG_RISER)
rect(METAL1, S_FIELD_LEFT, bar_bottom, cg.active.right, s_plate_top)

enable_x = bn_x - (ENABLE_FINGERS * (SHORT_LENGTH + 0.38) + 0.3) / 2   # centred on the BN row
enable = Device("nmos", ENABLE_WIDTH, SHORT_LENGTH, ENABLE_FINGERS, enable_x, SMALL_ROW_Y)
en_x = enable.active.left - 0.45
enable.gate_bar(en_x - 0.15)
enable.gate_contact(en_x)
enable.drain_bar()
enable.source_bar()
rect(METAL1, bn_x - 0.25, sink.near, bn_x + 0.25, enable.source_y)
label(M1_LABEL, "EN", en_x, enable.bar_y)
label(M1_LABEL, "IB", enable.drains[0].center().x, enable.drain_y)

# ------------------------------------------------------------------------------
# PMOS row: bleed, its reference and the replica source, in one NWell
# ------------------------------------------------------------------------------

bleed = Device("pmos", PMOS_FINGER * BLEED_FINGERS, PMOS_LENGTH, BLEED_FINGERS, X0 + 0.5, PMOS_ROW_Y + PMOS_FINGER, -1,
               drain_width=BLEED_BAR)
reference = Device("pmos", PMOS_FINGER, PMOS_LENGTH, 1, bleed.active.right + ISLAND_GAP, PMOS_ROW_Y + PMOS_FINGER, -1)
source_ref = Device("pmos", PMOS_FINGER * SOURCE_FINGERS, PMOS_LENGTH, SOURCE_FINGERS,
                    reference.active.right + ISLAND_GAP, PMOS_ROW_Y + PMOS_FINGER, -1)
source = Device("pmos", PMOS_FINGER * SOURCE_FINGERS, PMOS_LENGTH, SOURCE_FINGERS,
                source_ref.active.right + ISLAND_GAP, PMOS_ROW_Y + PMOS_FINGER, -1)
pmos_row = (bleed, reference, source_ref, source)

ntap_y = PMOS_ROW_Y + PMOS_FINGER + SOURCE_GAP
ntap = place("ntap1", {"w": um(source.active.right - X0 + 1.0), "l": um(NTAP_HEIGHT)}, db.DTrans(X0 - 0.5, ntap_y))
ntap_metal = max(shapes_of(ntap, METAL1), key=lambda box: box.area())
vdd_y = ntap_metal.center().y
rect(PSD, bleed.active.left - 0.18, bleed.active.bottom - 0.3, source.active.right + 0.18, bleed.active.top + 0.3)
rect(NWELL, X0 - 0.8, bleed.out(0.18 + BAR) + 0.1, source.active.right + 0.5, ntap_y + NTAP_HEIGHT + 0.3)
rect(METAL1, ntap_metal.left, vdd_y - VDD_RAIL / 2, ntap_metal.right, vdd_y + VDD_RAIL / 2)
label(M1_LABEL, "VDD", ntap_metal.left + 1.0, vdd_y)

for device in pmos_row:
    device.source_risers(vdd_y)
bleed.drain_bar()
source.drain_bar()

# BP bar over the bleed and its reference, BR bar over the replica source pair
bleed.gate_bar(bleed.gates[0].left, reference.gates[-1].right)
bp_gate_x = reference.diode(0)
reference.drain_bar(bp_gate_x - 0.15)
bleed_straps = bleed.gate_straps()
hwire(METAL2, bleed_straps[0].center().x - 0.145, reference.drains[0].center().x + 0.145, bleed.bar_y, 0.3)

source_ref.gate_bar(source_ref.gates[0].left, source.gates[-1].right)
source_ref.diode(SOURCE_FINGERS // 2)
source_ref.drain_bar()

# OUT: common-gate drain straight up to the bleed drain
out_x = cg.drains[1].center().x
rect(METAL1, out_x - 0.5, cg.drain_y, out_x + 0.5, bleed.drain_y)
label(M1_LABEL, "OUT", out_x, (cg.drain_y + bleed.drain_y) / 2)

# BP and BR on Metal2, BP turning below BR so that they do not cross
reference_x = reference.drains[0].center().x
source_ref_x = source_ref.drains[1].center().x
bp_turn = cg.drain_y + 0.8
br_turn = bp_turn + 0.8
via1(reference_x, reference.drain_y)
via1(source_ref_x, source_ref.drain_y)
vwire(METAL2, br_x, riser_top, br_turn, 0.3)
hwire(METAL2, source_ref_x - 0.15, br_x + 0.15, br_turn, 0.3)
vwire(METAL2, source_ref_x, br_turn, source_ref.drain_y, 0.3)
vwire(METAL2, bp_x, riser_top, bp_turn, 0.3)
hwire(METAL2, reference_x - 0.15, bp_x + 0.15, bp_turn, 0.3)
vwire(METAL2, reference_x, bp_turn, bleed.bar_y, 0.3)

# ------------------------------------------------------------------------------
# Load and gate-bias resistors
# ------------------------------------------------------------------------------

load_x = X0 - 6.2
load_head, load_tail = resistor(LOAD_WIDTH, LOAD_LENGTH, load_x, cg.drain_y + 0.38)
hwire(METAL1, load_head.left, cg.drains[0].right, cg.drain_y)
vdd_x = X0 - 1.55
rect(METAL1, load_tail.left, load_tail.bottom, vdd_x + 0.25, load_tail.top)
vwire(METAL1, vdd_x, vdd_y, load_tail.top)
hwire(METAL1, vdd_x - 0.25, ntap_metal.left + 0.5, vdd_y, 0.6)

# XRX under the tap row, X at its left head below the replica
x_net = replica.sources[0].center().x + 0.9
shift_y = bus_bottom - 2.3
# Turned a quarter, the PCell's far head lands 0.28 um beyond the body's left end.
shift_left, shift_right = resistor(SHIFT_WIDTH, SHIFT_LENGTH, x_net + SHIFT_LENGTH + 0.28, shift_y, db.DTrans.R90)
rect(METAL1, shift_right.left, shift_right.bottom, shift_right.right, vss_y)
stack(shift_left.center().x, shift_left.center().y, "Metal1", "Metal3")

replica.source_bar()
stack(x_net, replica.source_y, "Metal1", "Metal3")
rect(METAL1, replica.sources[0].left, replica.source_y - 0.25, x_net, replica.source_y + 0.25)
vwire(METAL3, x_net, shift_left.center().y, replica.source_y, 0.6)

# ------------------------------------------------------------------------------
# Decoupling capacitors and their nets
# ------------------------------------------------------------------------------

gate_cap = capacitor(DECOUPLE_SIDE, X0, CAP_ROW_Y)
sink_cap = capacitor(DECOUPLE_SIDE, X0 + 40.0, CAP_ROW_Y)
bleed_cap = capacitor(DECOUPLE_SIDE, X0 + 80.0, CAP_ROW_Y)

# VCG on Metal4 from the replica to the source and to XCG
vcg_y = br_turn + 0.8
vcg_source_x = source.drains[len(source.drains) // 2].center().x
replica_drain_x = replica.drains[0].center().x
stack(replica_drain_x + 0.3, replica.drain_y, "Metal1", "Metal4")
stack(vcg_source_x, source.drain_y, "Metal1", "Metal4")
hwire(METAL4, replica_drain_x + 0.3, vcg_source_x, vcg_y, 0.6)
vwire(METAL4, replica_drain_x + 0.3, replica.drain_y, vcg_y, 0.6)
vwire(METAL4, vcg_source_x, vcg_y, source.drain_y, 0.6)
vcg_cap_x = X0 + 18.0
cap_via_y = top_plate_via(gate_cap, vcg_cap_x)
stack(vcg_cap_x, cap_via_y, "Metal3", "Metal4")
vwire(METAL4, vcg_cap_x, vcg_y, cap_via_y, 0.6)

# BN on Metal3 from the enable source to XCN
bn_stack_x = enable.sources[-1].center().x - 0.6
# Its pad stops flush with the bar, which leaves no notch by the outer riser.
stack(bn_stack_x, enable.source_y - 0.06, "Metal1", "Metal3")
bn_cap_x = X0 + 42.0
bn_via_y = top_plate_via(sink_cap, bn_cap_x)
vwire(METAL3, bn_stack_x, enable.source_y, bn_via_y, 0.6)
hwire(METAL3, bn_cap_x, bn_stack_x + 0.3, bn_via_y, 0.6)

# BP on Metal4 from the reference drain to XCP. It runs below the tab row,
# because BN rises on Metal3 in its way and XCN's tab stack sits on the row.
bp_stack_x = reference_x + 0.9
stack(bp_stack_x, reference.drain_y, "Metal1", "Metal4")
rect(METAL1, reference_x, reference.drain_y - 0.25, bp_stack_x, reference.drain_y + 0.25)
bp_cap_x = X0 + 82.0
bp_via_y = top_plate_via(bleed_cap, bp_cap_x)
bp_run_y = vdd_y + 1.1
vwire(METAL4, bp_stack_x, reference.drain_y, bp_run_y + 0.3, 0.6)
hwire(METAL4, bp_stack_x - 0.3, bp_cap_x + 0.3, bp_run_y, 0.6)
vwire(METAL4, bp_cap_x, bp_run_y - 0.3, bp_via_y, 0.6)

# VSS plates of XCG and XCN, joined and dropped to the tap on Metal5
vss_x = X0 + 38.0
rect(METAL5, gate_cap.right, CAP_ROW_Y + 2.0, sink_cap.left, CAP_ROW_Y + 8.0)
stack(vss_x, vss_y, "Metal2", "Metal5")
vwire(METAL5, vss_x, vss_y, CAP_ROW_Y + 8.0, TRUNK)

# VDD plate of XCP from the tap row's Metal1
vdd_cap_x = bleed_cap.left - PLATE_MARGIN + 0.35
rect(METAL1, ntap_metal.right - 0.5, vdd_y - 0.3, vdd_cap_x + 0.35, vdd_y + 0.3)
stack(vdd_cap_x, vdd_y, "Metal1", "Metal5")
vwire(METAL5, vdd_cap_x, vdd_y, bleed_cap.bottom, 0.7)

# S: the coupling cap's top plate down to the Metal1 plate through full via
# arrays on every layer, over the free corner and over the plate itself
stack_layers = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1)
via_field(S_FIELD_LEFT, S_FIELD_LOW, S_FIELD_RIGHT, s_plate_top, stack_layers)
via_field(S_FIELD_RIGHT, bar_bottom, cg.active.right, s_plate_top, stack_layers, clear=0.2)
rect(TOPMETAL1, coupling.right - 0.5, S_FIELD_LOW, S_FIELD_RIGHT, s_plate_top)

# ------------------------------------------------------------------------------
# Wiring resistance nets
# ------------------------------------------------------------------------------


def contact_points(device, rows, weights):
    """Every contact of each row, carrying the row's weight split evenly."""
    contacts = shapes_of(device.instance, CONT)
    points = []
    for row, weight in zip(rows, weights):
        on_row = [box.center() for box in contacts if row.contains(box.center())]
        points += [["Metal1", round(point.x, 4), round(point.y, 4), weight / len(on_row)] for point in on_row]
    return points


# S carries the 100 ohm port into the common-gate sources, so 1 % of it is 1 ohm.
cg_weights = [1 if row in (cg.sources[0], cg.sources[-1]) else 2 for row in cg.sources]
s_net = {
    "name": "S",
    "probe": ["Metal1", S_FIELD_RIGHT + 1.0, (bar_bottom + s_plate_top) / 2],
    "sources": contact_points(cg, cg.sources, cg_weights),
    "port": ["TopMetal1", [coupling_a.left, coupling_a.bottom, coupling_a.right, coupling_a.top],
             [coupling.left, coupling.bottom, coupling.right, coupling.top]],
    "budget_ohm": 1.0,
    "carried_ohm": 100.0,
}

# A drop of I*R under the sink's sources moves its current by gm*R against the
# reference, and gm is at most 15.96 mS (fast_cold, schematic operating point).
# 1 % of mirror error is then 0.63 ohm, 1 % of the sink's 1/gm of 62.7 ohm.
# Every finger but a dummy carries 10 uA into the VSS rows beside it.
vss_weights = [sum(owners[finger] != "dummy" for finger in (index - 1, index) if 0 <= finger < len(owners))
               for index, net in enumerate(nets) if net == "VSS"]
vss_net = {
    "name": "VSS",
    "probe": ["Metal1", centre_x, vss_y],
    "sources": [source for source in contact_points(sink, vss_rows, vss_weights) if source[3] > 0],
    "port": ["Metal1", [round(value, 4) for value in vss_pin]],
    "budget_ohm": 0.63,
    "carried_ohm": 62.7,
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
layout.write(os.path.join(ROOT, "build", "gds", CELL + ".gds"))
with open(os.path.join(ROOT, "build", "gds", CELL + ".wires.json"), "w") as sidecar:
    json.dump({"cell": CELL, "nets": [s_net, vss_net]}, sidecar, indent=1)
