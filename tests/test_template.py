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
