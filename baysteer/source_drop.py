import math
import sys
from collections import defaultdict

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from baysteer.layout_rules import (ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK, NWELL, PSD,
                                   PWELL_BLOCK, TOPMETAL2, LayoutError, load, shapes)

GATPOLY = (5, 0)
CONT = (6, 0)
TOPMETAL1 = (126, 0)
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
PIN, TEXT = 2, 25

# worst case of the process specification (SG13G2 Process Specification, sections 2.13 and 2.14):
# the largest sheet resistance, measured at 27 C, raised by its temperature coefficient to 85 C,
# and the largest resistance of a via
HOT_KELVIN = 85 - 27
SHEET_OHM = {
    METAL1: 0.135 * (1 + 3400e-6 * HOT_KELVIN),
    **{layer: 0.103 * (1 + 3500e-6 * HOT_KELVIN) for layer in (METAL2, METAL3, METAL4, METAL5)},
    TOPMETAL1: 0.021 * (1 + 3700e-6 * HOT_KELVIN),
    TOPMETAL2: 0.0145 * (1 + 3800e-6 * HOT_KELVIN),
}
VIA_OHM = [20.0, 20.0, 20.0, 20.0, 4.0, 2.2]

# a unit's bottom device is 5 um by 7.5 um and sinks 0.4 uA, and every finger of that
# geometry sinks the same, so the 16 reference fingers sink 6.4 uA
UNIT_A = 0.4e-6
UNIT_W_OVER_L = 5.0 / 7.5
CASCODE_BIAS_A = 2e-6

# grid cells are cut to this size, so current spreads correctly across wide sheets
MAX_CELL_UM = 1.0


def texts(layout, cell, layer):
    """Labels of the cell itself, not of its subcells."""
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None or index < 0:
        return db.Texts()
    return db.Texts(cell.shapes(index))


def named(net, name):
    return net is not None and name in net.name.split(",")


def extract(layout, cell):
    """Flat netlist of the NMOS devices and the wiring, named by the labels."""
    get = lambda layer: shapes(layout, cell, layer)
    pwell = db.Region(cell.bbox()) - get(PWELL_BLOCK) - get(NWELL)
    activ, poly = get(ACTIV), get(GATPOLY)
    psd = get(PSD)
    nactiv = (activ - (psd + get(NSD_BLOCK))) & pwell
    ties = activ & psd & pwell

    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    layers = {
        "poly": poly, "gate": nactiv & poly, "sd": nactiv - poly, "tie": ties, "well": pwell, "cont": get(CONT),
        **{f"metal{k}": get(layer) for k, layer in enumerate(METALS)},
        **{f"via{k}": get(layer) for k, layer in enumerate(VIAS)},
    }
    for name, region in layers.items():
        l2n.register(region, name)
    labels = {}
    for name, layer in [("poly", GATPOLY)] + [(f"metal{k}", layer) for k, layer in enumerate(METALS)]:
        for purpose in (0, PIN, TEXT):
            found = texts(layout, cell, (layer[0], purpose))
            if not found.is_empty():
                labels[(name, purpose)] = found
                l2n.register(found, f"{name}_label_{purpose}")

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nmos"),
                        {"SD": layers["sd"], "G": layers["gate"], "P": layers["poly"], "W": layers["well"]})

    for name in ("poly", "sd", "tie", "well", "cont", *(f"metal{k}" for k in range(len(METALS)))):
        l2n.connect(layers[name])
    for name in ("poly", "sd", "tie"):
        l2n.connect(layers[name], layers["cont"])
    l2n.connect(layers["cont"], layers["metal0"])
    for k in range(len(VIAS)):
        l2n.connect(layers[f"via{k}"])
        l2n.connect(layers[f"metal{k}"], layers[f"via{k}"])
        l2n.connect(layers[f"via{k}"], layers[f"metal{k + 1}"])
    for (name, purpose), found in labels.items():
        l2n.connect(layers[name], found)
    l2n.extract_netlist()
    return l2n, layers, labels


def sinks(l2n, layers):
    """Source contacts and current of every unit, reference finger and cascode gate diode."""
    circuit = l2n.netlist().top_circuit()
    if circuit is None:
        raise LayoutError("no circuit extracted")
    s_id, g_id, d_id = (db.DeviceClassMOS4Transistor.TERMINAL_S, db.DeviceClassMOS4Transistor.TERMINAL_G,
                        db.DeviceClassMOS4Transistor.TERMINAL_D)
    devices = list(circuit.each_device())
    by_net = defaultdict(list)
    for device in devices:
        for terminal in (s_id, d_id):
            net = device.net_for_terminal(terminal)
            if net is not None:
                by_net[net.cluster_id].append(device)

    def other(device, net):
        source, drain = device.net_for_terminal(s_id), device.net_for_terminal(d_id)
        return drain if source is not None and source.cluster_id == net.cluster_id else source

    found = []
    for device in devices:
        gate = device.net_for_terminal(g_id)
        terminals = [(terminal, device.net_for_terminal(terminal)) for terminal in (s_id, d_id)]
        ground = [(terminal, net) for terminal, net in terminals if named(net, "VSS")]
        if not ground or named(gate, "VSS"):
            continue
        terminal, vss = ground[0]
        inner = other(device, vss)
        if inner is None:
            raise LayoutError(f"device {device.expanded_name()} has an open source or drain")
        if named(gate, "VBN") and not named(inner, "VSS"):
            cascodes = [cascode for cascode in by_net[inner.cluster_id]
                        if named(cascode.net_for_terminal(g_id), "VCAS")]
            if not cascodes:
                raise LayoutError(f"bottom device {device.expanded_name()} has no cascode on VCAS above it")
            kind = "reference" if any(named(other(cascode, inner), "STACK_DRAIN") for cascode in cascodes) else "unit"
            current = UNIT_A * device.parameter("W") / device.parameter("L") / UNIT_W_OVER_L
        elif named(gate, "VCAS") and named(inner, "VCAS"):
            kind, current = "diode", CASCODE_BIAS_A
        else:
            continue

        ref = next(ref for ref in vss.each_terminal() if ref.device().id() == device.id() and ref.terminal_id() == terminal)
        diffusion = db.Region()
        for region in l2n.shapes_of_terminal(ref).values():
            diffusion += region
        contacts = l2n.shapes_of_net(vss, layers["cont"], True).interacting(diffusion)
        if contacts.is_empty():
            raise LayoutError(f"device {device.expanded_name()} has no contact on its source")
        found.append((kind, current, [polygon.bbox() for polygon in contacts.each()], vss))
    return found


class Sheet:
    """One metal layer of the net on a rectilinear grid, a node for every cell inside the metal."""

    def __init__(self, region, extra_boxes, dbu, first_node):
        pieces = []
        for polygon in region.merged().each():
            pieces += polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
        boxes = [piece.bbox() for piece in pieces] + list(extra_boxes)
        if not boxes:
            boxes = [db.Box(0, 0, 0, 0)]
        xs = np.unique([edge for box in boxes for edge in (box.left, box.right)])
        ys = np.unique([edge for box in boxes for edge in (box.bottom, box.top)])
        self.xs, self.ys = self.split(xs, MAX_CELL_UM / dbu), self.split(ys, MAX_CELL_UM / dbu)
        inside = np.zeros((len(self.xs) - 1, len(self.ys) - 1), dtype=bool)
        centre_x = (self.xs[:-1] + self.xs[1:]) / 2
        centre_y = (self.ys[:-1] + self.ys[1:]) / 2
        for piece in pieces:
            box = piece.bbox()
            i0, i1 = np.searchsorted(centre_x, [box.left, box.right])
            j0, j1 = np.searchsorted(centre_y, [box.bottom, box.top])
            if piece.is_box():
                inside[i0:i1, j0:j1] = True
                continue
            for j in range(j0, j1):
                for i in range(i0, i1):
                    if piece.inside(db.Point(int(centre_x[i]), int(centre_y[j]))):
                        inside[i, j] = True
        self.node = np.full(inside.shape, -1)
        self.node[inside] = first_node + np.arange(int(inside.sum()))
        self.count = int(inside.sum())

    @staticmethod
    def split(lines, longest):
        cut = [lines[:1]]
        for low, high in zip(lines[:-1], lines[1:]):
            parts = max(1, math.ceil((high - low) / longest))
            cut.append(np.linspace(low, high, parts + 1)[1:])
        return np.concatenate(cut)

    def at(self, point):
        i = int(np.searchsorted(self.xs, point.x, side="right")) - 1
        j = int(np.searchsorted(self.ys, point.y, side="right")) - 1
        if 0 <= i < self.node.shape[0] and 0 <= j < self.node.shape[1]:
            return int(self.node[i, j])
        return -1

    def within(self, box):
        i0 = int(np.searchsorted(self.xs, box.left))
        i1 = int(np.searchsorted(self.xs, box.right))
        j0 = int(np.searchsorted(self.ys, box.bottom))
        j1 = int(np.searchsorted(self.ys, box.top))
        nodes = self.node[i0:i1, j0:j1]
        area = np.outer(np.diff(self.xs[i0:i1 + 1]), np.diff(self.ys[j0:j1 + 1]))
        return nodes[nodes >= 0], area[nodes >= 0]

    def resistors(self, sheet_ohm):
        dx, dy = np.diff(self.xs), np.diff(self.ys)
        rows, cols, values = [], [], []
        left, right = self.node[:-1, :], self.node[1:, :]
        both = (left >= 0) & (right >= 0)
        length = (dx[:-1, None] + dx[1:, None]) / 2
        conductance = np.broadcast_to(dy[None, :], both.shape) / (sheet_ohm * length)
        rows.append(left[both]), cols.append(right[both]), values.append(conductance[both])
        low, high = self.node[:, :-1], self.node[:, 1:]
        both = (low >= 0) & (high >= 0)
        length = (dy[None, :-1] + dy[None, 1:]) / 2
        conductance = np.broadcast_to(dx[:, None], both.shape) / (sheet_ohm * length)
        rows.append(low[both]), cols.append(high[both]), values.append(conductance[both])
        return np.concatenate(rows), np.concatenate(cols), np.concatenate(values)


def potentials(l2n, layers, nets, pins, injections, dbu):
    """Mean potential under each injection, a pair of (contact box on Metal1, current).

    The model is the VSS net's Metal1 to TopMetal2 shapes as sheets on a rectilinear grid that
    contains every shape edge, via and contact, joined by one resistor for every via cut. The
    bottom device of each unit sinks its current at its own source contacts, the reference
    fingers and the cascode gate diode at theirs, and every VSS pin shape is held at 0 V.
    Left out are the contact and diffusion resistance under each source (the same for every
    finger of unit geometry, so it cancels), the substrate path between the ties (kiloohms
    beside a metal grid) and the line width delta of narrow lines.
    """
    metal = [db.Region() for _ in METALS]
    vias = [db.Region() for _ in VIAS]
    for net in nets:
        for k in range(len(METALS)):
            metal[k] += l2n.shapes_of_net(net, layers[f"metal{k}"], True)
        for k in range(len(VIAS)):
            vias[k] += l2n.shapes_of_net(net, layers[f"via{k}"], True)

    if not any(pins):
        raise LayoutError("no VSS label on metal")

    sheets = []
    first = 0
    for k in range(len(METALS)):
        extra = list(pins[k])
        extra += [polygon.bbox() for side in (k - 1, k) if 0 <= side < len(VIAS) for polygon in vias[side].each()]
        if k == 0:
            extra += [box for box, _ in injections]
        sheet = Sheet(metal[k], extra, dbu, first)
        sheets.append(sheet)
        first += sheet.count
    count = first
    if count == 0:
        raise LayoutError("the VSS net has no metal")

    rows, cols, values = [], [], []
    for k, sheet in enumerate(sheets):
        if sheet.count:
            r, c, v = sheet.resistors(SHEET_OHM[METALS[k]])
            rows.append(r), cols.append(c), values.append(v)
    for k, region in enumerate(vias):
        for polygon in region.each():
            centre = polygon.bbox().center()
            low, high = sheets[k].at(centre), sheets[k + 1].at(centre)
            if low < 0 or high < 0:
                raise LayoutError(f"via at x {centre.x * dbu:.3f} um, y {centre.y * dbu:.3f} um lies outside its metal")
            rows.append([low]), cols.append([high]), values.append([1.0 / VIA_OHM[k]])
    rows, cols, values = (np.concatenate(part) for part in (rows, cols, values))

    # a contact's current enters the Metal1 cells under it in proportion to their area
    current = np.zeros(count)
    injected = []
    for box, amps in injections:
        nodes, area = sheets[0].within(box)
        if len(nodes) == 0 or area.sum() < 0.999 * box.area():
            centre = box.center()
            raise LayoutError(f"source contact at x {centre.x * dbu:.3f} um, y {centre.y * dbu:.3f} um "
                              "is not covered by Metal1")
        share = area / area.sum()
        np.add.at(current, nodes, amps * share)
        injected.append((nodes, share))

    grounded = np.zeros(count, dtype=bool)
    for k, boxes in enumerate(pins):
        for box in boxes:
            grounded[sheets[k].within(box)[0]] = True
    if not grounded.any():
        raise LayoutError("no VSS pin lies on the VSS metal")

    # every piece of metal that carries current must reach a pin
    graph = coo_matrix((np.ones(len(rows)), (rows, cols)), shape=(count, count))
    _, piece = connected_components(graph, directed=False)
    reached = np.zeros(piece.max() + 1, dtype=bool)
    reached[piece[grounded]] = True
    if not reached[piece[current > 0]].all():
        raise LayoutError("a source lies on VSS metal that reaches no VSS pin")

    conductance = coo_matrix((np.concatenate([-values, -values, values, values]),
                              (np.concatenate([rows, cols, rows, cols]), np.concatenate([cols, rows, rows, cols]))),
                             shape=(count, count)).tocsr()
    free = np.flatnonzero(reached[piece] & ~grounded)
    voltage = np.zeros(count)
    voltage[free] = spsolve(conductance[free][:, free].tocsc(), current[free])
    return np.array([float(np.dot(voltage[nodes], share)) for nodes, share in injected])


def vss_pins(layout, cell):
    """Per metal layer, the pin shapes under a VSS label, or a label's own point where there is none."""
    pins = []
    for layer in METALS:
        drawn = [polygon.bbox() for polygon in shapes(layout, cell, (layer[0], PIN)).each()]
        boxes = []
        for purpose in (0, PIN, TEXT):
            for text in texts(layout, cell, (layer[0], purpose)).each():
                if text.string != "VSS":
                    continue
                point = text.position()
                boxes += [box for box in drawn if box.contains(point)] or [db.Box(point.x, point.y, point.x + 1, point.y + 1)]
        pins.append(boxes)
    return pins


def source_drop(layout, cell):
    l2n, layers, _ = extract(layout, cell)
    found = sinks(l2n, layers)
    units = [entry for entry in found if entry[0] == "unit"]
    reference = [entry for entry in found if entry[0] == "reference"]
    if not units:
        raise LayoutError("no unit found (gate on VBN, source on VSS, a cascode on VCAS above)")
    if not reference:
        raise LayoutError("no reference finger found (its cascode's drain on STACK_DRAIN)")

    nets = {entry[3].cluster_id: entry[3] for entry in found}
    injections = [(box, current / len(boxes)) for _, current, boxes, _ in found for box in boxes]
    voltage = potentials(l2n, layers, list(nets.values()), vss_pins(layout, cell), injections, layout.dbu)

    # each finger's source sits at the mean of its contacts, the reference at the mean of its fingers
    means, start = [], 0
    for _, _, boxes, _ in found:
        means.append(float(np.mean(voltage[start:start + len(boxes)])))
        start += len(boxes)
    finger = {"unit": [], "reference": [], "diode": []}
    for entry, mean in zip(found, means):
        finger[entry[0]].append((mean, entry))
    weights = [entry[1] for _, entry in finger["reference"]]
    reference_v = float(np.average([mean for mean, _ in finger["reference"]], weights=weights))
    worst_v, worst = max(((abs(mean - reference_v), entry) for mean, entry in finger["unit"]), key=lambda item: item[0])
    centre = worst[2][len(worst[2]) // 2].center()
    return {
        "units": len(units),
        "unit_current_ua": sum(entry[1] for entry in units) * 1e6,
        "reference_fingers": len(reference),
        "reference_current_ua": sum(weights) * 1e6,
        "reference_mv": reference_v * 1e3,
        "source_drop_mv": worst_v * 1e3,
        "place": (centre.x * layout.dbu, centre.y * layout.dbu),
    }


def main(argv=None):
    words = sys.argv[1:] if argv is None else argv
    if not 1 <= len(words) <= 2:
        print("usage: python3 -m baysteer.source_drop GDS [CELL]", file=sys.stderr)
        return 2
    try:
        result = source_drop(*load(*words))
    except LayoutError as error:
        print(f"source_drop: {error}", file=sys.stderr)
        return 1

    print(f"units = {result['units']}")
    print(f"unit_current_ua = {result['unit_current_ua']:.2f}")
    print(f"reference_fingers = {result['reference_fingers']}")
    print(f"reference_current_ua = {result['reference_current_ua']:.2f}")
    print(f"reference_source_mv = {result['reference_mv']:.6f}")
    print(f"source_drop_mv = {result['source_drop_mv']:.6f}")
    x, y = result["place"]
    print(f"worst unit source at x {x:.3f} um, y {y:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
