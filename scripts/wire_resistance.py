#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wire_resistance.py  ·  wiring resistance of the drawn blocks
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
from pathlib import Path

# The networks are small, so NumPy runs on one thread like every other run.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db
import klayout.pex as pex
import numpy as np

CELLS     = ("furl_capbank", "furl_rxamp")
FREQUENCY = 915e6

# Each layout script writes CELL.wires.json beside CELL.gds:
#   {"cell": "furl_capbank", "nets": [{
#     "name":       "bit 7 switch node",
#     "probe":      [layer, x, y],                  any point on the net
#     "sources":    [[layer, x, y], [layer, x, y, weight], ...],
#     "port":       [layer, [x1, y1, x2, y2], ...], boxes held at 0 V
#     "budget_ohm": 1.8,
#     "carried_f":  1.664e-12}]}                    or "carried_ohm"
# Layers go by the kit's names, places in um. The carried current enters at
# the sources, split by weight (1 unless given), and leaves at the port.

# kit's typical values, from its Magic extraction rules
SHEET = {
    "Metal1":    ((8, 0),   0.110),
    "Metal2":    ((10, 0),  0.088),
    "Metal3":    ((30, 0),  0.088),
    "Metal4":    ((50, 0),  0.088),
    "Metal5":    ((67, 0),  0.088),
    "TopMetal1": ((126, 0), 0.018),
    "TopMetal2": ((134, 0), 0.011),
}
CUT = {
    "Via1":    ((19, 0),  "Metal1",    "Metal2",    9.0, 0.19),
    "Via2":    ((29, 0),  "Metal2",    "Metal3",    9.0, 0.19),
    "Via3":    ((49, 0),  "Metal3",    "Metal4",    9.0, 0.19),
    "Via4":    ((66, 0),  "Metal4",    "Metal5",    9.0, 0.19),
    "TopVia1": ((125, 0), "Metal5",    "TopMetal1", 2.2, 0.42),
    "TopVia2": ((133, 0), "TopMetal1", "TopMetal2", 1.1, 0.90),
}
LAYER_ID = {name: index for index, name in enumerate(list(SHEET) + list(CUT))}


class WireError(Exception):
    pass


# ------------------------------------------------------------------------------
# Net shapes
# ------------------------------------------------------------------------------

def connectivity(layout):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    regions = {}
    for name, (spec, _) in SHEET.items():
        regions[name] = l2n.make_layer(layout.layer(*spec), name)
        l2n.connect(regions[name])
    for name, (spec, bottom, top, _, _) in CUT.items():
        regions[name] = l2n.make_layer(layout.layer(*spec), name)
        l2n.connect(regions[name])
        l2n.connect(regions[name], regions[bottom])
        l2n.connect(regions[name], regions[top])
    l2n.extract_netlist()
    return l2n, regions


def net_shapes(l2n, regions, probe):
    name, x, y = probe
    if name not in SHEET:
        raise WireError(f"probe layer {name} is not a conductor")
    net = l2n.probe_net(regions[name], db.DPoint(x, y))
    if net is None:
        raise WireError(f"the probe at {name} ({x}, {y}) hits no shape")
    return {layer: l2n.shapes_of_net(net, regions[layer], True) for layer in regions}


# ------------------------------------------------------------------------------
# Resistance network
# ------------------------------------------------------------------------------

def technology():
    tech = pex.RExtractorTech()
    for name, (_, sheet) in SHEET.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = LAYER_ID[name]
        conductor.resistance = sheet
        conductor.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(conductor)
    for name, (_, bottom, top, ohm, side) in CUT.items():
        via = pex.RExtractorTechVia()
        via.cut_layer = LAYER_ID[name]
        via.bottom_conductor = LAYER_ID[bottom]
        via.top_conductor = LAYER_ID[top]
        via.resistance = ohm * side * side
        tech.add_via(via)
    return tech


def network(shapes, sources, port, dbu):
    """The net's resistor network, and the current of each source node by (layer, index)."""
    vertex, weights = {}, {}
    for name, x, y, *weight in sources:
        point = db.DPoint(x, y).to_itype(dbu)
        if name not in SHEET or not shapes[name].interacting(db.Region(db.Box(point, point).enlarged(1))):
            raise WireError(f"the source at {name} ({x}, {y}) is not on the net")
        points = vertex.setdefault(LAYER_ID[name], [])
        weights[(LAYER_ID[name], len(points))] = weight[0] if weight else 1.0
        points.append(point)

    name, boxes = port[0], port[1:]
    if name not in SHEET:
        raise WireError(f"port layer {name} is not a conductor")
    polygons = []
    for box in boxes:
        area = db.Region(db.DBox(*box).to_itype(dbu)) & shapes[name]
        if area.is_empty():
            raise WireError(f"port box {box} on {name} is not on the net")
        polygons.extend(area.each_merged())

    geometry = {LAYER_ID[layer]: region for layer, region in shapes.items() if not region.is_empty()}
    return pex.RNetExtractor(dbu).extract(technology(), geometry, vertex, {LAYER_ID[name]: polygons}), weights


def effective_resistance(rnet, weights):
    nodes = {}
    for node in rnet.each_node():
        nodes[node.object_id()] = node
    index = {key: position for position, key in enumerate(nodes)}
    size = len(index)

    # conductance matrix, ports at 0 V
    matrix = np.zeros((size, size))
    for element in rnet.each_element():
        a, b = index[element.a().object_id()], index[element.b().object_id()]
        if a == b:
            continue
        g = 1.0 / max(element.resistance(), 1e-9)
        matrix[a, a] += g
        matrix[b, b] += g
        matrix[a, b] -= g
        matrix[b, a] -= g

    ground = [index[key] for key, node in nodes.items() if node.type() == pex.RNodeType.PolygonPort]
    current = np.zeros(size)
    fed = {}
    for key, node in nodes.items():
        if node.type() == pex.RNodeType.VertexPort:
            fed[(node.layer(), node.port_index())] = index[key]
            current[index[key]] += weights[(node.layer(), node.port_index())]
    if not ground:
        raise WireError("the port is not in the extracted network")
    if set(fed) != set(weights):
        raise WireError("a source is not in the extracted network")

    # every fed node must reach the port
    reach = set(ground)
    frontier = list(ground)
    neighbours = [np.nonzero(matrix[row])[0] for row in range(size)]
    while frontier:
        for other in neighbours[frontier.pop()]:
            if other not in reach:
                reach.add(other)
                frontier.append(other)
    if any(node not in reach for node in fed.values()):
        raise WireError("the network is disconnected: a source does not reach the port")

    live = sorted(reach - set(ground))
    total = current.sum()
    voltage = np.linalg.solve(matrix[np.ix_(live, live)], current[live] / total)
    return float(voltage @ current[live] / total)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def shunt_ms(net, resistance):
    if "carried_f" in net:
        return (2 * math.pi * FREQUENCY * net["carried_f"]) ** 2 * resistance * 1e3
    return resistance / net["carried_ohm"] ** 2 * 1e3


def check_block(folder, cell):
    gds = folder / f"{cell}.gds"
    sidecar = folder / f"{cell}.wires.json"
    for path in (gds, sidecar):
        if not path.is_file():
            raise WireError(f"{path} is missing")
    plan = json.loads(sidecar.read_text())
    if not plan.get("nets"):
        raise WireError(f"{sidecar} lists no nets")

    layout = db.Layout()
    layout.read(str(gds))
    l2n, regions = connectivity(layout)
    rows = []
    for net in plan["nets"]:
        try:
            shapes = net_shapes(l2n, regions, net["probe"])
            if not net["sources"]:
                raise WireError("no sources")
            rnet, weights = network(shapes, net["sources"], net["port"], layout.dbu)
            resistance = effective_resistance(rnet, weights)
        except WireError as error:
            raise WireError(f"{cell}, {net['name']}: {error}") from None
        rows.append((cell, net["name"], resistance, net["budget_ohm"], shunt_ms(net, resistance)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    arguments = parser.parse_args(argv)

    print("wiring resistance by square counting (klayout.pex) with the kit's typical Magic extraction values:")
    print("  Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011 ohm/sq;")
    print("  Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm a cut; shunt at 915 MHz")
    print(f"{'block':<14} {'net':<28} {'R (ohm)':>9} {'budget':>8} {'G (mS)':>8}  verdict")
    failed = False
    for cell in arguments.cells:
        try:
            rows = check_block(arguments.folder, cell)
        except WireError as error:
            print(f"{cell:<14} error: {error}")
            failed = True
            continue
        for block, name, resistance, budget, shunt in rows:
            verdict = "pass" if resistance <= budget else "FAIL"
            failed |= verdict == "FAIL"
            print(f"{block:<14} {name:<28} {resistance:9.3f} {budget:8.3f} {shunt:8.3f}  {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
