# ------------------------------------------------------------------------------
# furl_rxamp.py  ·  common-gate RX amplifier with matched sink
# ------------------------------------------------------------------------------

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

MIRROR_WIDTH    = 2.0       # XMB0, XMB1, XMB2 and the sink dummies
MIRROR_LENGTH   = 0.5
SINK_FINGERS    = 100       # XMS, drawn as two halves about XMB0
BLEED_REFERENCE = 2         # XMB1 fingers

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
TAP_HEIGHT    = 0.6
NTAP_HEIGHT   = 1.0         # NBL.a
PLATE_MARGIN  = 0.6         # Metal5 around the MIM, from the PCell
COUPLING_GAP  = 2.0
TAB_REACH     = 2.0         # MIM edge to the centre of a plate's top via
STRAP         = 0.5
TRUNK         = 1.0
GRID          = 0.005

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

    def __init__(self, model, width, length, fingers, x, y, face=1):
        trans = db.DTrans(snap(x), snap(y)) if face > 0 else db.DTrans(db.DTrans.M0, db.DVector(snap(x), snap(y)))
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
        return self.out(DRAIN_BAR_AT + BUS / 2)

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
        hwire(METAL1, left, right, self.drain_y)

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
# Sink row: halves of XMS about the mirror references, dummies at the ends
# ------------------------------------------------------------------------------

# Order: dummy, XMS half, XMB1, XMB0, XMB2, XMS half, dummy. XMB0 sits at the
# centre of the sink's fingers, with the other two references beside it.
half = SINK_FINGERS // 2
sink_row = []
x = X0
for fingers in (1, half, BLEED_REFERENCE, 1, 1, half, 1):
    device = Device("nmos", MIRROR_WIDTH * fingers, MIRROR_LENGTH, fingers, x, SINK_ROW_Y)
    sink_row.append(device)
    x = device.active.right + ISLAND_GAP
left_dummy, sink_a, mirror_bp, mirror_bn, mirror_br, sink_b, right_dummy = sink_row

tap = place("ptap1", {"w": um(x - X0 + 0.5), "l": um(TAP_HEIGHT)},
            db.DTrans(X0 - 0.5, SINK_ROW_Y - 0.9 - TAP_HEIGHT))
tap_metal = max(shapes_of(tap, METAL1), key=lambda box: box.area())
vss_y = tap_metal.center().y
label(M1_LABEL, "VSS", tap_metal.left + 1.0, vss_y)

# BN gate bar over every active island, strapped on Metal2 against its own RC
gate_bar_left = sink_a.gates[0].left
gate_bar_right = sink_b.gates[-1].right
sink_a.gate_bar(gate_bar_left, gate_bar_right)
straps = sink_a.gate_straps() + sink_b.gate_straps()
hwire(METAL2, straps[0].center().x - 0.145, straps[-1].center().x + 0.145, sink_a.bar_y, 0.3)

for device in (sink_a, mirror_bp, mirror_bn, mirror_br, sink_b):
    device.source_risers(vss_y)
for device in (sink_a, sink_b):
    device.drain_bar()

# dummies: every terminal on VSS
for dummy in (left_dummy, right_dummy):
    dummy.source_risers(vss_y, dummy.rows)
    finger = dummy.gates[0]
    contact_y = dummy.far - 0.45
    rect(POLY, finger.left, contact_y - 0.15, finger.right, finger.bottom)
    poly_contact(finger.center().x, contact_y)
    rect(METAL1, finger.center().x - 0.15, vss_y, finger.center().x + 0.15, contact_y)

# XMB0 is the diode, XMB1 and XMB2 rise to Metal2 above the S bridge
bn_x = mirror_bn.diode(0)
mirror_bn.drain_bar(bn_x - 0.15)
riser_top = sink_a.drain_y + 0.85
for device in (mirror_bp, mirror_br):
    row = device.drains[0]
    rect(METAL1, row.left, device.near, row.right, riser_top + 0.15)
    via1(row.center().x, riser_top)
bp_x = mirror_bp.drains[0].center().x
br_x = mirror_br.drains[0].center().x

# S bridge between the halves
bridge_left = sink_a.drains[-1].center().x
bridge_right = sink_b.drains[0].center().x
via1(bridge_left, sink_a.drain_y)
via1(bridge_right, sink_b.drain_y)
hwire(METAL2, bridge_left - 0.145, bridge_right + 0.145, sink_a.drain_y)

# ------------------------------------------------------------------------------
# Common-gate device, replica and enable switch
# ------------------------------------------------------------------------------

cg = Device("nmos", CG_WIDTH, SHORT_LENGTH, CG_FINGERS, X0 + 1.0, SMALL_ROW_Y)
replica_y = cg.active.top - REPLICA_WIDTH
replica = Device("nmos", REPLICA_WIDTH, SHORT_LENGTH, 1, cg.active.right + ISLAND_GAP, replica_y)

# one VCG bar over both, the replica's diode on its source row
cg.gate_bar(cg.gates[0].left, replica.gates[-1].right)
vcg_x = replica.diode(0)
replica.drain_bar(vcg_x - 0.15)
cg.drain_bar()
cg.source_bar()

# S: source bar down onto the sink halves' drain bar
for row in cg.sources[::4]:
    rect(METAL1, row.center().x - 0.25, sink_a.drain_y, row.center().x + 0.25, cg.source_y)

enable_x = bn_x - (ENABLE_FINGERS * (SHORT_LENGTH + 0.38) + 0.3) / 2   # centred on XMB0
enable = Device("nmos", ENABLE_WIDTH, SHORT_LENGTH, ENABLE_FINGERS, enable_x, SMALL_ROW_Y)
en_x = enable.active.left - 0.45
enable.gate_bar(en_x - 0.15)
enable.gate_contact(en_x)
enable.drain_bar()
enable.source_bar()
rect(METAL1, bn_x - 0.25, mirror_bn.drain_y, bn_x + 0.25, enable.source_y)
label(M1_LABEL, "EN", en_x, enable.bar_y)
label(M1_LABEL, "IB", enable.drains[0].center().x, enable.drain_y)

# ------------------------------------------------------------------------------
# PMOS row: bleed, its reference and the replica source, in one NWell
# ------------------------------------------------------------------------------

bleed = Device("pmos", PMOS_FINGER * BLEED_FINGERS, PMOS_LENGTH, BLEED_FINGERS, X0 + 0.5, PMOS_ROW_Y + PMOS_FINGER, -1)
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
shift_y = tap_metal.bottom - 2.3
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
stack(vss_x, vss_y, "Metal1", "Metal5")
vwire(METAL5, vss_x, vss_y, CAP_ROW_Y + 8.0, TRUNK)

# VDD plate of XCP from the tap row's Metal1
vdd_cap_x = bleed_cap.left - PLATE_MARGIN + 0.35
rect(METAL1, ntap_metal.right - 0.5, vdd_y - 0.3, vdd_cap_x + 0.35, vdd_y + 0.3)
stack(vdd_cap_x, vdd_y, "Metal1", "Metal5")
vwire(METAL5, vdd_cap_x, vdd_y, bleed_cap.bottom, 0.7)

# S: coupling cap's top plate onto the common-gate source bar
s_x = coupling.right + 2.2
rect(TOPMETAL1, coupling.right - 0.5, cg.source_y - 0.82, s_x + 0.82, cg.source_y + 0.82)
stack(s_x, cg.source_y, "Metal1", "TopMetal1")
hwire(METAL1, s_x, cg.sources[0].right, cg.source_y)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
layout.write(os.path.join(ROOT, "build", "gds", CELL + ".gds"))
