"""Stick diagrams of leaf cells and their conversion to polygons."""

import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from uttile.rules import Rules
from uttile.template import measure

DBU = 0.001
GRID = 5
SUPPLIES = ("VDD", "VSS")
KINDS = {"nmos": "n", "pmos": "p"}
LAYERS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3"}
# Metal2 runs only vertically and Metal3 only horizontally, in the platform's directions.
DIRECTIONS = {"metal2": "vertical", "metal3": "horizontal"}


class StickError(Exception):
    pass


@dataclass
class Row:
    name: str
    kind: str
    width: float
    length: float
    line: int


@dataclass
class Token:
    text: str
    line: int


@dataclass
class Wire:
    net: str
    layer: str
    points: list
    line: int
    path: Path = None


@dataclass
class Mark:
    net: str
    point: tuple
    line: int
    path: Path = None
    cut: str = "Via1"


@dataclass
class Stick:
    path: Path
    name: str = ""
    sites: int = 0
    rows: dict = field(default_factory=dict)
    places: dict = field(default_factory=dict)
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    routes: list = field(default_factory=list)
    routed: bool = False
    reading: Path = None

    def fail(self, line, message, path=None):
        raise StickError(f"{path or self.reading or self.path}:{line}: {message}")

    @property
    def wires_path(self):
        return self.path.with_suffix(".wires")


def _fields(stick, line, words, needed, usage):
    if len(words) < needed:
        stick.fail(line, f"missing field: {usage}")
    return words


def _keyword(stick, line, word, key):
    match = re.fullmatch(rf"{key}=([0-9.]+)", word)
    if not match:
        stick.fail(line, f"expected {key}=NUMBER, found {word!r}")
    return float(match.group(1))


def _point(stick, line, text):
    match = re.fullmatch(r"(\d+)\.([a-z]\w*)", text)
    if not match:
        stick.fail(line, f"expected a point SLOT.TRACK, found {text!r}")
    return int(match.group(1)), match.group(2)


def stick_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def _text(path):
    data = path.read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise StickError(f"{path}:{line}: not a text file (byte {data[error.start]:#04x} "
                         f"at offset {error.start})") from None


def parse(path, wires=True):
    """The stick at path, with its committed wires unless wires is False (the router's own use)."""
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}: stick file is missing")
    stick = Stick(path=path)
    _read(stick, path, _text(path))
    if wires and stick.routes:
        if not stick.wires_path.is_file():
            raise StickError(f"{stick.wires_path}: wires file is missing; run python -m uttile route {stick.name}")
        text = _text(stick.wires_path)
        first = text.splitlines()[0] if text else ""
        if f"stick {stick_hash(path)}" not in first:
            raise StickError(f"{stick.wires_path}:1: written for another version of {path.name}; "
                             f"run python -m uttile route {stick.name}")
        before = len(stick.wires), len(stick.vias)
        _read(stick, stick.wires_path, text)
        for item in stick.wires[before[0]:] + stick.vias[before[1]:]:
            item.path = stick.wires_path
        stick.routed = True
    return stick


def _read(stick, path, text):
    stick.reading = path
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "cell":
            stick.name = _fields(stick, number, words, 2, "cell NAME")[1]
        elif keyword == "sites":
            value = _fields(stick, number, words, 2, "sites COUNT")[1]
            if not value.isdigit():
                stick.fail(number, f"sites must be a whole number, found {value!r}")
            stick.sites = int(value)
        elif keyword == "row":
            _fields(stick, number, words, 5, "row NAME nmos|pmos w=WIDTH l=LENGTH")
            name, kind = words[1], words[2]
            if kind not in KINDS:
                stick.fail(number, f"unknown device kind {kind!r}")
            if name in stick.rows:
                stick.fail(number, f"row {name} is declared twice")
            stick.rows[name] = Row(name, kind, _keyword(stick, number, words[3], "w"),
                                   _keyword(stick, number, words[4], "l"), number)
        elif keyword == "place":
            _fields(stick, number, words, 3, "place ROW TOKEN ...")
            row = words[1]
            if row not in stick.rows:
                stick.fail(number, f"place names row {row!r}, which is not declared")
            stick.places.setdefault(row, []).extend(Token(word, number) for word in words[2:])
        elif keyword == "wire":
            _fields(stick, number, words, 5, "wire NET LAYER POINT POINT ...")
            if words[2] not in LAYERS:
                stick.fail(number, f"unknown layer {words[2]!r}")
            points = [_point(stick, number, word) for word in words[3:]]
            stick.wires.append(Wire(words[1], words[2], points, number))
        elif keyword in ("via", "via2"):
            _fields(stick, number, words, 3, f"{keyword} NET POINT")
            cut = "Via1" if keyword == "via" else "Via2"
            stick.vias.append(Mark(words[1], _point(stick, number, words[2]), number, cut=cut))
        elif keyword in ("pin", "label"):
            _fields(stick, number, words, 2, f"{keyword} NET [POINT]")
            point = _point(stick, number, words[2]) if len(words) > 2 else None
            (stick.pins if keyword == "pin" else stick.labels).append(Mark(words[1], point, number))
        elif keyword == "route":
            _fields(stick, number, words, 2, "route NET ...")
            stick.routes.extend(Mark(net, None, number) for net in words[1:])
        else:
            stick.fail(number, f"unknown keyword {keyword!r}", path)
    stick.reading = None
    if path.suffix == ".wires":
        return
    if not stick.name:
        raise StickError(f"{path}: missing field: cell NAME")
    if stick.sites <= 0:
        raise StickError(f"{path}: missing field: sites COUNT")
    if set(KINDS) - {row.kind for row in stick.rows.values()}:
        raise StickError(f"{path}: needs one nmos row and one pmos row")
    return stick


def _snap_up(value):
    return GRID * -(-round(value / DBU) // GRID)


def _snap(value):
    return GRID * round(value / DBU / GRID)


class Converter:
    """Draws a stick diagram on the kit's row template, spaced by the kit's rule values."""

    def __init__(self, stick, rules=None, template=None):
        self.stick = stick
        self.rules = rules or Rules()
        self.template = template or measure(rules=self.rules)
        self.shapes = []
        self.keepouts = []
        self.nets = set(SUPPLIES)
        self._rows_by_kind = {row.kind: row for row in stick.rows.values()}

    def rule(self, name):
        return round(self.rules.value(name) / DBU)

    # vertical plan
    def _plan_rows(self):
        t = self.template
        rule = self.rule
        rail = round(t.rail_width / 2 / DBU)
        height = round(t.height / DBU)
        self.height = height
        nrow, prow = self._rows_by_kind["nmos"], self._rows_by_kind["pmos"]

        # Contacts off the supply net need their Metal1 end cap clear of the rail.
        n_bottom = max(rail + rule("M1.b") + rule("M1.c1") - rule("Cnt.c"),
                       round(t.tap_top / DBU) + rule("Act.b"),
                       round(t.tap_top / DBU) + rule("Gat.d") + rule("Gat.c"),
                       round(t.psd_tap_top / DBU) + rule("pSD.d"),
                       round(t.psd_tap_top / DBU) + rule("pSD.j"))
        n_top = n_bottom + _snap(nrow.width)
        p_top = min(round(t.psd_band_top / DBU) - rule("pSD.i"),
                    height - rail - rule("M1.b") - rule("M1.c1") + rule("Cnt.c"),
                    round(t.ntap_bottom / DBU) - rule("Act.b"),
                    round(t.ntap_bottom / DBU) - rule("Gat.d") - rule("Gat.c"))
        p_bottom = p_top - _snap(prow.width)
        checks = [
            (p_bottom - round(t.nwell_bottom / DBU) >= rule("NW.c"), "NW.c", prow),
            (p_bottom - round(t.psd_band_bottom / DBU) >= rule("pSD.i"), "pSD.i", prow),
            (round(t.psd_band_bottom / DBU) - n_top >= rule("pSD.j"), "pSD.j", nrow),
            (round(t.nwell_bottom / DBU) - n_top >= rule("NW.d"), "NW.d", nrow),
            (nrow.width >= self.rules.value("Act.a") and prow.width >= self.rules.value("Act.a"),
             "Act.a", nrow),
        ]
        for ok, name, row in checks:
            if not ok:
                self.stick.fail(row.line, f"row width leaves no room for rule {name}")
        self.band = {"n": (n_bottom, n_top), "p": (p_bottom, p_top)}

        # Tracks lie on a half-pitch grid from the lowest poly contact that keeps Cnt.e to the N diffusion.
        half = rule("Cnt.a") // 2
        first = n_top + rule("Cnt.e") + half
        self.contact_top = p_bottom - rule("Cnt.e") - half
        step = (rule("M1.a") + rule("M1.b")) // 2
        self.tracks = {}
        index = 0
        while first + index * step <= p_top:
            self.tracks[f"m{index}"] = first + index * step
            index += 1
        if self.contact_top < first + step:
            self.stick.fail(prow.line, "rows leave no room for gate contacts between them")
        self.tracks["vss"] = 0
        self.tracks["vdd"] = height
        self.contact_ys = {kind: self._contact_ys(*self.band[kind]) for kind in ("n", "p")}
        for kind in ("n", "p"):
            ys = self.contact_ys[kind]
            self.tracks[kind] = (ys[0] + ys[-1]) // 2

    def _contact_ys(self, bottom, top):
        size, space, enclosure = self.rule("Cnt.a"), self.rule("Cnt.b"), self.rule("Cnt.c")
        count = (top - bottom - 2 * enclosure + space) // (size + space)
        if count < 1:
            raise StickError(f"{self.stick.path}: a diffusion row is too narrow for a contact")
        span = count * size + (count - 1) * space
        start = bottom + _snap((top - bottom - span) * DBU / 2)
        return [start + i * (size + space) + size // 2 for i in range(count)]

    # horizontal plan
    def _plan_slots(self):
        stick, rule = self.stick, self.rule
        rows = list(stick.rows)
        lengths = {len(stick.places.get(row, [])) for row in rows}
        if len(lengths) != 1 or 0 in lengths:
            line = min(tokens[0].line for tokens in stick.places.values()) if stick.places else 1
            stick.fail(line, "every row needs a place line, all with the same number of slots")
        count = lengths.pop()
        if count % 2 == 0:
            stick.fail(stick.places[rows[0]][-1].line, "a row must end on a diffusion slot")

        self.wired = {m.net for m in stick.wires + stick.vias + stick.pins + stick.labels + stick.routes}
        self.slots = {row: [] for row in rows}
        for row in rows:
            for index, token in enumerate(stick.places[row]):
                self.slots[row].append(self._token(row, index, token))

        contacted = 2 * rule("Cnt.f") + rule("Cnt.a")
        # A wide slot lets a Metal1 strap pass between contacts centred on the gates beside it,
        # or holds a poly contact moved off its gate clear of the next gate.
        pad = rule("M1.a") // 2 + rule("M1.c1")
        length = min(r.length for r in stick.rows.values()) / DBU
        wide = max(contacted, 2 * (pad + rule("M1.b") + rule("M1.a") // 2) - length,
                   2 * (rule("Cnt.a") // 2 + rule("Cnt.d") + rule("Gat.b")))
        widths = []
        for index in range(count):
            width = 0
            for row in rows:
                kind, net, device = self.slots[row][index]
                if index % 2 == 0:
                    width = max(width, {"bare": rule("Gat.b"), "wide": wide}.get(kind, contacted))
                elif kind == "break":
                    width = max(width, rule("Act.b") - 2 * (rule("Cnt.f") - rule("Cnt.c")), 0)
                else:
                    width = max(width, _snap_up(stick.rows[row].length))
            widths.append(_snap_up(width * DBU))
        total = sum(widths)
        cell_width = round(stick.sites * self.template.site_width / DBU)
        margin = _snap_up(self.rules.value("Act.b") / 2 - (self.rules.value("Cnt.f") - self.rules.value("Cnt.c")))
        left = GRID * ((cell_width - total) // 2 // GRID)
        if left < margin:
            stick.fail(stick.places[rows[0]][-1].line,
                       f"the slots need {total * DBU:.3f} um, more than {stick.sites} sites hold")
        self.width = cell_width
        self.slot_left = []
        for width in widths:
            self.slot_left.append(left)
            left += width
        self.slot_width = widths

    def _token(self, row, index, token):
        text = token.text
        if index % 2 == 1:
            if text in (".", "|"):
                return ("empty" if text == "." else "break", None, None)
            match = re.fullmatch(r"([A-Za-z]\w*):([A-Za-z]\w*)(?:@(m\d+[<>]?(?:,m\d+[<>]?)?))?", text)
            if not match:
                if re.fullmatch(r"[A-Za-z]\w*", text):
                    self.stick.fail(token.line, f"diffusion net {text} sits on gate slot {index}")
                self.stick.fail(token.line, f"cannot read gate token {text!r}")
            device, net, track = match.groups()
            self.nets.add(net)
            return ("gate", net, (device, track))
        if text == ".":
            return ("empty", None, None)
        if ":" in text:
            self.stick.fail(token.line, f"device {text.split(':')[0]} sits on diffusion slot {index}, "
                                        "not on a gate column")
        match = re.fullmatch(r"([A-Za-z]\w*)([+~]?)", text)
        if not match:
            self.stick.fail(token.line, f"cannot read diffusion token {text!r}")
        net, mark = match.groups()
        self.nets.add(net)
        if mark == "+":
            return ("wide", net, None)
        if mark == "~":
            return ("spaced", net, None)
        if net in SUPPLIES or net in self.wired:
            return ("contact", net, None)
        return ("bare", net, None)

    def x_centre(self, slot):
        if slot >= len(self.slot_left):
            raise IndexError(slot)
        return self.slot_left[slot] + self.slot_width[slot] // 2

    def point(self, mark_line, point, path=None):
        slot, track = point
        if slot >= len(self.slot_left):
            self.stick.fail(mark_line, f"slot {slot} lies past the last slot", path)
        if track not in self.tracks:
            self.stick.fail(mark_line, f"unknown track {track!r}", path)
        return self.x_centre(slot), self.tracks[track]

    def add(self, layer, box, net, line):
        self.shapes.append((layer, db.Box(*box), net, line))

    # drawing
    def _template(self):
        t = self.template
        width, height = self.width, self.height
        rail = round(t.rail_width / 2 / DBU)
        for net, y in (("VSS", 0), ("VDD", height)):
            self.add("Metal1", (0, y - rail, width, y + rail), net, 0)
        nwell = round(t.nwell_overhang / DBU)
        self.add("NWell", (-nwell, round(t.nwell_bottom / DBU), width + nwell, round(t.nwell_top / DBU)), "VDD", 0)
        psd = round(t.psd_overhang / DBU)
        self.add("pSD", (-psd, round(t.psd_tap_bottom / DBU), width + psd, round(t.psd_tap_top / DBU)), None, 0)
        self.add("pSD", (-psd, round(t.psd_band_bottom / DBU), width + psd, round(t.psd_band_top / DBU)), None, 0)
        site = round(t.site_width / DBU)
        size = self.rule("Cnt.a")
        offset = round(t.tap_contact_offset / DBU)
        for net, bottom, top in (("VSS", t.tap_bottom, t.tap_top), ("VDD", t.ntap_bottom, t.ntap_top)):
            bottom, top = round(bottom / DBU), round(top / DBU)
            self.add("Activ", (0, bottom, width, top), net, 0)
            y = (bottom + top) // 2
            for x in range(offset, width - size + 1, site):
                self.add("Cont", (x, y - size // 2, x + size, y + size // 2), net, 0)
        self.add("prBoundary.boundary", (0, 0, width, height), None, 0)

    def _diffusion(self):
        rule = self.rule
        inset = rule("Cnt.f") - rule("Cnt.c")
        for row, slots in self.slots.items():
            kind = self.stick.rows[row].kind
            bottom, top = self.band[KINDS[kind]]
            tokens = self.stick.places[row]
            start = None
            for index, (slot_kind, net, _) in enumerate(slots + [("empty", None, None)]):
                line = tokens[min(index, len(tokens) - 1)].line
                if index % 2 == 0:
                    if slot_kind == "empty":
                        if start is not None:
                            self.stick.fail(line, f"gate at slot {index - 1} has no diffusion after it")
                        continue
                    if start is None:
                        if slot_kind in ("bare", "spaced"):
                            self.stick.fail(line, f"diffusion {net} at slot {index} ends a run without a contact")
                        start = self.slot_left[index] + inset
                    self._contacts(row, index, slot_kind, net, line)
                    continue
                if slot_kind == "gate" and start is None:
                    self.stick.fail(line, f"gate at slot {index} has no diffusion before it")
                if slot_kind in ("break", "empty") and start is not None:
                    previous = slots[index - 1]
                    if previous[0] in ("bare", "spaced"):
                        self.stick.fail(line, f"diffusion {previous[1]} at slot {index - 1} ends a run without a contact")
                    end = self.slot_left[index - 1] + self.slot_width[index - 1] - inset
                    self.add("Activ", (start, bottom, end, top), None, line)
                    start = None
                    if slot_kind == "empty" and index + 1 < len(slots) and slots[index + 1][0] != "empty":
                        self.stick.fail(line, f"an empty gate slot {index} lies inside a diffusion run; use |")

    def _contacts(self, row, index, slot_kind, net, line):
        if slot_kind not in ("contact", "wide"):
            return
        rule = self.rule
        kind = KINDS[self.stick.rows[row].kind]
        x = self.x_centre(index)
        half = rule("Cnt.a") // 2
        ys = self.contact_ys[kind]
        for y in ys:
            self.add("Cont", (x - half, y - half, x + half, y + half), net, line)
        strip = rule("M1.a") // 2
        bottom, top = ys[0] - half - rule("M1.c1"), ys[-1] + half + rule("M1.c1")
        if net == "VSS":
            if kind != "n":
                self.stick.fail(line, "VSS on a pmos row has no rail to reach")
            bottom = 0
        if net == "VDD":
            if kind != "p":
                self.stick.fail(line, "VDD on an nmos row has no rail to reach")
            top = self.height
        self.add("Metal1", (x - strip, bottom, x + strip, top), net, line)

    def _gates(self):
        rule = self.rule
        rows = list(self.stick.rows)
        pad = rule("Cnt.a") // 2 + rule("Cnt.d")
        half = rule("Cnt.a") // 2
        for index in range(1, len(self.slot_left), 2):
            found = {}
            for row in rows:
                slot_kind, net, extra = self.slots[row][index]
                if slot_kind == "gate":
                    found[KINDS[self.stick.rows[row].kind]] = (row, net, extra)
            if not found:
                continue
            left = self.slot_left[index]
            pieces = []
            if set(found) == {"n", "p"} and found["n"][1] == found["p"][1]:
                pieces.append((["n", "p"], found["n"][1]))
            else:
                pieces.extend(([kind], found[kind][1]) for kind in found)
            for kinds, net in pieces:
                tracks = [t for k in kinds if found[k][2][1] for t in found[k][2][1].split(",")]
                line = self.stick.places[found[kinds[0]][0]][index].line
                if not tracks:
                    self.stick.fail(line, f"gate {net} at slot {index} has no contact track (@mN)")
                length = _snap_up(max(self.stick.rows[found[k][0]].length for k in kinds))
                ys = [self.band[k][0] - rule("Gat.c") for k in kinds] + [self.band[k][1] + rule("Gat.c") for k in kinds]
                centre = left + length // 2
                for track in tracks:
                    side = track[-1] if track[-1] in "<>" else ""
                    track = track.rstrip("<>")
                    if track not in self.tracks or not track.startswith("m") or self.tracks[track] > self.contact_top:
                        self.stick.fail(line, f"gate contact track {track!r} lies outside the room between the rows")
                    y = self.tracks[track]
                    # A shifted contact sits over the neighbouring diffusion slot, clear of the strap beside the gate.
                    x = {"": centre, "<": self.x_centre(index - 1),
                         ">": self.x_centre(index + 1) if index + 1 < len(self.slot_left) else centre}[side]
                    ys += [y - pad, y + pad]
                    self.add("GatPoly", (min(x - pad, left), y - pad, max(x + pad, left + length), y + pad), net, line)
                    self.add("Cont", (x - half, y - half, x + half, y + half), net, line)
                    self.add("Metal1", (x - half - rule("M1.c1"), y - half, x + half + rule("M1.c1"), y + half),
                             net, line)
                self.add("GatPoly", (left, min(ys), left + length, max(ys)), net, line)

    def _wires(self):
        from uttile.route import via_shapes
        widths = {"metal1": self.rule("M1.a"), "metal2": self.rule("Mn.a"), "metal3": self.rule("Mn.a")}
        for wire in self.stick.wires:
            self._known(wire.net, wire.line, wire.path)
            half = widths[wire.layer] // 2
            points = [self.point(wire.line, p, wire.path) for p in wire.points]
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                if x1 != x2 and y1 != y2:
                    self.stick.fail(wire.line, "a wire segment must be horizontal or vertical", wire.path)
                direction = "vertical" if x1 == x2 else "horizontal"
                if DIRECTIONS.get(wire.layer, direction) != direction:
                    self.stick.fail(wire.line, f"{wire.layer} runs only {DIRECTIONS[wire.layer]}ly in a row cell, "
                                               "in the platform's direction", wire.path)
                box = (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
                self.add(LAYERS[wire.layer], box, wire.net, wire.line)
        for via in self.stick.vias:
            self._known(via.net, via.line, via.path)
            point = self.point(via.line, via.point, via.path)
            for layer, box in via_shapes(self, via.cut, point):
                self.add(layer, (box.left, box.bottom, box.right, box.top), via.net, via.line)

    def _known(self, net, line, path=None):
        if net not in self.nets:
            self.stick.fail(line, f"unknown net {net!r}", path)

    ROUTE_TRIES = 60

    def _routes(self):
        from uttile.route import Router, RouteError
        order = list(self.stick.routes)
        for mark in order:
            self._known(mark.net, mark.line)
        if self.stick.routed:
            return
        fixed = list(self.shapes)
        # Nets are routed in the stick's order; a net that fails goes first on the next try.
        for _ in range(self.ROUTE_TRIES):
            self.shapes = list(fixed)
            self.moves = []
            try:
                for mark in order:
                    router = Router(self)
                    self.shapes += router.route(mark.net, mark.line)
                    self.moves.append(router)
                return
            except RouteError as error:
                failed = next(m for m in order if m.net == error.net)
                order.remove(failed)
                order.insert(0, failed)
                last = error
        raise StickError(f"{last} in {self.ROUTE_TRIES} orders of the nets")

    AREA = {"Metal1": ("M1.d", "M1.b"), "Metal2": ("Mn.d", "Mn.b"), "Metal3": ("Mn.d", "Mn.b")}

    def _finish_metal(self, only=None):
        """Fills same-net notches narrower than the space rule and grows pieces under the least area."""
        for layer, (area_rule, space_rule) in self.AREA.items():
            space = self.rule(space_rule)
            half = -(-space // 2)
            nets = sorted({net for shape_layer, _, net, _ in self.shapes if shape_layer == layer and net})
            if only is not None:
                nets = [net for net in nets if net in only]
            for net in nets:
                region = self.net_region(layer, net).merged()
                closed = region.sized(half, half, 2).sized(-half, -half, 2)
                for polygon in (closed - region).each():
                    for piece in polygon.decompose_trapezoids():
                        box = piece.bbox()
                        self.add(layer, (box.left, box.bottom, box.right, box.top), net, 0)
            least = round(self.rules.value(area_rule) / DBU / DBU)
            for net in nets:
                for polygon in self.net_region(layer, net).merged().each():
                    if polygon.area() < least:
                        self._grow(layer, net, polygon.bbox(), least, space)

    def _grow(self, layer, net, box, least, space):
        width, height = box.width(), box.height()
        taller = GRID * -(-(least // width - height) // GRID) + GRID
        wider = GRID * -(-((least // height - width) // 2) // GRID) + GRID
        half = _snap_up(taller / 2 * DBU)
        down = db.Box(box.left, box.bottom - taller, box.right, box.top)
        up = db.Box(box.left, box.bottom, box.right, box.top + taller)
        centred = db.Box(box.left, box.bottom - half, box.right, box.top + half)
        sides = db.Box(box.left - wider, box.bottom, box.right + wider, box.top)
        left = db.Box(box.left - 2 * wider, box.bottom, box.right, box.top)
        right = db.Box(box.left, box.bottom, box.right + 2 * wider, box.top)
        # Metal2 and Metal3 grow only along their own direction.
        candidates = {"Metal2": [down, up, centred], "Metal3": [sides, left, right]}.get(
            layer, [down, up, sides, centred, left, right])
        others = [other for shape_layer, other, owner, _ in self.shapes + self.keepouts
                  if shape_layer == layer and owner != net]
        for candidate in candidates:
            probe = candidate.enlarged(space - 1, space - 1)
            if not any(probe.overlaps(other) for other in others):
                self.add(layer, (candidate.left, candidate.bottom, candidate.right, candidate.top), net, 0)
                return
        line = max((l for shape_layer, b, owner, l in self.shapes if owner == net and b.overlaps(box)), default=0)
        self.stick.fail(line, f"{layer} of {net} at {box} is under the least area and has no room to grow")

    def _marks(self):
        self.texts = []
        for mark in self.stick.pins + self.stick.labels:
            self._known(mark.net, mark.line)
            if mark.point is None:
                x, y = self._label_point(mark)
            else:
                x, y = self.point(mark.line, mark.point)
            self.texts.append((mark.net, x, y, mark in self.stick.pins, mark.line))

    def _label_point(self, mark):
        """The centre of the net's largest Metal1 rectangle."""
        boxes = [box for layer, box, net, _ in self.shapes if layer == "Metal1" and net == mark.net]
        if not boxes:
            self.stick.fail(mark.line, f"{mark.net} has no Metal1 to carry its label")
        box = max(boxes, key=lambda b: (b.area(), -b.left, -b.bottom))
        return box.center().x, box.center().y

    SPACING = {"Metal1": "M1.b", "Metal2": "Mn.b", "Metal3": "Mn.b", "GatPoly": "Gat.b"}

    def violations(self):
        """Pairs of different nets that touch or sit closer than their layer's space rule."""
        found = []
        for layer, rule_name in self.SPACING.items():
            space = self.rule(rule_name)
            shapes = {}
            for shape_layer, box, net, line in self.shapes:
                if shape_layer == layer and net:
                    shapes.setdefault(net, []).append((box, line))
            regions = {net: db.Region([box for box, _ in boxes]).merged() for net, boxes in shapes.items()}
            nets = sorted(regions)
            for i, first in enumerate(nets):
                for second in nets[i + 1:]:
                    pairs = regions[first].separation_check(regions[second], space)
                    touching = regions[first] & regions[second]
                    places = [pair.bbox() for pair in pairs.each()] + [poly.bbox() for poly in touching.each()]
                    for place in places:
                        near = place.enlarged(space, space)
                        lines_a = sorted({line for box, line in shapes[first] if box.touches(near)})
                        lines_b = sorted({line for box, line in shapes[second] if box.touches(near)})
                        found.append((rule_name, first, second, lines_a, lines_b, place))
        return found

    def _check_spacing(self):
        for rule_name, first, second, lines_a, lines_b, place in self.violations():
            line = max(lines_a + lines_b) if lines_a + lines_b else 0
            self.stick.fail(line, f"{rule_name}: {first} (lines {lines_a}) and {second} (lines {lines_b}) "
                                  f"closer than the rule at ({place.center().x * DBU:.3f}, {place.center().y * DBU:.3f})")
        for net, x, y, is_pin, line in self.texts:
            point = db.Box(x - 1, y - 1, x + 1, y + 1)
            if not any(layer == "Metal1" and owner == net and box.touches(point)
                       for layer, box, owner, _ in self.shapes):
                self.stick.fail(line, f"label {net} lies on no Metal1 of its net")

    def build(self):
        self._plan_rows()
        self._plan_slots()
        self._template()
        self._diffusion()
        self._gates()
        self._wires()
        self._pin_pads()
        # Nets that carry only a label grow to their least area before the router claims the room.
        routed = {m.net for m in self.stick.wires + self.stick.vias + self.stick.routes}
        self.moves = []
        self._finish_metal(only=self.nets - routed - set(SUPPLIES))
        self._routes()
        self._finish_metal()
        self._marks()
        self._check_spacing()
        self._check_access()
        return self

    def _access_vias(self, point):
        """Via1 as the block's router drops it on a pin, in either orientation: cut, Metal1 pad, Metal2 pad."""
        from uttile.route import via_shapes
        upright = via_shapes(self, "Via1", point)
        turned = []
        for layer, box in upright:
            centre = box.center()
            half_x, half_y = box.width() // 2, box.height() // 2
            turned.append((layer, db.Box(centre.x - half_y, centre.y - half_x, centre.x + half_y, centre.y + half_x)))
        return upright, turned

    def _pin_pads(self):
        """A square Metal1 pad at a signal pin's point, and a Metal2 column over it that other nets keep out of."""
        for mark in self.stick.pins:
            if mark.net in SUPPLIES or mark.point is None:
                continue
            self._known(mark.net, mark.line)
            x, y = self.point(mark.line, mark.point)
            upright, turned = self._access_vias((x, y))
            pad = upright[1][1] + turned[1][1]
            self.add("Metal1", (pad.left, pad.bottom, pad.right, pad.top), mark.net, mark.line)
            column = upright[2][1] + turned[2][1]
            self.keepouts.append(("Metal2", db.Box(column.left, 0, column.right, self.height), mark.net, mark.line))

    def access(self, net):
        """A point where the block's router can drop a Via1 on the net and leave on Metal2, or None and the conflicts."""
        space = {"Metal1": self.rule("M1.b"), "Metal2": self.rule("Mn.b"), "Via1": self.rule("V1.b")}
        others = {layer: db.Region([box for shape_layer, box, owner, _ in self.shapes
                                    if shape_layer == layer and owner != net]) for layer in space}
        cuts = db.Region([box for layer, box, _, _ in self.shapes if layer == "Via1"])
        own = self.net_region("Metal1", net).merged()
        half = self.rule("Mn.a") // 2
        marks = [m for m in self.stick.pins if m.net == net and m.point is not None]
        if marks:
            points = [self.point(marks[0].line, marks[0].point)]
        else:
            grid = [(self.x_centre(i), y) for i in range(len(self.slot_left)) for y in sorted(self.tracks.values())]
            points = [(x, y) for x, y in grid if not own.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()]
        conflicts = set()
        for x, y in points:
            for shapes in self._access_vias((x, y)):
                found = []
                for layer, box in shapes:
                    probe = db.Region(box.enlarged(space[layer] - 1, space[layer] - 1))
                    against = cuts - db.Region(box) if layer == "Via1" else others[layer]
                    for hit in against.interacting(probe).each():
                        found.append((layer, hit.bbox()))
                # The route leaves the pin on Metal2, up or down to the cell's edge.
                exits = [db.Box(x - half, y, x + half, self.height), db.Box(x - half, 0, x + half, y)]
                blocked = [others["Metal2"].interacting(db.Region(exit.enlarged(space["Metal2"] - 1, 0))).count()
                           for exit in exits]
                if not found and min(blocked) == 0:
                    return (x, y), []
                conflicts.update(found)
                if min(blocked):
                    conflicts.add(("Metal2", db.Box(x - half, 0, x + half, self.height)))
        return None, sorted(conflicts, key=lambda item: (item[0], item[1].left, item[1].bottom))

    def pin_nets(self):
        return {mark.net for mark in self.stick.pins if mark.net not in SUPPLIES}

    def _check_access(self):
        for net in sorted(self.pin_nets()):
            pin = self.net_region("Metal1", net)
            line = next(mark.line for mark in self.stick.pins if mark.net == net)
            for layer, box, owner, _ in self.shapes:
                if layer == "Metal2" and owner != net and not (pin & db.Region(box)).is_empty():
                    where = (pin & db.Region(box)).bbox().center()
                    self.stick.fail(line, f"Metal2 of {owner} passes over pin {net} at "
                                          f"({where.x * DBU:.3f}, {where.y * DBU:.3f}); the block router "
                                          "reaches a pin from Metal2, so no other net's Metal2 may cover it")
        for net in sorted(self.pin_nets()):
            point, conflicts = self.access(net)
            if point is None:
                line = next(mark.line for mark in self.stick.pins if mark.net == net)
                named = ", ".join(f"{layer} at ({box.left * DBU:.3f}, {box.bottom * DBU:.3f}, "
                                  f"{box.right * DBU:.3f}, {box.top * DBU:.3f})" for layer, box in conflicts[:4])
                self.stick.fail(line, f"pin {net} has no room for a Via1 and a Metal2 way out "
                                      f"(the block router's access); in the way: {named or 'no Metal1 of the net'}")

    def layout(self):
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell(self.stick.name)
        indexes = {}

        def index(name):
            if name not in indexes:
                indexes[name] = layout.layer(*self.rules.layer(name))
            return indexes[name]

        regions = {}
        for layer, box, net, line in self.shapes:
            regions.setdefault(layer, db.Region()).insert(box)
        for layer, region in regions.items():
            top.shapes(index(layer)).insert(region.merged())
        pins = {net for net, _, _, is_pin, _ in self.texts if is_pin}
        for net in sorted(pins):
            region = db.Region([box for layer, box, owner, _ in self.shapes if layer == "Metal1" and owner == net])
            top.shapes(index("Metal1.pin")).insert(region.merged())
        for net, x, y, is_pin, line in self.texts:
            top.shapes(index("Metal1.text")).insert(db.Text(net, db.Trans(x, y)))
        return layout

    def net_region(self, layer, net):
        return db.Region([box for shape_layer, box, owner, _ in self.shapes if shape_layer == layer and owner == net])


def convert(stick_path, gds_path=None, rules=None, template=None, route=False):
    """Draws the stick, with its committed wires, or routed afresh where route is True."""
    stick = parse(stick_path, wires=not route)
    converter = Converter(stick, rules, template).build()
    layout = converter.layout()
    if gds_path:
        Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(gds_path))
    return converter, layout


def write_wires(stick_path, rules=None, template=None):
    """Routes the stick's nets afresh and writes them to NAME.wires beside it."""
    from uttile.route import wire_lines
    stick = parse(stick_path, wires=False)
    converter = Converter(stick, rules, template).build()
    lines = [f"# {stick.wires_path.name}: written by uttile.route for stick {stick_hash(stick_path)} of {stick.path.name}"]
    for router in converter.moves:
        lines += wire_lines(router)
    stick.wires_path.write_text("\n".join(lines) + "\n")
    return stick.wires_path
