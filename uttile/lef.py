"""LEF abstracts of row cells, read back from their GDS."""

import klayout.db as db

from uttile.rules import Rules

SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
METALS = ("Metal1", "Metal2")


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


def write_lef(gds_path, circuit, site="CoreSite", rules=None):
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
    pin_metal = region("Metal1.pin").merged()
    texts = {}
    index = layout.find_layer(*rules.layer("Metal1.text"))
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.setdefault(shape.text_string, []).append(shape.text_pos)

    lines = [
        f"# {circuit.name}: abstract written by uttile.lef from the cell's GDS",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {circuit.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {circuit.name} 0 0 ;",
        f"  SIZE {boundary.width() * dbu:.3f} BY {boundary.height() * dbu:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    used = db.Region()
    for port, direction in directions(circuit).items():
        if port not in texts:
            raise LefError(f"{gds_path}: port {port} has no Metal1 label")
        shapes = db.Region()
        for point in texts[port]:
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            shapes += pin_metal.interacting(probe)
        if shapes.is_empty():
            raise LefError(f"{gds_path}: the label of port {port} lies on no Metal1 pin shape")
        used += shapes
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLY_USE.get(port, 'SIGNAL')} ;"]
        if port in SUPPLY_USE:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;", *_rects(shapes, dbu), "    END", f"  END {port}"]
    lines.append("  OBS")
    for metal in METALS:
        rest = region(metal) - used if metal == "Metal1" else region(metal)
        if not rest.is_empty():
            lines += [f"      LAYER {metal} ;", *_rects(rest, dbu)]
    lines += ["  END", f"END {circuit.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
