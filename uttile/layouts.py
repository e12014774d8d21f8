"""Reading a cell from a GDS file."""

from pathlib import Path

import klayout.db as db


def read_layout(gds, error):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise error(f"{gds} cannot be read: {str(problem)[:120]}") from None
    return layout


def read_cell(gds, cell_name, error):
    """The layout and its cell, or the error class raised with the file's name."""
    layout = read_layout(Path(gds), error)
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"{gds} has no cell {cell_name}")
    return layout, cell


WIRING = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")


def connect_wiring(extractor, layout, rules):
    """Metal1 up to Metal3 with their vias, each connected to itself and to the next, by layer name."""
    layers = {}
    for name in WIRING:
        layers[name] = extractor.make_layer(layout.layer(*rules.layer(name)), name.lower())
        extractor.connect(layers[name])
    for lower, upper in zip(WIRING, WIRING[1:]):
        extractor.connect(layers[lower], layers[upper])
    return layers
