#!/usr/bin/env python3
# ==============================================================================
# cutcount.py       cut count of every connection in a layout
# ==============================================================================

import argparse
import bisect
import collections
import math
import pathlib
import sys
import tomllib

try:
    import klayout.db as db
except ImportError as error:
    print(f"cutcount: klayout.db cannot be imported by {sys.executable}: {error}")
    sys.exit(2)

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
try:
    import rule_table
except ImportError as error:
    print(f"cutcount: rule_table.py cannot be imported from {pathlib.Path(__file__).parent}: {error}")
    sys.exit(2)

ROOT    = pathlib.Path(__file__).resolve().parents[1]
GRID_NM = 5
BUCKET  = 2000           # nm, side of a bucket of the shape index
SHOWN   = 10             # unknown cuts named for each layout


class InputError(Exception):
    pass


# ---- connections --------------------------------------------------------------
# Each pair names its cut, the two conductors, the rules of the cut array, the
# enclosures (conductor, rule on every side, rule on two opposite sides) and the
# keep-outs (layer, rules added up).

Pair = collections.namedtuple("Pair", "cut lower upper size space enclosures keepouts")

PAIRS = {
    "diff/li1": Pair("licon", "diffsd", "li1", "licon.1", "licon.2",
                     [("diff", "licon.5a", "licon.5c"), ("li1", "licon.4", "li.5")],
                     [("gate", ("licon.11",))]),
    "tap/li1": Pair("licon", "tap", "li1", "licon.1", "licon.2",
                    [("tap", "licon.6", "licon.7"), ("li1", "licon.4", "li.5")],
                    []),
    "poly/li1": Pair("licon", "poly", "li1", "licon.1", "licon.2",
                     [("poly", "licon.8", "licon.8a"), ("li1", "licon.4", "li.5")],
                     [("diff", ("licon.14",)), ("psdm", ("licon.9",)), ("gate", ("npc.4", "licon.15"))]),
    "li1/met1": Pair("mcon", "li1", "met1", "ct.1", "ct.2",
                     [("li1", "ct.4", None), ("met1", "met1.4", "met1.5")],
                     []),
    "met1/met2": Pair("via", "met1", "met2", "via.1a", "via.2",
                      [("met1", "via.4a", "via.5a"), ("met2", "m2.4", "m2.5")],
                      []),
}

LICON_LOWERS = ("diffsd", "tap", "poly")
CUT_LOWERS   = {"mcon": ("li1",), "via": ("met1",)}
CUT_UPPERS   = {"licon": "li1", "mcon": "met1", "via": "met2"}
OTHER_CUTS   = {"via2": "met2/met3", "via3": "met3/met4", "via4": "met4/met5"}
CONDUCTOR_NAMES = {"diffsd": "diff"}

READ    = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "via3", "via4")
DRAWING = READ + ("psdm", "boundary")

# Well labels name the tap or diffusion they sit on. The cells also place them
# on the rails as body pin markers, where they would rename the supply.
LABELS = [("label", "li1", ("li1",)), ("pin", "li1", ("li1",)),
          ("label", "met1", ("met1",)), ("pin", "met1", ("met1",)),
          ("label", "nwell", ("tap", "diffsd")), ("label", "pwell", ("tap", "diffsd"))]


# ==============================================================================
# Inputs
# ==============================================================================

def read_toml(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no {what} file")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {what} cannot be read: {error}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def to_nm(value):
    return int(round(value * 1000))


def used_rules():
    names = {}
    for pair in PAIRS.values():
        names[pair.size] = "all"
        names[pair.space] = "all"
        for _, every, opposite in pair.enclosures:
            names[every] = "all"
            if opposite:
                names[opposite] = "opposite"
        for _, added in pair.keepouts:
            for name in added:
                names[name] = "all"
    return names


def read_rules(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no rule table file")
    try:
        rows = rule_table.load(path)
    except rule_table.RuleTableError as error:
        raise InputError(f"rule table cannot be read: {error}")

    values = {}
    for name, sides in used_rules().items():
        entry = rows.get(name)
        if entry is None:
            raise InputError(f"{path}: no rule {name}")
        marked = entry.get("sides", "all")
        if marked not in ("all", "opposite"):
            raise InputError(f"{path}: rule {name} has sides = {marked!r}")
        if marked != sides and sides == "opposite":
            raise InputError(f'{path}: rule {name} is read as a one-direction rule and needs sides = "opposite"')
        if marked != sides:
            raise InputError(f"{path}: rule {name} is read as an every-side rule and needs no sides entry")
        try:
            values[name] = rule_table.drawn_nm(rows, name)
        except rule_table.RuleTableError as error:
            raise InputError(f"{path}: {error}")

    for pair in PAIRS.values():
        if values[pair.size] <= 0 or values[pair.size] % GRID_NM or values[pair.space] % GRID_NM:
            raise InputError(f"{path}: {pair.size} and {pair.space} must be whole grid steps above zero")
    return values


def read_layers(path):
    table = read_toml(path, "layer table")
    layers = {}
    wanted = [("drawing", name) for name in DRAWING] + [(kind, name) for kind, name, _ in LABELS]
    for kind, name in wanted:
        value = table.get(kind, {}).get(name) if isinstance(table.get(kind), dict) else None
        whole = isinstance(value, list) and all(isinstance(number, int) and not isinstance(number, bool)
                                                and number >= 0 for number in value)
        if not whole or len(value) != 2:
            raise InputError(f"{path}: no [{kind}] {name} = [layer, datatype]")
        layers[kind, name] = tuple(value)
    return layers


def read_template(path):
    table = read_toml(path, "template")
    values = {}
    for section, key in (("cell", "site_width"), ("rails", "mcon_left")):
        value = table.get(section, {}).get(key) if isinstance(table.get(section), dict) else None
        if not is_number(value) or value <= 0:
            raise InputError(f"{path}: no positive [{section}] {key}")
        values[key] = to_nm(value)
    if values["mcon_left"] >= values["site_width"]:
        raise InputError(f"{path}: mcon_left is not inside the site")
    return values


Entry = collections.namedtuple("Entry", "cell pair at reason")


def read_exceptions(path):
    table = read_toml(path, "exceptions")
    unknown = set(table) - {"exception"}
    if unknown:
        raise InputError(f"{path}: unknown key {sorted(unknown)[0]} (entries are [[exception]])")
    entries = table.get("exception", [])
    if not isinstance(entries, list):
        raise InputError(f"{path}: exception must be an array of tables ([[exception]])")

    found = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: exception {number}"
        if not isinstance(entry, dict):
            raise InputError(f"{where} is not a table")
        extra = set(entry) - {"cell", "pair", "at", "reason"}
        if extra:
            raise InputError(f"{where}: unknown key {sorted(extra)[0]}")
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise InputError(f"{where}: no reason")
        cell, pair, at = entry.get("cell"), entry.get("pair"), entry.get("at")
        if not isinstance(cell, str) or not cell:
            raise InputError(f"{where}: no cell")
        if pair not in PAIRS:
            raise InputError(f"{where}: pair {pair!r} is not one of {', '.join(PAIRS)}")
        if not isinstance(at, list) or len(at) != 2 or not all(is_number(value) for value in at):
            raise InputError(f"{where}: at must be [x, y] in um")
        found.append(Entry(cell, pair, db.Point(to_nm(at[0]), to_nm(at[1])), " ".join(reason.split())))
    return found


# ==============================================================================
# Layout
# ==============================================================================

class Index:
    """Polygons of one layer in square buckets, for point and window look-ups."""

    def __init__(self, polygons):
        self.polygons = polygons
        self.buckets = collections.defaultdict(list)
        for number, polygon in enumerate(polygons):
            box = polygon.bbox()
            for i in range(box.left // BUCKET, box.right // BUCKET + 1):
                for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                    self.buckets[i, j].append(number)

    def at(self, point):
        for number in self.buckets.get((point.x // BUCKET, point.y // BUCKET), ()):
            if self.polygons[number].inside(point):
                return number
        return None

    def near(self, box):
        found = set()
        for i in range(box.left // BUCKET, box.right // BUCKET + 1):
            for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                found.update(self.buckets.get((i, j), ()))
        return [number for number in sorted(found) if self.polygons[number].bbox().overlaps(box)]

    def region(self, box):
        region = db.Region()
        for number in self.near(box):
            region.insert(self.polygons[number])
        return region & db.Region(box)


class Layout:
    def __init__(self, path, layers):
        self.path = str(path)
        if not pathlib.Path(path).is_file():
            raise InputError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(self.path)
        except RuntimeError as error:
            raise InputError(f"{path}: not a readable GDS: {str(error).splitlines()[0]}")

        tops = self.layout.top_cells()
        if not tops:
            raise InputError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise InputError(f"{path}: {len(tops)} top cells ({names}), expected one")
        self.top = tops[0]
        self.name = self.top.name
        if not any(not self.top.begin_shapes_rec(index).at_end() for index in self.layout.layer_indexes()):
            raise InputError(f"{path}: no shapes in top cell {self.name}")

        self.regions = {}
        for name in DRAWING:
            self.regions[name] = self.flat(layers["drawing", name]).merged()
        if all(self.regions[name].is_empty() for name in READ):
            raise InputError(f"{path}: no shapes on any conductor or cut layer in top cell {self.name}")
        self.regions["gate"] = self.regions["poly"] & self.regions["diff"]
        self.regions["diffsd"] = self.regions["diff"] - self.regions["gate"]

        self.boxes = self.boundary_boxes(layers["drawing", "boundary"])
        self.labels = []
        for kind, name, targets in LABELS:
            for text, point in self.texts(layers[kind, name]):
                self.labels.append((text, point, targets))

    def flat(self, layer_datatype):
        index = self.layout.find_layer(*layer_datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def boundary_boxes(self, layer_datatype):
        index = self.layout.find_layer(*layer_datatype)
        boxes = []
        if index is None:
            return boxes
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text():
                boxes.append(shape.bbox().transformed(shapes.trans()))
            shapes.next()
        return boxes

    def texts(self, layer_datatype):
        index = self.layout.find_layer(*layer_datatype)
        if index is None:
            return
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                yield text.string, db.Point(text.x, text.y)
            shapes.next()


def um(value):
    return value / 1000.0


def conductor(layer):
    return CONDUCTOR_NAMES.get(layer, layer)


def place(box):
    centre = box.center()
    return f"{um(centre.x):.3f}, {um(centre.y):.3f}"


# ==============================================================================
# Fit
# ==============================================================================
# Positions are worked out on a doubled grid, where the half cut of an odd
# size stays whole. A grid point p (lower-left corner of a cut) is kept as the
# square [2p, 2p + 2 grid), so that a cut that fits exactly still leaves area.
#
# The fit is a lower bound of the most cuts that a connection can hold, in a
# rectangle too. It is the best of the grid count and of greedy packings, each
# a placement that keeps every rule, and a staggered array can hold more.
# Enclosures are kept square, which is stricter than a Euclidean rule at an
# inner corner of the layer.

class Fit:
    def __init__(self, rules, template):
        self.rules = rules
        self.site = template["site_width"]
        self.mcon_left = template["mcon_left"]
        self.double = db.ICplxTrans(2.0)
        self.known = {}
        self.discs = {}
        self.reach = {}
        self.widths = {}
        for name, pair in PAIRS.items():
            farthest = [rules[every] for _, every, _ in pair.enclosures]
            farthest += [rules[opposite] for _, _, opposite in pair.enclosures if opposite]
            farthest += [sum(rules[rule] for rule in added) for _, added in pair.keepouts]
            self.reach[name] = max(farthest) + 2 * GRID_NM
            pitch = (rules[pair.size] + rules[pair.space]) // GRID_NM
            self.widths[name] = (self.blocked(rules[pair.size], rules[pair.space]), [pitch - 1] * pitch)

    @staticmethod
    def blocked(cut, space):
        """Half widths in grid steps of the positions that one cut blocks, by row offset"""
        widths = []
        while True:
            along = max(0, len(widths) * GRID_NM - cut)
            if along >= space:
                return widths
            across = 0
            while max(0, (across + 1) * GRID_NM - cut) ** 2 + along ** 2 < space ** 2:
                across += 1
            widths.append(across)

    def disc(self, distance):
        """Grid squares that come within distance of the origin, as one polygon"""
        if distance not in self.discs:
            step = 2 * GRID_NM
            reach = -(-distance // GRID_NM)
            rows = db.Region()
            for row in range(-reach - 1, reach + 1):
                near = GRID_NM * (row if row >= 0 else -row - 1)
                if near >= distance:
                    continue
                across = 0
                while (GRID_NM * (across + 1)) ** 2 + near ** 2 < distance ** 2:
                    across += 1
                rows.insert(db.Box(-step * (across + 1), step * row, step * (across + 1), step * (row + 1)))
            polygons = list(rows.merged().each())
            self.discs[distance] = polygons[0] if polygons else None
        return self.discs[distance]

    def locus(self, name, piece, local):
        pair = PAIRS[name]
        cut = self.rules[pair.size]
        shrink = cut - GRID_NM

        def inside(region, across, along):
            return region.sized(-(2 * across + shrink), -(2 * along + shrink), 2)

        found = inside(db.Region(piece).transformed(self.double), 0, 0)

        # A one-direction enclosure is kept on two opposite sides in either
        # direction, each cut choosing its own. Along a strip narrower than
        # the cut plus both enclosures it then applies at the strip's ends.
        for layer, every, opposite in pair.enclosures:
            region = local[layer].transformed(self.double)
            side = self.rules[every]
            if opposite:
                wide = self.rules[opposite]
                found &= inside(region, wide, side) | inside(region, side, wide)
            else:
                found &= inside(region, side, side)

        # Keep-outs are Euclidean. They grow by the grid squares that touch the
        # circle, which contain it, so no position closer than the rule is kept.
        # On shapes with grid corners and right angles this is exact, and
        # elsewhere it refuses a little more, which keeps the fit a lower bound.
        for layer, added in pair.keepouts:
            grown = local[layer].transformed(self.double).sized(shrink, shrink, 2)
            disc = self.disc(sum(self.rules[rule] for rule in added))
            found -= grown.minkowski_sum(disc) if disc else grown

        return found.moved(GRID_NM - cut, GRID_NM - cut)

    @staticmethod
    def lines(region):
        """Grid positions of a locus as {row: [(first, last)]}, in grid steps"""
        step = 2 * GRID_NM
        found = collections.defaultdict(list)
        for piece in region.decompose_trapezoids_to_region().each():
            # the rectangle inside a slanted trapezoid
            box = piece.bbox()
            bottom = [point.x for point in piece.each_point_hull() if point.y == box.bottom]
            top = [point.x for point in piece.each_point_hull() if point.y == box.top]
            first = -(-max(min(bottom), min(top)) // step)
            last = min(max(bottom), max(top)) // step - 1
            if first > last:
                continue
            for row in range(-(-box.bottom // step), box.top // step):
                found[row].append((first, last))

        for row, spans in found.items():
            spans.sort()
            joined = [spans[0]]
            for first, last in spans[1:]:
                if first <= joined[-1][1] + 1:
                    joined[-1] = (joined[-1][0], max(joined[-1][1], last))
                else:
                    joined.append((first, last))
            found[row] = joined
        return found

    @staticmethod
    def packed(lines, widths, spread):
        """Cuts placed row by row at the first position that every placed cut
        leaves, taken from the left or, to spread a row, from both ends in turn"""

        def free(spans, blocks):
            cleared = -math.inf
            index = 0
            for first, last in spans:
                column = max(first, cleared)
                while index < len(blocks) and blocks[index][0] <= column:
                    cleared = max(cleared, blocks[index][1] + 1)
                    column = max(column, cleared)
                    index += 1
                if column <= last:
                    return column
            return None

        placed = []
        start = 0
        for row in sorted(lines):
            while start < len(placed) and row - placed[start][1] >= len(widths):
                start += 1
            ahead = sorted((column - widths[row - other], column + widths[row - other])
                           for column, other in placed[start:])
            behind = sorted((-high, -low) for low, high in ahead)
            spans = lines[row]
            mirrored = [(-last, -first) for first, last in reversed(spans)]
            backward = False
            while True:
                column = free(mirrored, behind) if backward else free(spans, ahead)
                if column is None:
                    break
                column = -column if backward else column
                placed.append((column, row))
                bisect.insort(ahead, (column - widths[0], column + widths[0]))
                bisect.insort(behind, (-column - widths[0], -column + widths[0]))
                backward = spread and not backward
        return placed

    def count(self, name, locus):
        pair = PAIRS[name]
        cut, space = self.rules[pair.size], self.rules[pair.space]
        if locus.is_empty():
            return 0

        # grid count
        best = 0
        if locus.is_box():
            box = locus.bbox()
            width = (box.width() - 2 * GRID_NM) // 2
            height = (box.height() - 2 * GRID_NM) // 2
            best = ((width + cut + space) // (cut + space)) * ((height + cut + space) // (cut + space))
            # a strip no wider than one cut holds a single line of cuts, as the grid count has them
            if min(width, height) <= cut:
                return best

        # Greedy packings from each corner, by rows and by columns. Each keeps
        # the spacing Euclidean with rows filled from one end or from both ends
        # in turn, or square as in the grid count, which can do better on an
        # odd shape because Euclidean rows start at uneven heights.
        euclidean, square = self.widths[name]
        for lines in (self.lines(locus), self.lines(locus.transformed(db.Trans.M45))):
            for rows in (1, -1):
                for columns in (1, -1):
                    turned = {rows * row: sorted((min(columns * first, columns * last),
                                                  max(columns * first, columns * last)) for first, last in spans)
                              for row, spans in lines.items()}
                    for widths, spread in ((euclidean, False), (euclidean, True), (square, False)):
                        best = max(best, len(self.packed(turned, widths, spread)))
        return best

    def sites(self, locus, boxes):
        """Rail mcon windows of every site along the rail, and those that the locus holds"""
        windows = set()
        for box in boxes:
            for site in range(box.width() // self.site):
                windows.add(box.left + site * self.site + self.mcon_left)
        if locus.is_empty() or not windows:
            return windows, set()
        frame = locus.bbox()
        strips = db.Region()
        for x in windows:
            strips.insert(db.Box(2 * x, frame.bottom, 2 * x + 2 * GRID_NM, frame.top))
        return windows, {polygon.bbox().left // 2 for polygon in (locus & strips).each()}


# ==============================================================================
# Check of one layout
# ==============================================================================

Connection = collections.namedtuple("Connection", "layout cell pair polygon cuts fit rail stray net")


class Check:
    def __init__(self, layout, fit):
        self.layout = layout
        self.fit = fit
        self.regions = layout.regions
        self.indexes = {}
        self.unknown = []
        self.edges = None
        self.heights = []

    def index(self, name):
        if name not in self.indexes:
            self.indexes[name] = Index(list(self.regions[name].each()))
        return self.indexes[name]

    # ---- cuts -------------------------------------------------------------------

    def classify(self):
        """Cuts of every pair, as {pair: [box]}; other cuts go to self.unknown."""
        cuts = {name: [] for name in PAIRS}
        for layer, pair in OTHER_CUTS.items():
            for polygon in self.regions[layer].each():
                self.unknown.append(f"{layer} at {place(polygon.bbox())} um joins {pair}, which is not checked")

        for cut in ("licon", "mcon", "via"):
            region = self.regions[cut]
            if region.is_empty():
                continue
            lowers = LICON_LOWERS if cut == "licon" else CUT_LOWERS[cut]
            under = {layer: {str(polygon) for polygon in region.overlapping(self.regions[layer]).each()}
                     for layer in lowers}
            upper = CUT_UPPERS[cut]
            over = {str(polygon) for polygon in region.overlapping(self.regions[upper]).each()}

            for polygon in region.each():
                key = str(polygon)
                on = [layer for layer in lowers if key in under[layer]]
                if len(on) == 1 and key in over:
                    cuts[f"{conductor(on[0])}/{upper}"].append(polygon)
                    continue
                where = f"{cut} at {place(polygon.bbox())} um"
                if not on:
                    self.unknown.append(f"{where} is on no {' or '.join(map(conductor, lowers))}")
                elif len(on) > 1:
                    self.unknown.append(f"{where} is on both {' and '.join(map(conductor, on))}")
                else:
                    self.unknown.append(f"{where} is on {conductor(on[0])} under no {upper}")
        return cuts

    # ---- nets -------------------------------------------------------------------

    def nets(self, links):
        parent = {}

        def root(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second in links:
            parent[root(first)] = root(second)

        names = collections.defaultdict(set)
        for text, point, targets in self.layout.labels:
            for layer in targets:
                number = self.index(layer).at(point)
                if number is not None:
                    names[root((layer, number))].add(text)
                    break

        def name_of(node):
            found = names.get(root(node), ()) if node else ()
            return ",".join(sorted(found)) or "-"
        return name_of

    # ---- rails ------------------------------------------------------------------

    def rail_boxes(self, polygon):
        if self.edges is None:
            self.edges = collections.defaultdict(list)
            for box in self.layout.boxes:
                self.edges[box.bottom].append(box)
                self.edges[box.top].append(box)
            self.heights = sorted(self.edges)

        piece = db.Region(polygon)
        frame = polygon.bbox()
        along = []
        for y in self.heights[bisect.bisect_left(self.heights, frame.bottom):
                              bisect.bisect_right(self.heights, frame.top)]:
            for box in self.edges[y]:
                if box.left < frame.right and box.right > frame.left and box not in along:
                    line = db.Region(db.Box(box.left, y - 1, box.right, y + 1))
                    if not (piece & line).is_empty():
                        along.append(box)
        return along

    # ---- connections ------------------------------------------------------------

    def run(self):
        cuts = self.classify()
        found = []
        links = []

        for name, pair in PAIRS.items():
            if not cuts[name]:
                continue
            overlap = (self.regions[pair.lower] & self.regions[pair.upper]).merged()
            pieces = Index(list(overlap.each()))
            held = collections.defaultdict(list)
            for cut in cuts[name]:
                box = cut.bbox()
                number = pieces.at(box.center())
                if number is None:
                    hits = [number for number in pieces.near(box)
                            if not (db.Region(pieces.polygons[number]) & db.Region(cut)).is_empty()]
                    number = hits[0] if hits else None
                if number is None:
                    self.unknown.append(f"{pair.cut} at {place(box)} um is on {conductor(pair.lower)} and "
                                        f"{pair.upper} but not where they overlap")
                    continue
                held[number].append(box)

            for number, boxes in sorted(held.items()):
                polygon = pieces.polygons[number]
                centre = boxes[0].center()
                lower = self.index(pair.lower).at(centre)
                upper = self.index(pair.upper).at(centre)
                if lower is not None and upper is not None:
                    links.append(((pair.lower, lower), (pair.upper, upper)))
                found.append((name, polygon, boxes, (pair.lower, lower) if lower is not None else None))

        if self.unknown:
            return None

        name_of = self.nets(links)
        connections = []
        for name, polygon, boxes, node in found:
            connections.append(Connection(self.layout.path, self.layout.name, name, polygon,
                                          *self.measure(name, polygon, boxes), name_of(node)))
        return connections

    def measure(self, name, polygon, boxes):
        """Drawn cuts, fit, rail or not, and rail mcons off the site grid"""
        pair = PAIRS[name]
        window = polygon.bbox().enlarged(self.fit.reach[name], self.fit.reach[name])
        local = {}
        for layer, _, _ in pair.enclosures:
            local[layer] = self.index(layer).region(window)
        for layer, _ in pair.keepouts:
            local[layer] = self.index(layer).region(window)
        if name == "li1/met1":
            along = self.rail_boxes(polygon)
            if along:
                return self.rail(polygon, boxes, local, along)

        # rows repeat a few cells, so equal surroundings are counted once
        origin = db.Vector(-polygon.bbox().left, -polygon.bbox().bottom)
        key = [name, str(polygon.moved(origin))]
        for layer in sorted(local):
            key.append(tuple(sorted(str(shape) for shape in local[layer].moved(origin).each())))
        key = tuple(key)
        if key not in self.fit.known:
            self.fit.known[key] = self.fit.count(name, self.fit.locus(name, polygon, local))
        return len(boxes), self.fit.known[key], False, []

    def rail(self, polygon, boxes, local, along):
        # a rail counts one mcon in each site window that the fit counts
        windows, counted = self.fit.sites(self.fit.locus("li1/met1", polygon, local), along)
        size = self.fit.rules[PAIRS["li1/met1"].size]
        held = {box.left for box in boxes if box.width() == size}
        stray = sorted(box.left for box in boxes if box.left not in windows or box.width() != size)
        return len(counted & held), len(counted), True, stray


# ==============================================================================
# Report
# ==============================================================================

def reasons(connection):
    found = []
    if connection.cuts < connection.fit:
        found.append("below fit")
    if connection.cuts < 2:
        found.append("fewer than two cuts")
    if connection.stray:
        found.append("rail mcon off the site grid at x = " + ", ".join(f"{um(x):.3f}" for x in connection.stray)
                     + " um")
    return found


def line(connection, why):
    centre = connection.polygon.bbox().center()
    kind = "rail" if connection.rail else "fit"
    return (f"{connection.cell:<14} {connection.pair:<9} {connection.net:<10} "
            f"at {um(centre.x):8.3f} {um(centre.y):8.3f} um  drawn {connection.cuts:>3}  "
            f"{kind} {connection.fit:>3}  {why}")


def write_report(path, lines):
    if not path:
        return True
    try:
        pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(path).write_text("\n".join(lines) + "\n")
    except OSError as error:
        print(f"cutcount: report {path} cannot be written: {error}")
        return False
    return True


def main():
    parser = argparse.ArgumentParser(description="Counts the cuts of every connection against those that fit.")
    parser.add_argument("--rules", default=str(ROOT / "tech" / "rules.toml"))
    parser.add_argument("--template", default=str(ROOT / "tech" / "template.toml"))
    parser.add_argument("--layers", default=str(ROOT / "tech" / "layers.toml"))
    parser.add_argument("--exceptions", default=str(ROOT / "tech" / "cut_exceptions.toml"))
    parser.add_argument("--report", help="file that receives the same text and a table of the layouts")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()

    try:
        rules = read_rules(arguments.rules)
        template = read_template(arguments.template)
        layers = read_layers(arguments.layers)
        exceptions = read_exceptions(arguments.exceptions)
    except InputError as error:
        lines = [f"cutcount: {error}", "cutcount: FAIL, no layout checked"]
        print("\n".join(lines))
        write_report(arguments.report, lines)
        return 2

    fit = Fit(rules, template)
    lines = []
    table = []
    connections = []
    broken = 0

    # layouts
    for path in arguments.gds:
        try:
            layout = Layout(path, layers)
            check = Check(layout, fit)
            found = check.run()
        except InputError as error:
            lines.append(f"cutcount: {error}")
            broken += 1
            continue
        if found is None:
            shown = check.unknown[:SHOWN]
            more = len(check.unknown) - len(shown)
            lines.append(f"cutcount: {path}: unknown layer pair, {len(check.unknown)} cuts")
            lines.extend(f"cutcount: {path}: unknown layer pair: {text}" for text in shown)
            if more:
                lines.append(f"cutcount: {path}: and {more} more unknown cuts")
            broken += 1
            continue
        connections.extend(found)
        counts = collections.Counter(connection.pair for connection in found)
        table.append((path, layout.name, counts))

    # exceptions
    used = collections.defaultdict(list)
    unmatched = []
    for entry in exceptions:
        hits = [connection for connection in connections
                if connection.cell == entry.cell and connection.pair == entry.pair
                and connection.polygon.inside(entry.at) and reasons(connection)]
        if not hits:
            unmatched.append(entry)
        for connection in hits:
            used[id(connection)].append(entry)

    # findings
    listed = collections.Counter()
    order = {path: number for number, path in enumerate(dict.fromkeys(item.layout for item in connections))}
    for connection in sorted(connections, key=lambda item: (order[item.layout], list(PAIRS).index(item.pair),
                                                           item.polygon.bbox().center().y,
                                                           item.polygon.bbox().center().x)):
        why = reasons(connection)
        if not why:
            continue
        if id(connection) in used:
            reason = "; ".join(entry.reason for entry in used[id(connection)])
            lines.append(line(connection, f"{', '.join(why)}, passes by exception: {reason}"))
        else:
            lines.append(line(connection, ", ".join(why)))
            listed[connection.layout] += 1
    for entry in unmatched:
        lines.append(f"cutcount: exception {entry.cell} {entry.pair} at {um(entry.at.x):.3f}, "
                     f"{um(entry.at.y):.3f} um matches no listed connection")

    checked = len(arguments.gds) - broken
    total = sum(listed.values())
    if broken:
        summary = (f"cutcount: FAIL, {broken} of {len(arguments.gds)} layouts could not be checked, "
                   f"{total} of {len(connections)} connections listed in {checked} layouts")
        status = 2
    elif total or unmatched:
        summary = f"cutcount: FAIL, {total} of {len(connections)} connections listed in {checked} layouts"
        if unmatched:
            summary += f", {len(unmatched)} exceptions match no listed connection"
        status = 1
    else:
        summary = f"cutcount: PASS, {len(connections)} connections in {checked} layouts"
        status = 0
    lines.append(summary)
    print("\n".join(lines))

    heading = f"{'layout':<40} {'cell':<22} " + " ".join(f"{name:>9}" for name in PAIRS)
    report = lines + ["", f"{heading} {'listed':>7}"]
    for path, cell, counts in table:
        report.append(f"{path:<40} {cell:<22} " + " ".join(f"{counts.get(name, 0):>9}" for name in PAIRS)
                      + f" {listed[path]:>7}")
    if not write_report(arguments.report, report):
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
