#!/usr/bin/env python3
#==================================================================================================
# rules.py  layout rules and centroids measured on the GDS
#==================================================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

#==================================================================================================
# Kit layers
#==================================================================================================
# Layer numbers as in the kit's KLayout layer properties and its DRC and LVS decks
ACTIV        = (1, 0)
GATPOLY      = (5, 0)
CONT         = (6, 0)
NSD          = (7, 0)
NSD_BLOCK    = (7, 21)
METAL1       = (8, 0)
METAL2       = (10, 0)
PSD          = (14, 0)
VIA1         = (19, 0)
RES          = (24, 0)
VIA2         = (29, 0)
METAL3       = (30, 0)
NWELL        = (31, 0)
MIM          = (36, 0)
THICKGATEOX  = (44, 0)
PWELL_BLOCK  = (46, 21)
VIA3         = (49, 0)
METAL4       = (50, 0)
VIA4         = (66, 0)
METAL5       = (67, 0)
TOPVIA1      = (125, 0)
TOPMETAL1    = (126, 0)
POLYRES      = (128, 0)
VMIM         = (129, 0)
TOPVIA2      = (133, 0)
TOPMETAL2    = (134, 0)

# metals from bottom to top, and the vias between them
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]

# port labels: text, pin and drawing purposes of each metal
LABEL_PURPOSES = (25, 2, 0)

#==================================================================================================
# Rule values
#==================================================================================================
# name, metals, width above (um), parallel run above (um), least space (um)
WIDE_SPACE_RULES = [
    ("m1_wide_space",    [METAL1],                          0.30,  1.0, 0.22),
    ("m1_wide10_space",  [METAL1],                         10.0,  10.0, 0.60),
    ("m25_wide_space",   [METAL2, METAL3, METAL4, METAL5],  0.39,  1.0, 0.24),
    ("m25_wide10_space", [METAL2, METAL3, METAL4, METAL5], 10.0,  10.0, 0.60),
    ("tm2_wide_space",   [TOPMETAL2],                       5.0,  50.0, 5.00),
]

# Matched groups of each drawn cell: name, device, finger W (um, None for any), L (um), fingers
# told apart by ("gate", the two gate nets) or by "drain". The replica's 10u devices may be drawn as
# split fingers, and its gate nets alone tell it from the P pair. A cell with no entry has no
# matched group.
CENTROID_GROUPS = {
    "eu_core": [
        ("p_pair",         "pmos", 10.0, 4.0, ("gate", ("inp", "inn"))),
        ("replica_pair",   "pmos", None, 4.0, ("gate", ("vmid", "vtrim"))),
        ("n_pair",         "nmos", 11.0, 7.0, ("gate", ("inp", "inn"))),
        ("folding_mirror", "nmos",  9.0, 6.0, ("drain", None)),
        ("top_sources",    "pmos", 50.0, 5.0, ("drain", None)),
    ],
}

# Mirror-symmetric groups: each pair's two sides are mirror images about the vertical axis through
# the first group's midpoint; "cross" finds a cross-coupled pair (each gate on the other's drain).
# The figure is the largest distance between one side's gate centroid and the other side's mirrored.
MIRROR_GROUPS = {
    "eu_comp": ("mirror_comp_um", [
        ("input_pair", "nmos", None, 1.0,  ("gate", ("inp", "inn"))),
        ("latch_nmos", "nmos", None, 0.45, ("cross", None)),
        ("latch_pmos", "pmos", None, 0.4,  ("cross", None)),
    ]),
}

# rppd's sheet resistance (Ohm/sq), which only names the devices' values here
RPPD_SHEET_OHM = 260.0

# LVS holds sizes to 1%, so a finger is of a group's size within that
SIZE_TOLERANCE = 0.01

# vertices of the disc that grows the substrate ties
DISC_VERTICES = 256


class RulesError(Exception):
    pass


#==================================================================================================
# Reading
#==================================================================================================
def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RulesError(f"cannot read {path}: {error}") from error
    top = layout.cell(top_name)
    if top is None:
        raise RulesError(f"{path} has no cell {top_name}")
    return layout, top


def layer_index(layout, layer):
    return layout.layer(db.LayerInfo(*layer))


def shapes(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layer_index(layout, layer))).merged()


#==================================================================================================
# LU.b
#==================================================================================================
def disc(radius):
    points = []
    for k in range(DISC_VERTICES):
        angle = 2 * math.pi * k / DISC_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def lub_max_um(layout, top):
    # The kit's PCells draw no nSD on nmosHV (its LVS even excludes gates under nSD), so N+ is
    # taken as the kit's DRC deck takes it: Activ outside pSD and nSD.block. A tie is Activ under
    # pSD, both outside NWell (and PWell.block).
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    outside = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK) - outside).merged()
    ties = ((activ & psd) - outside).merged()
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RulesError("N+ Activ outside NWell but no substrate tie in the layout")

    # Binary search on the radius that the ties must grow by to cover every N+ point. The disc is
    # inscribed in the circle, so the radius found is never below the true distance.
    def covered(radius):
        grown = ties.minkowski_sum(disc(radius)).merged()
        return (nplus - grown).is_empty()

    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    if covered(low):
        return 0.0
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


#==================================================================================================
# Wide-line spacing
#==================================================================================================
def wide_space_count(layout, top, metals, width_um, run_um, space_um):
    dbu = layout.dbu
    half = round(width_um / 2 / dbu)
    count = 0
    for metal in metals:
        lines = shapes(layout, top, metal)

        # What survives shrinking by half the width is wider than the width. The check is made
        # unshielded because a wide line's own copy in `wide` would otherwise hide its neighbour.
        wide = lines.sized(-half).sized(half)
        pairs = lines.separation_check(wide, round(space_um / dbu), False, db.Metrics.Euclidian,
                                       None, round(run_um / dbu) + 1, None, False)
        count += pairs.polygons().merged().count()
    return count


#==================================================================================================
# Device extraction
#==================================================================================================
def extract(layout, top):
    def get(layer):
        return shapes(layout, top, layer)

    # Only the top cell's own labels name nets, never a text inside a PCell.
    labels = []
    for k, metal in enumerate(METALS):
        for purpose in LABEL_PURPOSES:
            texts = db.Texts(top.shapes(layer_index(layout, (metal[0], purpose))))
            if not texts.is_empty():
                labels.append((k, purpose, texts))

    activ = get(ACTIV)
    gatpoly = get(GATPOLY)
    psd = get(PSD)
    nwell = get(NWELL)
    thick = get(THICKGATEOX)
    res_marker = get(POLYRES) + get(RES)
    chip = db.Region(top.bbox().enlarged(1000))
    pwell = chip - nwell - get(PWELL_BLOCK)

    # derivations as in the kit's LVS deck
    nactiv = activ - (psd + get(NSD_BLOCK))
    pactiv = activ & psd
    tgate = (gatpoly & activ) - res_marker
    ngate_hv = (nactiv & tgate & thick) - nwell - psd - get(NSD)
    pgate_hv = (pactiv & tgate & thick & nwell)
    nsd_fet = (nactiv - nwell).interacting(ngate_hv) - ngate_hv
    psd_fet = (pactiv & nwell).interacting(pgate_hv) - pgate_hv
    ptap = (pactiv & pwell) - gatpoly
    ntap = (nactiv & nwell) - gatpoly
    poly_con = gatpoly - res_marker
    topvia1 = get(TOPVIA1) - ((get(VMIM) + get(TOPVIA1)) & get(MIM))

    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    layers = {}

    def register(name, region):
        l2n.register(region, name)
        layers[name] = region
        return region

    l2n.register(ngate_hv, "ngate_hv")
    l2n.register(pgate_hv, "pgate_hv")
    for name, region in [("pwell", pwell), ("nwell", nwell), ("ptap", ptap), ("ntap", ntap),
                         ("nsd_fet", nsd_fet), ("psd_fet", psd_fet), ("poly", poly_con),
                         ("cont", get(CONT))]:
        register(name, region)
    metal_regions = []
    for k, metal in enumerate(METALS):
        metal_regions.append(register(f"metal{k}", get(metal)))
    via_regions = []
    for k, via in enumerate(VIAS):
        via_regions.append(register(f"via{k}", topvia1 if via == TOPVIA1 else get(via)))

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_hv_pmos"),
                        {"SD": psd_fet, "G": pgate_hv, "W": nwell,
                         "tS": psd_fet, "tD": psd_fet, "tG": poly_con, "tW": nwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_hv_nmos"),
                        {"SD": nsd_fet, "G": ngate_hv, "W": pwell,
                         "tS": nsd_fet, "tD": nsd_fet, "tG": poly_con, "tW": pwell})

    # rppd: the body is PolyRes, its heads the poly outside it
    rppd_body = get(POLYRES) & psd
    l2n.register(rppd_body, "rppd_body")
    l2n.extract_devices(db.DeviceExtractorResistor("rppd", RPPD_SHEET_OHM),
                        {"R": rppd_body, "C": poly_con, "tA": poly_con, "tB": poly_con})

    # connectivity as in the kit's LVS deck
    for region in layers.values():
        l2n.connect(region)
    l2n.connect(pwell, ptap)
    l2n.connect(nwell, ntap)
    for region in (ntap, ptap, poly_con, nsd_fet, psd_fet):
        l2n.connect(region, layers["cont"])
    l2n.connect(layers["cont"], metal_regions[0])
    for k, via in enumerate(via_regions):
        l2n.connect(metal_regions[k], via)
        l2n.connect(via, metal_regions[k + 1])
    for k, purpose, texts in labels:
        l2n.register(texts, f"label{k}_{purpose}")
        l2n.connect(metal_regions[k], texts)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise RulesError(f"no circuit extracted for {top.name}")
    return l2n, circuit


#==================================================================================================
# Fingers
#==================================================================================================
class Finger:
    """One gate of a matched group: its nets (as keys that tell nets apart), the names of its gate
    net, and where its gate area lies (none for a finger read from a netlist)."""

    def __init__(self, kind, width_um, length_um, source, drain, gate, gate_names, area=0.0, x=0.0, y=0.0):
        self.kind = kind
        self.width_um = width_um
        self.length_um = length_um
        self.source = source
        self.drain = drain
        self.gate = gate
        self.gate_names = gate_names
        self.area = area
        self.x = x
        self.y = y

    def is_dummy(self):
        return self.source == self.drain == self.gate


def polygon_centroid(polygon):
    area2 = 0.0
    sum_x = 0.0
    sum_y = 0.0
    points = list(polygon.each_point_hull())
    for k, p in enumerate(points):
        q = points[(k + 1) % len(points)]
        cross = p.x * q.y - q.x * p.y
        area2 += cross
        sum_x += (p.x + q.x) * cross
        sum_y += (p.y + q.y) * cross
    return abs(area2) / 2, sum_x / (3 * area2), sum_y / (3 * area2)


def shape_centroid(l2n, terminal_ref):
    area = 0.0
    moment_x = 0.0
    moment_y = 0.0
    for region in l2n.shapes_of_terminal(terminal_ref).values():
        for polygon in region.merged().each():
            part, x, y = polygon_centroid(polygon)
            area += part
            moment_x += part * x
            moment_y += part * y
    return area, (moment_x / area if area else 0.0), (moment_y / area if area else 0.0)


def net_names(net):
    return {name.strip() for name in net.name.split(",")} if net.name else set()


class Body:
    """One resistor unit: the nets of its two ends, their names, and where its body lies."""

    def __init__(self, ends, names, area, x, y):
        self.ends = ends
        self.names = names
        self.area = area
        self.x = x
        self.y = y

    def other(self, net):
        return self.ends[1] if self.ends[0] == net else self.ends[0]


def layout_devices(layout, top):
    """The MOS fingers and rppd bodies of the top cell, and for each net the number of MOS
    terminals on it."""
    l2n, circuit = extract(layout, top)
    fingers, bodies, mos_terminals = [], [], {}
    for device in circuit.each_device():
        kind = device.device_class().name
        terminal = device.device_class().terminal_id
        if kind == "rppd":
            ends = [device.net_for_terminal(terminal(name)) for name in ("A", "B")]
            if any(net is None for net in ends):
                raise RulesError(f"resistor {device.expanded_name()} has an unconnected end")
            # a straight unit's body lies midway between its two heads
            heads = [shape_centroid(l2n, device.terminal_ref(terminal(name))) for name in ("A", "B")]
            if any(head[0] <= 0 for head in heads):
                raise RulesError(f"resistor {device.expanded_name()} has no head shape")
            x, y = (heads[0][1] + heads[1][1]) / 2, (heads[0][2] + heads[1][2]) / 2
            area = device.parameter("W") * device.parameter("L")
            bodies.append(Body((ends[0].cluster_id, ends[1].cluster_id),
                               (net_names(ends[0]), net_names(ends[1])), area, x, y))
            continue
        nets = [device.net_for_terminal(terminal(name)) for name in ("S", "D", "G")]
        if any(net is None for net in nets):
            raise RulesError(f"device {device.expanded_name()} has an unconnected terminal")
        for net in nets:
            mos_terminals[net.cluster_id] = mos_terminals.get(net.cluster_id, 0) + 1
        area, x, y = shape_centroid(l2n, device.terminal_ref(terminal("G")))
        if area <= 0:
            raise RulesError(f"device {device.expanded_name()} has no gate shape")
        source, drain, gate = nets
        fingers.append(Finger(kind.split("_")[-1], device.parameter("W"), device.parameter("L"),
                              source.cluster_id, drain.cluster_id, gate.cluster_id, net_names(gate),
                              area, x, y))
    return fingers, bodies, mos_terminals


def layout_fingers(layout, top):
    return layout_devices(layout, top)[0]


#==================================================================================================
# Netlist fingers
#==================================================================================================
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.match(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text)
    if not match:
        raise RulesError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def netlist_fingers(path, top_name):
    """The hv MOS fingers of the top subcircuit of a SPICE netlist, flattened, each device taken
    as ng * m fingers of w / ng."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RulesError(f"cannot read the netlist {path}: {error}") from error
    lines = []
    for raw in text.lower().splitlines():
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())

    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = (words[2:], [])
            subcircuits[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    if top_name.lower() not in subcircuits:
        raise RulesError(f"the netlist {path} has no subcircuit {top_name}")

    fingers = []

    def expand(name, nets, prefix):
        ports, body = subcircuits[name]
        mapping = dict(zip(ports, nets))

        def net(node):
            return mapping.get(node, node if node in ("0", "gnd") else prefix + node)

        for words in body:
            if words[0][0] not in "xm":
                continue
            positional = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            model = positional[-1]
            nodes = [net(node) for node in positional[1:-1]]
            if model in subcircuits:
                expand(model, nodes, f"{prefix}{positional[0]}.")
            elif model in ("sg13_hv_nmos", "sg13_hv_pmos") and len(nodes) == 4:
                count = int(spice_number(params.get("ng", "1"))) * int(spice_number(params.get("m", "1")))
                width_um = spice_number(params["w"]) * 1e6 / int(spice_number(params.get("ng", "1")))
                length_um = spice_number(params["l"]) * 1e6
                drain, gate, source, _ = nodes
                for _ in range(count):
                    fingers.append(Finger(model.split("_")[-1], width_um, length_um, source, drain,
                                          gate, {gate}))

    top_ports = subcircuits[top_name.lower()][0]
    expand(top_name.lower(), top_ports, "")
    return fingers


#==================================================================================================
# Centroids
#==================================================================================================
def group_fingers(fingers, kind, width_um, length_um):
    return [f for f in fingers
            if f.kind == kind
            and (width_um is None or abs(f.width_um - width_um) <= SIZE_TOLERANCE * width_um)
            and abs(f.length_um - length_um) <= SIZE_TOLERANCE * length_um
            and not f.is_dummy()]


def sides_by_gate(fingers, names, group):
    sides = [[f for f in fingers if name in f.gate_names] for name in names]
    for name, side in zip(names, sides):
        if not side:
            raise RulesError(f"{group}: no finger with its gate on {name}")
    return sides


def sides_by_drain(fingers, group):
    # The source is the one net on every finger, the drain the other one. A finger with source
    # and drain on one net carries no current and is left out.
    fingers = [f for f in fingers if f.source != f.drain]
    if not fingers:
        raise RulesError(f"{group}: no fingers found")
    gates = {f.gate for f in fingers}
    if len(gates) != 1:
        raise RulesError(f"{group}: fingers on {len(gates)} gate nets, not one shared gate")
    common = {fingers[0].source, fingers[0].drain}
    for f in fingers[1:]:
        common &= {f.source, f.drain}
    if len(common) != 1:
        raise RulesError(f"{group}: no single source net shared by every finger")
    source = common.pop()
    sides = {}
    for f in fingers:
        sides.setdefault(f.drain if f.source == source else f.source, []).append(f)
    if len(sides) != 2:
        raise RulesError(f"{group}: drains on {len(sides)} nets, not two")
    return sorted(sides.values(), key=total_width)


def sides_by_cross(fingers, group):
    # A finger of a cross-coupled pair has its gate on a partner's drain and the partner's gate on
    # its own drain. The extraction may name either diffusion of a mirrored finger its source, so
    # both count; the two sides are told apart by the net that each drives.
    sides = {}
    for f in fingers:
        for g in fingers:
            if g is not f and g.gate in (f.source, f.drain) and f.gate in (g.source, g.drain) and f.gate != g.gate:
                sides.setdefault(g.gate, []).append(f)
                break
    if len(sides) != 2:
        raise RulesError(f"{group}: {len(sides)} cross-coupled output nets, not two")
    return sorted(sides.values(), key=lambda side: min(str(f.drain) for f in side))


def total_width(side):
    return sum(f.width_um for f in side)


def group_sides(fingers, group, kind, width_um, length_um, key, names):
    found = group_fingers(fingers, kind, width_um, length_um)
    if not found:
        size = f"{width_um:g}u/{length_um:g}u" if width_um else f"L {length_um:g}u"
        raise RulesError(f"{group}: no {kind} fingers of {size}")
    if key == "gate":
        return sides_by_gate(found, names, group)
    if key == "cross":
        return sides_by_cross(found, group)
    return sides_by_drain(found, group)


def centroid(side):
    area = sum(f.area for f in side)
    return sum(f.area * f.x for f in side) / area, sum(f.area * f.y for f in side) / area


def centroid_distances(layout, top, netlist=None):
    """Distance between the gate-area centroids of each group's two nets. With a netlist, each
    side's total gate width must also agree with it, so no finger escapes the extraction."""
    groups = CENTROID_GROUPS.get(top.name, [])
    if not groups:
        return {}
    fingers = layout_fingers(layout, top)
    reference = netlist_fingers(netlist, top.name) if netlist else None
    figures = {}
    for group, kind, width_um, length_um, (key, names) in groups:
        sides = checked_sides(fingers, reference, netlist, group, kind, width_um, length_um, key, names)
        (xa, ya), (xb, yb) = centroid(sides[0]), centroid(sides[1])
        figures[f"centroid_{group}_um"] = math.hypot(xa - xb, ya - yb) * layout.dbu
    return figures


def checked_sides(fingers, reference, netlist, group, kind, width_um, length_um, key, names):
    sides = group_sides(fingers, group, kind, width_um, length_um, key, names)
    if reference is not None:
        # a cross-coupled pair's sides have no names to order them by
        order = sorted if key == "cross" else list
        drawn = order(total_width(side) for side in sides)
        expected = order(total_width(side) for side in group_sides(reference, group, kind, width_um, length_um, key, names))
        if any(abs(a - b) > SIZE_TOLERANCE * b for a, b in zip(drawn, expected)):
            raise RulesError(f"{group}: gate widths {drawn} um a side in the GDS, {expected} in {netlist}")
    return sides


def mirror_distances(layout, top, netlist=None):
    """The mirror figure of the cell's mirror-symmetric groups: the largest distance between one
    side's gate-area centroid and the other side's mirrored about the first group's axis."""
    if top.name not in MIRROR_GROUPS:
        return {}
    figure, groups = MIRROR_GROUPS[top.name]
    fingers = layout_fingers(layout, top)
    reference = netlist_fingers(netlist, top.name) if netlist else None
    axis = None
    worst = 0.0
    for group, kind, width_um, length_um, (key, names) in groups:
        sides = checked_sides(fingers, reference, netlist, group, kind, width_um, length_um, key, names)
        (xa, ya), (xb, yb) = centroid(sides[0]), centroid(sides[1])
        if axis is None:
            axis = (xa + xb) / 2
        worst = max(worst, math.hypot(xa - (2 * axis - xb), ya - yb) * layout.dbu)
    return {figure: worst}


#==================================================================================================
# Resistor arrays
#==================================================================================================
def bodies_by_net(bodies):
    by_net = {}
    for body in bodies:
        for net in set(body.ends):
            by_net.setdefault(net, []).append(body)
    return by_net


def net_named(bodies, name, cell):
    found = {net for body in bodies for net, names in zip(body.ends, body.names) if name in names}
    if len(found) != 1:
        raise RulesError(f"{cell}: {len(found)} resistor nets labelled {name}, not one")
    return found.pop()


def body_centroid(bodies):
    area = sum(b.area for b in bodies)
    return sum(b.area * b.x for b in bodies) / area, sum(b.area * b.y for b in bodies) / area


def distance_um(layout, a, b):
    return math.hypot(a[0] - b[0], a[1] - b[1]) * layout.dbu


def ladder_legs(bodies, mos_terminals, count):
    """The 2R legs of the top bits, walked from vlad: at each series node the leg is the path of
    units through nodes that touch two units and nothing else, ending on the leg's switches; the
    other unit leads to the next series node."""
    by_net = bodies_by_net(bodies)
    node = net_named(bodies, "vlad", "eu_ladder")
    legs, arrived = [], None
    for bit in range(count):
        found_legs, found_series = [], []
        for body in by_net.get(node, []):
            if body is arrived:
                continue
            path, end = [body], body.other(node)
            while mos_terminals.get(end, 0) == 0 and len(by_net.get(end, [])) == 2 and len(path) <= len(bodies):
                body = next(b for b in by_net[end] if b is not path[-1])
                path.append(body)
                end = body.other(end)
            (found_legs if mos_terminals.get(end, 0) else found_series).append((path, end))
        if len(found_legs) != 1 or len(found_series) != 1:
            raise RulesError(f"eu_ladder: {len(found_legs)} legs and {len(found_series)} series units "
                             f"at the series node of the bit {7 - bit}, not one each")
        legs.append(found_legs[0][0])
        arrived, node = found_series[0][0][-1], found_series[0][1]
    return legs


def divider_chain(bodies, start, stop, used, mos_terminals=None):
    """The units in series from net start to net stop, each node on the way touching two units. With
    mos_terminals, the chain also ends on a node that a MOS touches (a switch at its foot)."""
    by_net = bodies_by_net(bodies)
    chain, node = [], start
    while node != stop and not (mos_terminals and mos_terminals.get(node, 0)):
        onward = [b for b in by_net.get(node, []) if id(b) not in used and b.other(node) != node]
        if len(onward) != 1 or len(chain) > len(bodies):
            raise RulesError(f"eu_middiv: {len(onward)} units lead on from a node of the chain, not one")
        used.add(id(onward[0]))
        chain.append(onward[0])
        node = onward[0].other(node)
    return chain


def resistor_figures(layout, top):
    """Centroids of the matched resistor groups: the ladder's three MSB legs against its array, and
    the divider's two halves against each other and its dV unit against its array."""
    if top.name not in ("eu_ladder", "eu_middiv"):
        return {}
    _, bodies, mos_terminals = layout_devices(layout, top)
    if not bodies:
        raise RulesError(f"{top.name}: no rppd units found")
    centre = body_centroid(bodies)
    if top.name == "eu_ladder":
        legs = ladder_legs(bodies, mos_terminals, 3)
        return {"centroid_msb_legs_um": max(distance_um(layout, body_centroid(leg), centre) for leg in legs)}
    vref, vmid, vtrim, vss = (net_named(bodies, name, "eu_middiv") for name in ("vref", "vmid", "vtrim", "vss"))
    used = set()
    upper = divider_chain(bodies, vref, vmid, used)
    lower = divider_chain(bodies, vmid, vss, used, mos_terminals)
    unit = [b for b in bodies if set(b.ends) == {vmid, vtrim}]
    if len(unit) != 1:
        raise RulesError(f"eu_middiv: {len(unit)} units between vmid and vtrim, not one")
    return {"centroid_divider_halves_um": distance_um(layout, body_centroid(upper), body_centroid(lower)),
            "centroid_dv_unit_um": distance_um(layout, (unit[0].x, unit[0].y), centre)}


#==================================================================================================
# Command
#==================================================================================================
def devices_agree(layout, top, netlist):
    """The GDS's hv MOS against the netlist's: the same total gate width of each kind within LVS's
    1%, so the figures come from the cell that the netlist describes."""
    drawn = layout_fingers(layout, top)
    listed = netlist_fingers(netlist, top.name)
    for kind in ("nmos", "pmos"):
        a = sum(f.width_um for f in drawn if f.kind == kind)
        b = sum(f.width_um for f in listed if f.kind == kind)
        if abs(a - b) > SIZE_TOLERANCE * max(a, b):
            raise RulesError(f"{top.name}: {a:g} um of hv {kind} gates in the GDS, {b:g} um in {netlist}")


def measure(path, top_name, netlist=None):
    layout, top = load(path, top_name)
    figures = {"lub_max_um": lub_max_um(layout, top)}
    for name, metals, width_um, run_um, space_um in WIDE_SPACE_RULES:
        figures[name] = wide_space_count(layout, top, metals, width_um, run_um, space_um)
    figures.update(centroid_distances(layout, top, netlist))
    figures.update(mirror_distances(layout, top, netlist))
    figures.update(resistor_figures(layout, top))
    if netlist:
        devices_agree(layout, top, netlist)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b, wide-line spacing and centroids of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the file's name)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="SPICE netlist of the top cell whose finger counts must agree "
                             "(default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    top_name = args.top or Path(args.gds).stem
    try:
        figures = measure(args.gds, top_name, args.netlist)
    except Exception as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
