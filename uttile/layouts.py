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
