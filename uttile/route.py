"""A small maze router for the nets that a stick diagram asks to have routed."""

import heapq

import klayout.db as db

COST = {"Metal1": 2, "Metal1_vertical": 1, "Metal2": 1, "Metal2_vertical": 3, "via": 3}
LANE_FACTOR = 2
BAND_FACTOR = 2


class RouteError(Exception):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


class Router:
    """Routes on the grid of slot centres and tracks, keeping every space rule to the other nets."""

    def __init__(self, converter):
        self.c = converter
        rule = converter.rule
        self.width = {"Metal1": rule("M1.a"), "Metal2": rule("Mn.a")}
        self.space = {"Metal1": rule("M1.b"), "Metal2": rule("Mn.b"), "Via1": rule("V1.b")}
        self.via_half = rule("V1.a") // 2
        self.via_side, self.via_cap = rule("V1.c"), rule("V1.c1")
        self.metal2_side = max(rule("Mn.c"), (rule("Mn.a") - 2 * self.via_half + 1) // 2)
        self.xs = [converter.x_centre(i) for i in range(len(converter.slot_left))]
        names = ["n"] + sorted((k for k in converter.tracks if k.startswith("m")), key=lambda k: converter.tracks[k])
        self.names = names
        self.ys = [converter.tracks[name] for name in names]
        self.moves = []
        # Metal2 keeps to every third track and Metal1 to every second, so one wire blocks no more than it must.
        self.lane = {"Metal2": {j for j, name in enumerate(names) if name == "n" or int(name[1:]) % 3 == 0},
                     "Metal1": {j for j, name in enumerate(names) if name == "n" or int(name[1:]) % 2 == 0}}
        self.bands = (converter.band["n"][1], converter.band["p"][0])

    def _index(self):
        boxes = {"Metal1": {}, "Metal2": {}, "Via1": {}}
        for layer, box, net, _ in self.c.shapes:
            if layer in boxes:
                boxes[layer].setdefault(net, []).append(box)
        return boxes

    def segment(self, layer, a, b):
        half = self.width[layer] // 2
        (x1, y1), (x2, y2) = a, b
        return db.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via_shapes(self, point):
        x, y = point
        h = self.via_half
        return [("Via1", db.Box(x - h, y - h, x + h, y + h)),
                ("Metal1", db.Box(x - h - self.via_side, y - h - self.via_cap, x + h + self.via_side, y + h + self.via_cap)),
                ("Metal2", db.Box(x - h - self.via_cap, y - h - self.metal2_side, x + h + self.via_cap, y + h + self.metal2_side))]

    def _clear(self, boxes, net, layer, box):
        space = self.space[layer]
        probe = box.enlarged(space - 1, space - 1)
        for owner, shapes in boxes[layer].items():
            # Via cuts keep their space to cuts of their own net too, since two that touch make one odd cut.
            if owner == net and layer != "Via1":
                continue
            for other in shapes:
                if probe.overlaps(other) and other != box:
                    return False
        return True

    def route(self, net, line):
        """Shapes that join every piece of the net, clear of all shapes now in the converter."""
        boxes = self._index()
        nodes = [(layer, i, j) for layer in ("Metal1", "Metal2")
                 for i in range(len(self.xs)) for j in range(len(self.ys))]
        point = {node: (self.xs[node[1]], self.ys[node[2]]) for node in nodes}
        terminals = self._terminals(boxes, net)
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
            tree |= target | {node for node, _ in path}
        return added

    def _terminals(self, boxes, net):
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
                raise RouteError(f"{self.c.stick.path}: a piece of {net} at {polygon.bbox()} lies on no grid node")
            pieces.append(found)
        pieces.sort(key=lambda piece: min(piece))
        return pieces

    def _moves(self, node):
        layer, i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < len(self.xs) and 0 <= nj < len(self.ys):
                kind = layer + ("_vertical" if dj else "")
                cost = COST[kind]
                if di and j not in self.lane[layer]:
                    cost *= LANE_FACTOR
                # Metal1 inside the diffusion rows takes room from the contacts' own straps.
                if layer == "Metal1" and di and not self.bands[0] < self.ys[j] < self.bands[1]:
                    cost *= BAND_FACTOR
                yield (layer, ni, nj), cost, (layer, node, (layer, ni, nj))
        other = "Metal2" if layer == "Metal1" else "Metal1"
        yield (other, i, j), COST["via"], ("via", node, (other, i, j))

    def _legal(self, boxes, net, point, move):
        kind, a, b = move
        if kind == "via":
            return all(self._clear(boxes, net, layer, box) for layer, box in self.via_shapes(point[a]))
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
            if kind == "via":
                shapes += self.via_shapes(point[a])
            else:
                shapes.append((kind, self.segment(kind, point[a], point[b])))
        return shapes


def wire_lines(router):
    """The routed moves as stick lines: a wire a straight run on one layer, a via a change of layer."""
    lines = []
    name = lambda node: f"{node[1]}.{router.names[node[2]]}"
    runs = []
    for net, (kind, a, b) in router.moves:
        if kind == "via":
            lines.append(("via", net, name(a)))
            continue
        direction = (b[1] - a[1], b[2] - a[2])
        if runs and runs[-1][0] == net and runs[-1][1] == kind and runs[-1][3] == a and runs[-1][4] == direction:
            runs[-1][3] = b
            continue
        runs.append([net, kind, a, b, direction])
    for net, kind, a, b, _ in runs:
        lines.append(("wire", net, f"{kind.lower()} {name(a)} {name(b)}"))
    return [f"{keyword} {net} {rest}" for keyword, net, rest in sorted(set(lines))]
