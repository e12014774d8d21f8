"""Streams the routed DEF to GDS with KLayout and merges the cells' GDS into it, as ORFS's def2stream.py does."""

import klayout.db as db


def merge(platform, top, definition, lefs, gds_files, out):
    """Writes the merged GDS and returns the errors found, each a sentence."""
    technology = db.Technology()
    technology.load(str(platform / "sg13g2.lyt"))
    options = technology.load_layout_options
    config = options.lefdef_config
    # Give the map with its whole path, since KLayout looks for the .lyt's own
    # entry beside the DEF. The map puts pins on datatype 2 over the metal on
    # datatype 0 and their names on datatype 25, as the kit's decks read them.
    config.map_file = str(platform / "sg13g2.map")
    config.lef_files = [str(platform / "lef" / "sg13g2_tech.lef"), str(platform / "lef" / "sg13g2_stdcell.lef")]
    config.lef_files += [str(lef) for lef in lefs]
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(definition), options)
    top_index = layout.cell(top).cell_index()

    # Keep the DEF's vias and empty the abstracts, which the GDS files fill.
    for cell in layout.each_cell():
        if cell.cell_index() != top_index and not cell.name.startswith("VIA_"):
            cell.clear()
    for gds in gds_files:
        layout.read(str(gds))

    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(top).copy_tree(layout.cell(top))

    errors = [f"the GDS files hold no layout of {cell.name}" for cell in merged.each_cell() if cell.is_empty()]
    errors += [f"{cell.name} is left over beside {top}" for cell in merged.each_cell()
               if cell.name != top and cell.parent_cells() == 0]
    if not errors:
        save = db.SaveLayoutOptions()
        save.gds2_write_timestamps = False
        merged.write(str(out), save)
    return errors
