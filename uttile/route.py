"""A small maze router for the nets that a stick diagram asks to have routed."""

import heapq

import klayout.db as db

# Metal1 runs both ways, Metal2 only vertically and Metal3 only horizontally, as the platform's tracks do.
COST = {"Metal1": 2, "Metal1_vertical": 1, "Metal2_vertical": 1, "Metal3": 3, "Via1": 3, "Via2": 3}
LANE_FACTOR = 2
# Metal2 in a column that has none yet takes this on top, so that stacks share columns and the block keeps its tracks.
NEW_COLUMN = 8
BAND_FACTOR = 2
LAYERS = ("Metal1", "Metal2", "Metal3")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal1"): "Via1",
        ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal2"): "Via2"}
ABOVE = {"Metal1": "Metal2", "Metal2": "Metal3"}
BELOW = {"Metal2": "Metal1", "Metal3": "Metal2"}


class RouteError(Exception):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


def via_shapes(converter, cut, point):
    """The cut and its two pads: Metal1 pads stand upright, Metal2 pads run with Metal2 and Metal3 pads with Metal3."""
    rule = converter.rule
    x, y = point
    if cut == "Via1":
        h = rule("V1.a") // 2
        side, cap = rule("V1.c"), rule("V1.c1")
        # The deck's table has no Mn.c1, so the Metal2 end cap takes V1.c1, equal in the layout rules.
        upper_side = max(rule("Mn.c"), (rule("Mn.a") - 2 * h + 1) // 2)
        return [("Via1", db.Box(x - h, y - h, x + h, y + h)),
                ("Metal1", db.Box(x - h - side, y - h - cap, x + h + side, y + h + cap)),
                ("Metal2", db.Box(x - h - upper_side, y - h - cap, x + h + upper_side, y + h + cap))]
    h = rule("Vn.a") // 2
    side = max(rule("Vn.c"), (rule("Mn.a") - 2 * h + 1) // 2)
    cap = rule("Vn.c1")
    # The Metal2 pad under a Via2 is drawn at the least area, since it is often all the Metal2 of a stack.
    width = 2 * (h + side)
    length = -(-round(converter.rules.value("Mn.d") * 1e6) // width)
    reach = max(h + cap, -(-length // 10) * 5)
    return [("Via2", db.Box(x - h, y - h, x + h, y + h)),
            ("Metal2", db.Box(x - h - side, y - reach, x + h + side, y + reach)),
            ("Metal3", db.Box(x - h - cap, y - h - side, x + h + cap, y + h + side))]


class Router:
    """Routes on the grid of slot centres and tracks, keeping every space rule to the other nets."""

    def __init__(self, converter):
        self.c = converter
        rule = converter.rule
        self.width = {"Metal1": rule("M1.a"), "Metal2": rule("Mn.a"), "Metal3": rule("Mn.a")}
        self.space = {"Metal1": rule("M1.b"), "Metal2": rule("Mn.b"), "Metal3": rule("Mn.b"),
                      "Via1": rule("V1.b"), "Via2": rule("Vn.b")}
        self.xs = [converter.x_centre(i) for i in range(len(converter.slot_left))]
        names = ["n"] + sorted((k for k in converter.tracks if k.startswith("m")), key=lambda k: converter.tracks[k])
        self.names = names
        self.ys = [converter.tracks[name] for name in names]
        self.moves = []
        # Metal3 keeps to every third track and Metal1 prefers every second, so one wire blocks no more than it must.
        self.lane = {"Metal3": {j for j, name in enumerate(names) if name == "n" or int(name[1:]) % 3 == 0},
                     "Metal1": {j for j, name in enumerate(names) if name == "n" or int(name[1:]) % 2 == 0}}
        self.bands = (converter.band["n"][1], converter.band["p"][0])
        self.pins = converter.pin_nets()
        self.columns = set()

    def _index(self):
        boxes = {layer: {} for layer in LAYERS + ("Via1", "Via2")}
        for layer, box, net, _ in self.c.shapes + self.c.keepouts:
            if layer in boxes:
                boxes[layer].setdefault(net, []).append(box)
        return boxes

    def segment(self, layer, a, b):
        half = self.width[layer] // 2
        (x1, y1), (x2, y2) = a, b
        return db.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def _clear(self, boxes, net, layer, box):
        space = self.space[layer]
        probe = box.enlarged(space - 1, space - 1)
        for owner, shapes in boxes[layer].items():
            # Via cuts keep their space to cuts of their own net too, since two that touch make one odd cut.
            if owner == net and not layer.startswith("Via"):
                continue
            for other in shapes:
                if probe.overlaps(other) and other != box:
                    return False
        # No net's Metal2 passes over the Metal1 of another net's pin.
        if layer == "Metal2":
            return not any(box.overlaps(other) for pin in self.pins if pin != net
                           for other in boxes["Metal1"].get(pin, []))
        if layer == "Metal1" and net in self.pins:
            return not any(box.overlaps(other) for owner, shapes in boxes["Metal2"].items() if owner != net
                           for other in shapes)
        return True

    def _used_columns(self, boxes):
        reserved = {box for layer, box, _, _ in self.c.keepouts if layer == "Metal2"}
        return {i for i, x in enumerate(self.xs) for shapes in boxes["Metal2"].values()
                for box in shapes if box.left < x < box.right and box not in reserved}

    def route(self, net, line):
        """Shapes that join every piece of the net, clear of all shapes now in the converter."""
        boxes = self._index()
        nodes = [(layer, i, j) for layer in LAYERS for i in range(len(self.xs)) for j in range(len(self.ys))]
        point = {node: (self.xs[node[1]], self.ys[node[2]]) for node in nodes}
        terminals = self._terminals(boxes, net, line)
        self.columns = self._used_columns(boxes)
        added = []
        if len(terminals) < 2:
            return added
        tree = set(terminals[0])
        for target in terminals[1:]:
            if tree & target:
                tree |= target
                continue
            path = self._search(boxes, net, point, tree, target)
            if path is None:
                raise RouteError(f"{self.c.stick.path}:{line}: no route found for {net}", net)
            for layer, box in self._draw(path, point):
                added.append((layer, box, net, line))
                boxes[layer].setdefault(net, []).append(box)
            self.moves += [(net, move) for _, move in path]
            self.columns = self._used_columns(boxes)
            tree |= target | {node for node, _ in path}
        return added

    def _terminals(self, boxes, net, line):
        """Grid nodes on each separate piece of the net's Metal1, one set a piece."""
        region = db.Region(boxes["Metal1"].get(net, [])).merged()
        pieces = []
        for polygon in region.each():
            found = set()
            for i, x in enumerate(self.xs):
                for j, y in enumerate(self.ys):
                    if polygon.inside(db.Point(x, y)):
                        found.add(("Metal1", i, j))
            if not found:
                box = polygon.bbox()
                raise RouteError(f"{self.c.stick.path}:{line}: the {net} Metal1 from "
                                 f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to "
                                 f"({box.right / 1000:.3f}, {box.top / 1000:.3f}) lies on no point of the "
                                 f"routing grid (tracks n and m0 upwards), so the router cannot reach it", net)
            pieces.append(found)
        pieces.sort(key=lambda piece: min(piece))
        return pieces

    def _moves(self, node):
        layer, i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            if (layer == "Metal2" and di) or (layer == "Metal3" and dj):
                continue
            ni, nj = i + di, j + dj
            if not (0 <= ni < len(self.xs) and 0 <= nj < len(self.ys)):
                continue
            cost = COST[layer + ("_vertical" if dj else "")]
            if layer == "Metal2" and i not in self.columns:
                cost += NEW_COLUMN
            if layer == "Metal1" and di:
                if j not in self.lane["Metal1"]:
                    cost *= LANE_FACTOR
                # Metal1 inside the diffusion rows takes room from the contacts' own straps.
                if not self.bands[0] < self.ys[j] < self.bands[1]:
                    cost *= BAND_FACTOR
            yield (layer, ni, nj), cost, (layer, node, (layer, ni, nj))
        for other in (ABOVE.get(layer), BELOW.get(layer)):
            if other is None or ("Metal3" in (layer, other) and j not in self.lane["Metal3"]):
                continue
            cut = VIAS[(layer, other)]
            cost = COST[cut] + (NEW_COLUMN if i not in self.columns else 0)
            yield (other, i, j), cost, (cut, node, (other, i, j))

    def _legal(self, boxes, net, point, move):
        kind, a, b = move
        if kind.startswith("Via"):
            return all(self._clear(boxes, net, layer, box) for layer, box in via_shapes(self.c, kind, point[a]))
        return self._clear(boxes, net, kind, self.segment(kind, point[a], point[b]))

    def _search(self, boxes, net, point, sources, targets):
        queue = [(0, node) for node in sorted(sources)]
        heapq.heapify(queue)
        best = {node: 0 for node in sources}
        came = {}
        while queue:
            cost, node = heapq.heappop(queue)
            if node in targets:
                path = []
                while node in came:
                    previous, move = came[node]
                    path.append((node, move))
                    node = previous
                return list(reversed(path))
            if cost > best.get(node, 1 << 60):
                continue
            for nxt, step, move in self._moves(node):
                total = cost + step
                if total >= best.get(nxt, 1 << 60):
                    continue
                if not self._legal(boxes, net, point, move):
                    continue
                best[nxt] = total
                came[nxt] = (node, move)
                heapq.heappush(queue, (total, nxt))
        return None

    def _draw(self, path, point):
        shapes = []
        for _, (kind, a, b) in path:
            if kind.startswith("Via"):
                shapes += via_shapes(self.c, kind, point[a])
            else:
                shapes.append((kind, self.segment(kind, point[a], point[b])))
        return shapes


def wire_lines(router):
    """The routed moves as stick lines: a wire a straight run on one layer, a via or via2 a change of layer."""
    lines = []
    name = lambda node: f"{node[1]}.{router.names[node[2]]}"
    runs = []
    for net, (kind, a, b) in router.moves:
        if kind.startswith("Via"):
            lines.append(("via" if kind == "Via1" else "via2", net, name(a)))
            continue
        direction = (b[1] - a[1], b[2] - a[2])
        if runs and runs[-1][0] == net and runs[-1][1] == kind and runs[-1][3] == a and runs[-1][4] == direction:
            runs[-1][3] = b
            continue
        runs.append([net, kind, a, b, direction])
    for net, kind, a, b, _ in runs:
        lines.append(("wire", net, f"{kind.lower()} {name(a)} {name(b)}"))
    return [f"{keyword} {net} {rest}" for keyword, net, rest in sorted(set(lines))]
