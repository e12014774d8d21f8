"""Least distances between the drain diffusions of DICE node pairs, measured on a cell's GDS."""

import argparse
import math
import os
import sys

import klayout.db as db

from uttile.layouts import connect_wiring, read_cell
from uttile.rules import Rules

# In hold the stack nodes act as their q node, and a clock inverter's NMOS drain, pulled low, writes its half.
GROUPS = {
    ("p", "q1"): [("p", "q1"), ("p", "u1"), ("n", "clkb1")],
    ("n", "q1"): [("n", "q1"), ("n", "d1")],
    ("p", "q3"): [("p", "q3"), ("p", "u3"), ("n", "clkb3")],
    ("n", "q3"): [("n", "q3"), ("n", "d3")],
}

# Two nodes of a pair, any types of diffusion.
PAIRS = [("w3", "w4"), ("q1", "q3")]

# The PMOS drain of a node and the NMOS drain of the node whose pull-up it gates.
FORWARD = [("w4", "q1"), ("q1", "w3"), ("w3", "q3"), ("q3", "w4")]


class SpacingError(Exception):
    pass


def drains(gds, cell_name, rules=None, prefix=""):
    """Drain diffusion of each labelled net, by type: {("p", net): Region, ("n", net): Region}."""
    rules = rules or Rules()
    layout, cell = read_cell(gds, cell_name, SpacingError)

    def index(name):
        found = layout.find_layer(*rules.layer(name))
        if found is None:
            what = "label on Metal1" if name == "Metal1.text" else f"{name} layer"
            raise SpacingError(f"{gds} has no {what}")
        return found

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ = extractor.make_layer(index("Activ"), "activ")
    poly = extractor.make_layer(index("GatPoly"), "poly")
    psd = extractor.make_layer(index("pSD"), "psd")
    contact = extractor.make_layer(index("Cont"), "contact")
    index("Metal1")
    metal1 = connect_wiring(extractor, layout, rules)["Metal1"]
    labels = extractor.make_text_layer(index("Metal1.text"), "labels")
    diffusion = activ - poly
    extractor.register(diffusion, "diffusion")
    pmos_diffusion = diffusion & psd
    nmos_diffusion = diffusion - psd
    extractor.register(pmos_diffusion, "pmos_diffusion")
    extractor.register(nmos_diffusion, "nmos_diffusion")
    for kind in (pmos_diffusion, nmos_diffusion):
        extractor.connect(kind)
        extractor.connect(kind, contact)
    extractor.connect(poly)
    extractor.connect(poly, contact)
    extractor.connect(contact, metal1)
    extractor.connect(metal1, labels)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell_name)
    if circuit is None:
        raise SpacingError(f"{gds}: no circuit was extracted for {cell_name}")
    found = {}
    for net in circuit.each_net():
        # KLayout names a net that carries several labels by joining them with commas.
        # Give the net's diffusion to each label, so that shorted nodes measure 0 apart.
        nodes = [name[len(prefix):] for name in (net.name or "").split(",") if name and name.startswith(prefix)]
        for kind, region in (("p", pmos_diffusion), ("n", nmos_diffusion)):
            shapes = extractor.shapes_of_net(net, region, True)
            if shapes.is_empty():
                continue
            for node in nodes:
                found[(kind, node)] = found.get((kind, node), db.Region()) + shapes
    return found, layout.dbu


def members():
    """Each (kind, node) whose diffusion the figures read, group members included."""
    measured = [(kind, node) for pair in PAIRS for node in pair for kind in ("p", "n")]
    measured += [key for pmos_node, nmos_node in FORWARD for key in (("p", pmos_node), ("n", nmos_node))]
    found = []
    for key in measured:
        for member in GROUPS.get(key, [key]):
            if member not in found:
                found.append(member)
    return found


def _group(regions, kind, node):
    region = db.Region()
    for member in GROUPS.get((kind, node), [(kind, node)]):
        region += regions[member]
    return region


def distance(first, second, dbu):
    """Least distance in um between two regions; 0 where they touch."""
    if first.is_empty() or second.is_empty():
        raise SpacingError("a measured node has no drain diffusion")
    if not (first & second).is_empty():
        return 0.0
    least = None
    reach = 20000
    for pair in first.separation_check(second, reach, False, db.Metrics.Euclidian).each():
        value = pair.distance()
        least = value if least is None else min(least, value)
    if least is None:
        # Nothing within reach: take the gap of the bounding boxes, which is at least the reach.
        a, b = first.bbox(), second.bbox()
        dx = max(0, max(a.left, b.left) - min(a.right, b.right))
        dy = max(0, max(a.bottom, b.bottom) - min(a.top, b.top))
        least = math.hypot(dx, dy)
    return least * dbu


def figures(regions, dbu):
    """(least pair distance, its pair), (least forward cross distance, its pair)."""
    types = {"p": "PMOS", "n": "NMOS"}
    missing = [f"{types[kind]} {node}" for kind, node in members() if (kind, node) not in regions]
    if missing:
        raise SpacingError(f"no labelled drain diffusion for {', '.join(missing)}")
    pairs = []
    for first, second in PAIRS:
        for kind_a in ("p", "n"):
            for kind_b in ("p", "n"):
                value = distance(_group(regions, kind_a, first), _group(regions, kind_b, second), dbu)
                pairs.append((value, f"{kind_a}{first}-{kind_b}{second}"))
    cross = []
    for pmos_node, nmos_node in FORWARD:
        value = distance(_group(regions, "p", pmos_node), _group(regions, "n", nmos_node), dbu)
        cross.append((value, f"p{pmos_node}-n{nmos_node}"))
    return min(pairs), min(cross)


def netlist_nodes(path, cell_name):
    """Node names of the cell's subcircuit in a SPICE netlist."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SpacingError(f"the netlist {path} cannot be read: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    nodes, inside = set(), False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell_name
            if inside:
                nodes.update(words[2:])
        elif head == ".ends":
            inside = False
        elif inside and not head.startswith((".", "*")):
            nodes.update(word for word in words[1:] if "=" not in word)
    if not nodes:
        raise SpacingError(f"the netlist {path} has no subcircuit {cell_name}")
    return nodes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uttile.spacing")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose nets the labels must name (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        regions, dbu = drains(args.gds, args.cell)
        if args.netlist:
            # The labels measured must be nets of the circuit that the other checks simulate.
            known = netlist_nodes(args.netlist, args.cell)
            unknown = sorted({node for _, node in regions} - known)
            if unknown:
                raise SpacingError(f"labels {', '.join(unknown)} name no net of {args.cell} in {args.netlist}")
        (pair, pair_name), (cross, cross_name) = figures(regions, dbu)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1
    print(f"closest pair: {pair_name}")
    print(f"idice_pair_min_um = {pair:.3f}")
    print(f"closest forward pair: {cross_name}")
    print(f"idice_cross_pair_min_um = {cross:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
