from pathlib import Path

import pytest

from uttile.driver_sticks import DRIVERS
from uttile.tracks import TrackError, free_tracks, least_free, measure, platform_pitch

LATCH = "uttile_idice_lat"
FLOP = "uttile_idice_dff"
WIRE, SPACE = 200, 210


def test_a_bar_by_hand():
    # tracks at 0, 420, ... 4200; a bar from 1.0 to 1.2 um comes within 0.31 um of the tracks at 0.84 and 1.26
    assert free_tracks([(1000, 1200)], 4200, 420, WIRE, SPACE, 0) == (9, 11)


@pytest.mark.parametrize("gap, free", [(0, 2), (-5, 1)])
def test_space_to_a_shape_at_the_rule(gap, free):
    start = 420 + WIRE // 2 + SPACE + gap
    assert free_tracks([(start, start + 200)], 840, 420, WIRE, SPACE, 0) == (free, 3)


@pytest.mark.parametrize("shapes, expected", [
    # centred on a track of offset 0, the bar blocks one of its five tracks and two of the four at offset 0.21 um
    ([(320, 520)], (2, 4, 210)),
    # centred between two tracks of offset 0, it blocks two of those five and one of the four at 0.21 um
    ([(530, 730)], (3, 5, 0)),
])
def test_least_free_takes_the_worst_offset_in_either_order(shapes, expected):
    assert least_free(shapes, 1680, 420, WIRE, SPACE, offsets=2) == expected


def test_platform_pitches():
    assert platform_pitch("Metal2") == 0.42
    assert platform_pitch("Metal3") == 0.48


@pytest.mark.parametrize("text, message", [
    ("make_tracks Metal2 -x_offset 0.0 -x_pitch abc -y_offset 0.0 -y_pitch 0.42\n", "cannot read the x pitch"),
    ("make_tracks Metal2 -x_offset 0.0 -x_pitch 0 -y_offset 0.0 -y_pitch 0.42\n", "cannot read the x pitch"),
    ("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48\n", "no make_tracks line for Metal2"),
])
def test_a_garbled_track_script_fails(tmp_path, text, message):
    script = tmp_path / "make_tracks.tcl"
    script.write_text(text)
    with pytest.raises(TrackError, match=message):
        platform_pitch("Metal2", script)


def test_a_missing_track_script_fails(tmp_path):
    with pytest.raises(TrackError, match="track script is missing"):
        platform_pitch("Metal2", tmp_path / "none.tcl")


def test_bad_layouts_fail(tmp_path, rules):
    with pytest.raises(TrackError, match="none.gds cannot be read"):
        measure(tmp_path / "none.gds", LATCH, "Metal2", rules)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(TrackError, match="cannot be read"):
        measure(garbled, LATCH, "Metal2", rules)


@pytest.fixture(scope="module")
def latch_gds(tmp_path_factory, rules, template):
    from tests.test_route import LATCH as FOLDER
    from uttile.sticks import convert
    gds = tmp_path_factory.mktemp("latch") / "latch.gds"
    convert(FOLDER / f"{LATCH}.stk", gds, rules, template)
    return gds


def test_a_gds_without_the_cell_fails(latch_gds, rules):
    with pytest.raises(TrackError, match="has no cell uttile_nocell"):
        measure(latch_gds, "uttile_nocell", "Metal2", rules)


@pytest.fixture(scope="module")
def flop_gds(tmp_path_factory, rules, template):
    from uttile.sticks import convert
    folder = Path(__file__).parent.parent / "cells" / FLOP
    gds = tmp_path_factory.mktemp("flop") / "flop.gds"
    convert(folder / f"{FLOP}.stk", gds, rules, template)
    return gds


@pytest.fixture(scope="module")
def driver_gds(tmp_path_factory, rules, template):
    from uttile.sticks import convert
    found = {}
    for name in DRIVERS:
        folder = Path(__file__).parent.parent / "cells" / name
        found[name] = tmp_path_factory.mktemp(name) / f"{name}.gds"
        convert(folder / f"{name}.stk", found[name], rules, template)
    return found


def miss(key):
    return pytest.mark.xfail(strict=True, reason=f"{key} in signoff/pending")


# The project's budget: a row cell leaves at least half of the block's tracks over it free at every offset.
@pytest.mark.parametrize("cell, layer", [
    pytest.param(LATCH, "Metal2", marks=miss("miss:latch_metal2_tracks")),
    pytest.param(LATCH, "Metal3", marks=miss("miss:latch_metal3_tracks")),
    pytest.param(FLOP, "Metal2", marks=miss("miss:flop_metal2_tracks")),
    pytest.param(FLOP, "Metal3", marks=miss("miss:flop_metal3_tracks")),
    *[pytest.param(driver, "Metal2", marks=miss("miss:clkdrv_metal2_tracks")) for driver in DRIVERS],
    *[(driver, "Metal3") for driver in DRIVERS],
])
def test_a_row_cell_keeps_half_its_tracks(request, cell, layer, rules):
    if cell in DRIVERS:
        gds = request.getfixturevalue("driver_gds")[cell]
    else:
        gds = request.getfixturevalue("latch_gds" if cell == LATCH else "flop_gds")
    free, total, _ = measure(gds, cell, layer, rules)
    assert 2 * free >= total
