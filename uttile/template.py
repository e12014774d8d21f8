"""The kit's row template, measured from its standard-cell GDS and LEF."""

import argparse
import re
import sys
from dataclasses import dataclass, asdict

import klayout.db as db

from uttile.layouts import read_layout
from uttile.rules import Rules, RuleError, kit_root

STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
MEASURED_CELLS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_dlhq_1")


@dataclass(frozen=True)
class Template:
    site_width: float
    height: float
    rail_width: float
    nwell_bottom: float
    nwell_top: float
    nwell_overhang: float
    psd_band_bottom: float
    psd_band_top: float
    psd_tap_bottom: float
    psd_tap_top: float
    psd_overhang: float
    tap_bottom: float
    tap_top: float
    ntap_bottom: float
    ntap_top: float
    tap_contact_offset: float


def _site(lef_path):
    text = lef_path.read_text()
    match = re.search(r"SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise RuleError(f"{lef_path} has no SIZE for SITE CoreSite")
    return float(match.group(1)), float(match.group(2))


def _region(cell, layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _long_edges(region, width, share):
    """Heights of horizontal edges that run along this share of the cell width."""
    lengths = {}
    clip = db.Box(0, region.bbox().bottom - 1, width, region.bbox().top + 1)
    for edge in (region & db.Region(clip)).edges().each():
        if edge.dy() == 0:
            lengths[edge.y1] = lengths.get(edge.y1, 0) + abs(edge.dx())
    return sorted(y for y, length in lengths.items() if length >= share * width)


def _measure_cell(layout, cell, rules):
    dbu = layout.dbu
    boundary = _region(cell, layout, rules.layer("prBoundary.boundary")).bbox()
    width = boundary.width()
    found = {}
    # Device diffusion can run along most of a cell, so tap strips must be nearly whole.
    for name, layer, count, share in (("rail", "Metal1", 4, 0.5), ("nwell", "NWell", 2, 0.5),
                                      ("psd", "pSD", 4, 0.5), ("tap", "Activ", 4, 0.9)):
        region = _region(cell, layout, rules.layer(layer))
        edges = _long_edges(region, width, share)
        if len(edges) != count:
            raise RuleError(f"{cell.name}: {layer} does not show the row template's {count} long edges")
        found[name] = [y * dbu for y in edges]
        found[name + "_overhang"] = -region.bbox().left * dbu
    tap_region = _region(cell, layout, rules.layer("Activ"))
    contacts = _region(cell, layout, rules.layer("Cont")) & db.Region(
        db.Box(0, round(found["tap"][0] / dbu), width, round(found["tap"][1] / dbu)))
    if contacts.is_empty() or tap_region.is_empty():
        raise RuleError(f"{cell.name} has no tap contact under VSS")
    rail, nwell, psd, tap = found["rail"], found["nwell"], found["psd"], found["tap"]
    return dict(
        height=boundary.height() * dbu,
        rail_width=round(rail[1] - rail[0], 3),
        nwell_bottom=nwell[0],
        nwell_top=nwell[1],
        nwell_overhang=found["nwell_overhang"],
        psd_tap_bottom=psd[0],
        psd_tap_top=psd[1],
        psd_band_bottom=psd[2],
        psd_band_top=psd[3],
        psd_overhang=found["psd_overhang"],
        tap_bottom=tap[0],
        tap_top=tap[1],
        ntap_bottom=tap[2],
        ntap_top=tap[3],
        contact_lefts=sorted(box.left * dbu for box in (b.bbox() for b in contacts.each())),
    )


def measure(kit="ihp-sg13g2", pdk_root=None, rules=None, gds=None, lef=None):
    root = kit_root(kit, pdk_root) if gds is None or lef is None else None
    rules = rules or Rules(kit, pdk_root)
    lef = lef or root / CELL_LEF
    gds = gds or root / STDCELL_GDS
    if not lef.is_file():
        raise RuleError(f"{lef} is missing")
    if not gds.is_file():
        raise RuleError(f"{gds} is missing")
    site_width, site_height = _site(lef)
    layout = read_layout(gds, RuleError)
    found = []
    for name in MEASURED_CELLS:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"{name} is not in {gds}")
        found.append(_measure_cell(layout, cell, rules))
    first = {k: v for k, v in found[0].items() if k != "contact_lefts"}
    # The kit's overhangs past the cell edge differ by 5 to 10 nm from cell to cell (NWell 0.24, 0.24 and
    # 0.25 um, pSD 0.07, 0.065 and 0.07 um), so take the largest, which reaches as far as any of the three.
    for key in ("nwell_overhang", "psd_overhang"):
        first[key] = max(other[key] for other in found)
    for other, name in zip(found[1:], MEASURED_CELLS[1:]):
        for key, value in first.items():
            if not key.endswith("overhang") and abs(other[key] - value) > 1e-6:
                raise RuleError(f"{name} differs from {MEASURED_CELLS[0]} in {key}")
    if abs(first["height"] - site_height) > 1e-6:
        raise RuleError(f"{MEASURED_CELLS[0]} is {first['height']:.3f} um tall, "
                        f"unlike the CoreSite height of {site_height:.3f} um in {lef}")
    contact_offset = round(min(x % site_width for x in found[0]["contact_lefts"]), 3)
    return Template(site_width=site_width, tap_contact_offset=contact_offset, **first)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uttile.template",
                                     description="Measures the row template from the kit's cells under PDK_ROOT "
                                                 "and prints it.")
    parser.parse_args(argv)
    try:
        template = measure()
    except RuleError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    print(f"measured from {', '.join(MEASURED_CELLS)} and SITE CoreSite")
    for key, value in asdict(template).items():
        print(f"{key:20s} {value:8.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
