"""LEF abstracts of leaf cells, read back from their GDS."""

import klayout.db as db

from uttile.layouts import WIRING, connect_wiring
from uttile.rules import Rules

SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
METALS = ("Metal1", "Metal2", "Metal3")
# The block router must see the cell's via cuts too, or it drops a cut that merges with one of ours.
ABSTRACT = WIRING


class LefError(Exception):
    pass


def directions(circuit):
    """OUTPUT for a port on a drain or source, INPUT for one on gates alone."""
    found = {}
    for port in circuit.ports:
        if port in SUPPLY_USE:
            found[port] = "INOUT"
            continue
        channel = any(port in (d.drain, d.source) for d in circuit.devices)
        gate = any(port == d.gate for d in circuit.devices)
        if not channel and not gate:
            raise LefError(f"{circuit.name}: port {port} reaches no device")
        found[port] = "OUTPUT" if channel else "INPUT"
    return found


def _rects(region, dbu):
    lines = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            lines.append(f"        RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;")
    return sorted(lines)


class _Nets:
    """The cell's nets through poly, contacts, metals and vias, found from their Metal1 labels."""

    def __init__(self, layout, cell, rules):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = connect_wiring(self.extractor, layout, rules)
        poly = self.extractor.make_layer(layout.layer(*rules.layer("GatPoly")), "poly")
        contact = self.extractor.make_layer(layout.layer(*rules.layer("Cont")), "contact")
        text = self.extractor.make_text_layer(layout.layer(*rules.layer("Metal1.text")), "labels")
        for lower, upper in ((poly, poly), (contact, contact), (poly, contact), (contact, self.layers["Metal1"]),
                             (self.layers["Metal1"], text)):
            self.extractor.connect(lower, upper)
        self.extractor.extract_netlist()
        self.circuit = self.extractor.netlist().circuit_by_name(cell.name)
        self.labels = set()
        index = layout.find_layer(*rules.layer("Metal1.text"))
        if index is not None:
            self.labels = {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}

    def metal(self, name):
        """Metal and via cuts of every net that carries the label, by layer, or None where the label lies on no Metal1."""
        found = [net for net in self.circuit.each_net() if net.name == name]
        if not found:
            return None
        shapes = {}
        for layer in ABSTRACT:
            shapes[layer] = db.Region()
            for net in found:
                shapes[layer] += self.extractor.shapes_of_net(net, self.layers[layer], True)
            shapes[layer].merge()
        return shapes


def _nets(layout, cell, rules):
    return _Nets(layout, cell, rules)


def write_lef(gds_path, circuit, site="CoreSite", rules=None, macro_class="CORE"):
    """The abstract of a row cell (CORE, on the site) or of a cell placed only inside a macro (BLOCK, no site)."""
    if macro_class not in ("CORE", "BLOCK"):
        raise LefError(f"{circuit.name}: LEF class {macro_class} is neither CORE nor BLOCK")
    rules = rules or Rules()
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(circuit.name)
    if cell is None:
        raise LefError(f"{gds_path} has no cell {circuit.name}")
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*rules.layer(name))
        return db.Region() if index is None else db.Region(cell.shapes(index))

    boundary = region("prBoundary.boundary").bbox()
    if boundary.empty():
        raise LefError(f"{gds_path}: {circuit.name} has no prBoundary")
    nets = _nets(layout, cell, rules)

    lines = [
        f"# {circuit.name}: abstract written by uttile.lef from the cell's GDS",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {circuit.name}",
        f"  CLASS {macro_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {circuit.name} 0 0 ;",
        f"  SIZE {boundary.width() * dbu:.3f} BY {boundary.height() * dbu:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    if macro_class == "CORE":
        lines.append(f"  SITE {site} ;")
    used = {layer: db.Region() for layer in ABSTRACT}
    for port, direction in directions(circuit).items():
        if port not in nets.labels:
            raise LefError(f"{gds_path}: port {port} has no Metal1 label")
        shapes = nets.metal(port)
        if shapes is None:
            raise LefError(f"{gds_path}: the label of port {port} lies on no Metal1")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLY_USE.get(port, 'SIGNAL')} ;"]
        if port in SUPPLY_USE:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in ABSTRACT:
            if not shapes[layer].is_empty():
                used[layer] += shapes[layer]
                lines += [f"      LAYER {layer} ;", *_rects(shapes[layer], dbu)]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer in ABSTRACT:
        rest = region(layer) - used[layer]
        if not rest.is_empty():
            lines += [f"      LAYER {layer} ;", *_rects(rest, dbu)]
    lines += ["  END", f"END {circuit.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
