"""Routing tracks of the block router that a row cell leaves free: vertical Metal2 and horizontal Metal3."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from uttile.layouts import read_cell
from uttile.rules import Rules

TRACK_SCRIPT = "platforms/ihp-sg13g2/make_tracks.tcl"
# Metal2 tracks run vertically and are spaced along x, Metal3 tracks horizontally and along y.
AXIS = {"Metal2": "x", "Metal3": "y"}
OFFSETS = 7


class TrackError(Exception):
    pass


def platform_pitch(layer, path=None):
    """The pitch of the platform's tracks of one layer, in um, from its make_tracks.tcl."""
    path = Path(path or Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / TRACK_SCRIPT)
    if not path.is_file():
        raise TrackError(f"{path}: the platform's track script is missing")
    axis = AXIS[layer]
    for line in path.read_text(errors="replace").splitlines():
        if line.split()[:2] == ["make_tracks", layer]:
            match = re.search(rf"-{axis}_pitch\s+([0-9]*\.?[0-9]+)(?:\s|$)", line)
            if not match or float(match.group(1)) <= 0:
                raise TrackError(f"{path}: cannot read the {axis} pitch of {layer} from {line.strip()!r}")
            return float(match.group(1))
    raise TrackError(f"{path}: no make_tracks line for {layer}")


def free_tracks(shapes, length, pitch, wire, space, offset):
    """Free and all tracks at offset + k * pitch in [0, length], each as far as the shapes' spans along it."""
    spans = [(low, high) for low, high in shapes]
    free = total = 0
    position = offset
    while position <= length:
        total += 1
        low, high = position - wire // 2 - space, position + wire // 2 + space
        if not any(start < high and end > low for start, end in spans):
            free += 1
        position += pitch
    return free, total


def least_free(shapes, length, pitch, wire, space, offsets=OFFSETS):
    """The offset, spread over one pitch, that leaves the smallest share of tracks free: (free, total, offset)."""
    worst = None
    for step in range(offsets):
        offset = step * pitch // offsets
        free, total = free_tracks(shapes, length, pitch, wire, space, offset)
        if worst is None or free * worst[1] < worst[0] * total:
            worst = (free, total, offset)
    return worst


def measure(gds, cell_name, layer, rules=None, track_script=None):
    rules = rules or Rules()
    path = Path(gds)
    layout, cell = read_cell(path, cell_name, TrackError)
    boundary = layout.find_layer(*rules.layer("prBoundary.boundary"))
    if boundary is None or cell.bbox_per_layer(boundary).empty():
        raise TrackError(f"{path}: {cell_name} has no prBoundary")
    outline = cell.bbox_per_layer(boundary)
    index = layout.find_layer(*rules.layer(layer))
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    boxes = [polygon.bbox() for polygon in region.each()]
    if AXIS[layer] == "x":
        shapes, length = [(box.left, box.right) for box in boxes], outline.width()
    else:
        shapes, length = [(box.bottom, box.top) for box in boxes], outline.height()
    pitch = round(platform_pitch(layer, track_script) / layout.dbu)
    return least_free(shapes, length, pitch, rules.dbu("Mn.a", layout.dbu), rules.dbu("Mn.b", layout.dbu))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uttile.tracks", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        for layer in AXIS:
            free, total, offset = measure(args.gds, args.cell, layer)
            name = layer.lower()
            print(f"{name}_free_tracks = {free}")
            print(f"{name}_tracks = {total}")
            print(f"{name}_worst_offset_um = {offset / 1000:.3f}")
    except TrackError as error:
        print(f"tracks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
