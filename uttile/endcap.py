"""uttile_endcap, the outer end of a macro row, drawn with klayout.db on the kit's row template."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from uttile.rules import Rules
from uttile.template import measure

NAME = "uttile_endcap"
LEF_CLASS = "BLOCK"
DBU = 0.001
GRID = 5

# Each Metal3 strap is 0.80 um wide, centred 0.80 um inside the macro's bottom or top edge. That keeps it
# 0.40 um inside the outline and 0.47 um clear of its Metal1 rail, with room for two rows of Via2.
STRAP_WIDTH = 0.80
STRAP_CENTRE = 0.80

# A stack needs at least two cuts on each via layer, so that one bad cut does not open it.
LEAST_CUTS = 2

# Layers that end short of the outer edge, each by half its space rule, so that it keeps its space to whatever a
# neighbour draws to the same rule.
KEEP_IN = {"NWell": "NW.b", "pSD": "pSD.b", "Activ": "Act.b", "Metal1": "M1.b", "Metal2": "Mn.b"}

# The cut rules of each via layer: size, space, space in an array past three by three, and the end-cap enclosure,
# which every cut keeps on all four sides.
CUTS = {"Via1": ("V1.a", "V1.b", "V1.b1", "V1.c1"), "Via2": ("Vn.a", "Vn.b", "Vn.b1", "Vn.c1")}


class EndcapError(Exception):
    pass


def _snap_up(value):
    return GRID * -(-value // GRID)


@dataclass
class Stack:
    net: str
    strap: db.Box
    cuts: dict
    rows: int
    columns: int


class Endcap:
    def __init__(self, sites, rules=None, template=None):
        self.rules = rules or Rules()
        self.template = template or measure(rules=self.rules)
        self.sites = sites
        self.shapes = []
        t = self.template
        self.row_height = self._dbu(t.height)
        self.offset = self.row_height // 2
        self.height = 2 * self.row_height
        self.width = sites * self._dbu(t.site_width)
        self.keep_in = {layer: _snap_up(-(-self.rule(name) // 2)) for layer, name in KEEP_IN.items()}

    def rule(self, name):
        return round(self.rules.value(name) / DBU)

    @staticmethod
    def _dbu(value):
        return round(value / DBU)

    def add(self, layer, box, net=None):
        self.shapes.append((layer, db.Box(*box), net))

    def draw(self):
        self.stacks = [self._stack("VSS", STRAP_CENTRE), self._stack("VDD", self.height * DBU - STRAP_CENTRE)]
        self._template()
        for stack in self.stacks:
            self._draw_stack(stack)
        self.add("prBoundary.boundary", (0, 0, self.width, self.height))
        return self

    # the row template half a row up, closed at the outer edge
    def _template(self):
        t, rule, keep_in = self.template, self.rule, self.keep_in
        width, offset = self.width, self.offset
        rail = self._dbu(t.rail_width) // 2
        self.rails = {"VSS": offset, "VDD": offset + self.row_height}
        for net, y in self.rails.items():
            self.add("Metal1", (keep_in["Metal1"], y - rail, width, y + rail), net)

        nwell_left = keep_in["NWell"]
        self.add("NWell", (nwell_left, offset + self._dbu(t.nwell_bottom),
                           width + self._dbu(t.nwell_overhang), offset + self._dbu(t.nwell_top)), "VDD")
        psd_left, psd_right = keep_in["pSD"], width + self._dbu(t.psd_overhang)
        for bottom, top in ((t.psd_tap_bottom, t.psd_tap_top), (t.psd_band_bottom, t.psd_band_top)):
            self.add("pSD", (psd_left, offset + self._dbu(bottom), psd_right, offset + self._dbu(top)))

        ptap = max(keep_in["Activ"], psd_left + rule("pSD.c1"))
        ntap = max(keep_in["Activ"], nwell_left + rule("NW.e"))
        taps = (("VSS", t.tap_bottom, t.tap_top, ptap, max(ptap + rule("Cnt.c"), psd_left + rule("Cnt.g2"))),
                ("VDD", t.ntap_bottom, t.ntap_top, ntap, ntap + rule("Cnt.c")))
        size, site = rule("Cnt.a"), self._dbu(t.site_width)
        for net, bottom, top, left, first in taps:
            bottom, top = offset + self._dbu(bottom), offset + self._dbu(top)
            first = max(first, keep_in["Metal1"] + rule("M1.c"))
            xs = [x for x in range(self._dbu(t.tap_contact_offset), width - size + 1, site) if x >= first]
            if left >= width or not xs or (width - left) * (top - bottom) < round(self.rules.value("Act.d") / DBU ** 2):
                raise EndcapError(f"{NAME}: in {self.sites} sites the {net} tap has no room for a contact and its "
                                  f"least area, since it must start {left * DBU:.3f} um inside the outer edge")
            self.add("Activ", (left, bottom, width, top), net)
            y = (bottom + top) // 2
            for x in xs:
                self.add("Cont", (x, y - size // 2, x + size, y + size // 2), net)

    # strap, cuts and pads of one supply
    def _stack(self, net, centre):
        half = self._dbu(STRAP_WIDTH) // 2
        y = self._dbu(centre)
        strap = db.Box(0, y - half, self.width, y + half)
        margin = max(self.keep_in["Metal1"], self.keep_in["Metal2"])
        window = db.Box(margin, strap.bottom, self.width - margin, strap.top)
        arrays = {layer: self._array(window, *names) for layer, names in CUTS.items()}
        rows = min(len(array[0]) for array in arrays.values())
        columns = min(len(array[1]) for array in arrays.values())
        if rows * columns < LEAST_CUTS:
            raise EndcapError(f"{NAME}: in {self.sites} sites the {net} stack holds {rows * columns} cuts on a via "
                              f"layer, fewer than the {LEAST_CUTS} that it needs")
        cuts = {layer: [db.Box(x, y, x + size, y + size) for y in ys for x in xs]
                for layer, (ys, xs, size) in arrays.items()}
        return Stack(net, strap, cuts, rows, columns)

    def _array(self, window, size_rule, space_rule, array_space_rule, enclosure_rule):
        """Rows and columns of cuts, centred in the window less the enclosure, as (ys, xs, size)."""
        size, enclosure = self.rule(size_rule), self.rule(enclosure_rule)
        inner = window.enlarged(-enclosure, -enclosure)

        def count(span, space):
            return max(0, (span + space) // (size + space))

        space = self.rule(space_rule)
        rows, columns = count(inner.height(), space), count(inner.width(), space)
        if rows > 3 and columns > 3:
            space = self.rule(array_space_rule)
            rows, columns = count(inner.height(), space), count(inner.width(), space)

        def starts(low, span, number):
            used = number * size + (number - 1) * space
            first = low + GRID * ((span - used) // 2 // GRID)
            return [first + index * (size + space) for index in range(number)]

        return (starts(inner.bottom, inner.height(), rows), starts(inner.left, inner.width(), columns), size)

    def _draw_stack(self, stack):
        net = stack.net
        self.add("Metal3", (stack.strap.left, stack.strap.bottom, stack.strap.right, stack.strap.top), net)
        enclosed = {}
        for layer, cuts in stack.cuts.items():
            enclosure = self.rule(CUTS[layer][3])
            enclosed[layer] = db.Box()
            for cut in cuts:
                self.add(layer, (cut.left, cut.bottom, cut.right, cut.top), net)
                enclosed[layer] += cut.enlarged(enclosure, enclosure)
        pad = enclosed["Via1"] + enclosed["Via2"]
        self.add("Metal2", (pad.left, pad.bottom, pad.right, pad.top), net)

        # The Metal1 tab runs from the Via1 cuts to the middle of the rail.
        tab, rail = enclosed["Via1"], self.rails[net]
        bottom, top = (tab.bottom, rail) if rail > tab.top else (rail, tab.top)
        self.add("Metal1", (tab.left, bottom, tab.right, top), net)

    def layout(self):
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell(NAME)
        regions = {}
        for layer, box, _ in self.shapes:
            regions.setdefault(layer, db.Region()).insert(box)
        for layer, region in regions.items():
            top.shapes(layout.layer(*self.rules.layer(layer))).insert(region.merged())

        # VDD and VSS are labelled on their rails, as the stick converter labels a row cell's supplies.
        for net, y in self.rails.items():
            metal = db.Region([box for layer, box, owner in self.shapes if layer == "Metal1" and owner == net])
            top.shapes(layout.layer(*self.rules.layer("Metal1.pin"))).insert(metal.merged())
            top.shapes(layout.layer(*self.rules.layer("Metal1.text"))).insert(db.Text(net, db.Trans(self.width // 2, y)))
        return layout


def least_sites(rules=None, template=None, most=16):
    """The fewest sites in which the end cap draws."""
    rules = rules or Rules()
    template = template or measure(rules=rules)
    for sites in range(1, most + 1):
        try:
            Endcap(sites, rules, template).draw()
        except EndcapError:
            continue
        return sites
    raise EndcapError(f"{NAME} does not draw in {most} sites")


def draw(sites=None, rules=None, template=None):
    rules = rules or Rules()
    template = template or measure(rules=rules)
    if sites is None:
        sites = least_sites(rules, template)
    return Endcap(sites, rules, template).draw()


def write(gds_path, rules=None, template=None, sites=None):
    endcap = draw(sites, rules, template)
    layout = endcap.layout()
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    return endcap, layout
