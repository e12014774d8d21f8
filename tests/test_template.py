import re

import pytest

from uttile.rules import kit_root
from uttile.template import CELL_LEF


def test_template_agrees_with_the_kit_lef(template):
    text = (kit_root() / CELL_LEF).read_text()
    macro = text[text.index("MACRO sg13g2_inv_1\n"):]
    macro = macro[:macro.index("END sg13g2_inv_1")]
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", macro)
    assert template.height == pytest.approx(float(size.group(2)))
    assert float(size.group(1)) / template.site_width == pytest.approx(3)
    rails = re.findall(r"RECT 0 ([-\d.]+) [\d.]+ ([-\d.]+) ;", macro)
    widths = sorted(round(float(top) - float(bottom), 3) for bottom, top in rails)
    assert widths == [template.rail_width, template.rail_width]


def test_template_values(template):
    assert template.nwell_bottom == pytest.approx(1.75)
    assert template.psd_band_top == pytest.approx(3.60)
    assert template.tap_bottom == pytest.approx(-0.15)
    assert template.ntap_top == pytest.approx(3.93)


def test_overhangs_of_the_kit_take_the_largest(template):
    # inv_1, buf_1 and dlhq_1 measure NWell 0.24, 0.24, 0.25 um and pSD 0.07, 0.065, 0.07 um
    assert template.nwell_overhang == pytest.approx(0.25)
    assert template.psd_overhang == pytest.approx(0.07)


def kit_like(tmp_path, rules, overhangs, nwell_overhangs=(250, 250, 250), nwell_bottoms=(1750, 1750, 1750)):
    """A GDS with the three measured cells drawn like the kit's, each with its own overhangs."""
    import klayout.db as db

    from uttile.template import MEASURED_CELLS
    layout = db.Layout()
    layout.dbu = 0.001
    for name, overhang, nwell, nwell_bottom in zip(MEASURED_CELLS, overhangs, nwell_overhangs, nwell_bottoms):
        cell = layout.create_cell(name)

        def box(layer, *corners):
            cell.shapes(layout.layer(*rules.layer(layer))).insert(db.Box(*corners))

        box("prBoundary.boundary", 0, 0, 1440, 3780)
        box("Metal1", 0, -220, 1440, 220)
        box("Metal1", 0, 3560, 1440, 4000)
        box("NWell", -nwell, nwell_bottom, 1440 + nwell, 4170)
        box("pSD", -overhang, -180, 1440 + overhang, 180)
        box("pSD", -overhang, 1760, 1440 + overhang, 3600)
        box("Activ", 0, -150, 1440, 150)
        box("Activ", 0, 3630, 1440, 3930)
        box("Cont", 160, -80, 320, 80)
    path = tmp_path / "kit.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("overhangs", [(70, 65, 65), (65, 65, 70)])
def test_largest_overhang_in_either_order(tmp_path, rules, overhangs):
    from uttile.template import measure
    template = measure(rules=rules, gds=kit_like(tmp_path, rules, overhangs), lef=kit_root() / CELL_LEF)
    assert template.psd_overhang == pytest.approx(0.07)
    assert template.rail_width == pytest.approx(0.44)


def test_garbled_or_missing_gds(tmp_path, rules):
    from uttile.rules import RuleError
    from uttile.template import measure
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(RuleError, match="cannot be read"):
        measure(rules=rules, gds=garbled, lef=kit_root() / CELL_LEF)
    with pytest.raises(RuleError, match="is missing"):
        measure(rules=rules, gds=tmp_path / "none.gds", lef=kit_root() / CELL_LEF)


def test_a_cell_without_its_rails_fails(tmp_path, rules):
    import klayout.db as db

    from uttile.rules import RuleError
    from uttile.template import measure
    path = kit_like(tmp_path, rules, (70, 70, 70))
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("sg13g2_buf_1")
    cell.shapes(layout.layer(*rules.layer("Metal1"))).clear()
    layout.write(str(path))
    with pytest.raises(RuleError, match="sg13g2_buf_1: Metal1 does not show"):
        measure(rules=rules, gds=path, lef=kit_root() / CELL_LEF)


@pytest.mark.parametrize("nwell_overhangs", [(240, 240, 250), (250, 240, 240)])
def test_largest_nwell_overhang_in_either_order(tmp_path, rules, nwell_overhangs):
    from uttile.template import measure
    gds = kit_like(tmp_path, rules, (70, 70, 70), nwell_overhangs=nwell_overhangs)
    assert measure(rules=rules, gds=gds, lef=kit_root() / CELL_LEF).nwell_overhang == pytest.approx(0.25)


@pytest.mark.parametrize("bottoms, odd", [((1750, 1800, 1750), "sg13g2_buf_1"), ((1750, 1750, 1700), "sg13g2_dlhq_1")])
def test_cells_that_disagree_fail(tmp_path, rules, bottoms, odd):
    from uttile.rules import RuleError
    from uttile.template import measure
    gds = kit_like(tmp_path, rules, (70, 70, 70), nwell_bottoms=bottoms)
    with pytest.raises(RuleError, match=f"{odd} differs from sg13g2_inv_1 in nwell_bottom"):
        measure(rules=rules, gds=gds, lef=kit_root() / CELL_LEF)


def lef_with(tmp_path, site, height):
    path = tmp_path / "cells.lef"
    path.write_text(f"VERSION 5.7 ;\nSITE {site}\n  CLASS CORE ;\n  SIZE 0.48 BY {height} ;\nEND {site}\n")
    return path


def test_a_cell_height_unlike_the_site_fails(tmp_path, rules):
    from uttile.rules import RuleError
    from uttile.template import measure
    gds = kit_like(tmp_path, rules, (70, 70, 70))
    with pytest.raises(RuleError, match="3.780 um tall, unlike the CoreSite height of 3.790 um"):
        measure(rules=rules, gds=gds, lef=lef_with(tmp_path, "CoreSite", 3.79))
    assert measure(rules=rules, gds=gds, lef=lef_with(tmp_path, "CoreSite", 3.78)).height == pytest.approx(3.78)


def test_missing_lef_or_one_without_coresite(tmp_path, rules):
    from uttile.rules import RuleError
    from uttile.template import measure
    gds = kit_like(tmp_path, rules, (70, 70, 70))
    with pytest.raises(RuleError, match="none.lef is missing"):
        measure(rules=rules, gds=gds, lef=tmp_path / "none.lef")
    with pytest.raises(RuleError, match="has no SIZE for SITE CoreSite"):
        measure(rules=rules, gds=gds, lef=lef_with(tmp_path, "unithd", 3.78))
