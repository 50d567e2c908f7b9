#!/usr/bin/env python3
# ==============================================================================
# tap_tie.py        well ties of the tap cell
# ==============================================================================
# Exit status 1 means a tie failed, 2 that the GDS or KLayout could not be read.

import argparse
import collections
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"tap_tie: klayout.db cannot be imported by {sys.executable}: {error}")
    sys.exit(2)

# ---- kit values --------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20),
    "tap":      (65, 44),
    "licon":    (66, 44),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "boundary": (235, 4),
}

# Typical values of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, extract
# style ngspice, first variant block, where they are given in milliohms:
#   contact mvndc,mvnsc,mvndic   185000   (n-tap licon, per cut)
#   contact mvpdc,mvpsc,mvpdic   585000   (p-tap licon, per cut)
#   contact mcon                   9300   (per cut)
#   resist (allli)/locali         12800   (per square)
#   resist (allm1)/metal1           125   (per square)
NTAP_LICON_OHM = 185.0
PTAP_LICON_OHM = 585.0
MCON_OHM       = 9.3
LI1_OHM_SQ     = 12.8
MET1_OHM_SQ    = 0.125

# ---- limits ------------------------------------------------------------------
# The drop limit leaves more than half of a junction's 0.6 V turn-on for the
# well's own resistance between the tap and the farthest device, which this
# check does not count. Two cuts a kind is the library's rule wherever a
# second cut fits.

TEST_CURRENT_A = 1e-3
DROP_LIMIT_V   = 0.25
MIN_CUTS       = 2

# ---- layout ------------------------------------------------------------------

Piece = collections.namedtuple("Piece", "layer index polygon")


class Cell:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)

        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{len(tops)} top cells, expected one")
        self.top = tops[0]

        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()

        boundary = self.regions["boundary"]
        self.frame = boundary.bbox() if not boundary.is_empty() else self.top.bbox()

    def pieces(self, name, region=None):
        region = self.regions[name] if region is None else region
        return [Piece(name, index, polygon) for index, polygon in enumerate(region.each())]

    def wells(self):
        tap, nwell = self.regions["tap"], self.regions["nwell"]
        ntap = (tap & nwell & self.regions["nsdm"]).merged()
        ptap = ((tap - nwell) & self.regions["psdm"]).merged()
        return ntap, ptap

    def rail(self, y):
        line = db.Region(db.Box(self.frame.left, y - 1, self.frame.right, y + 1))
        return [piece for piece in self.pieces("met1")
                if not db.Region(piece.polygon).interacting(line).is_empty()]


def overlapping(pieces, cut):
    cut_region = db.Region(cut)
    return [piece for piece in pieces if not (db.Region(piece.polygon) & cut_region).is_empty()]


# ---- connectivity ------------------------------------------------------------

def joints(cell, taps, licon_ohm):
    """Cuts between conductor pieces, as (lower, upper) -> (kind, ohm, cuts)."""
    li1 = cell.pieces("li1")
    met1 = cell.pieces("met1")
    found = {}

    for kind, ohm, lower, upper in (("licon", licon_ohm, taps, li1),
                                    ("mcon",  MCON_OHM,  li1,  met1)):
        for cut in cell.regions[kind].each():
            for below in overlapping(lower, cut):
                for above in overlapping(upper, cut):
                    found.setdefault((below, above), (kind, ohm, []))[2].append(cut)
    return found


def shortest_path(found, starts, targets):
    neighbours = collections.defaultdict(list)
    for below, above in found:
        neighbours[below].append(above)
        neighbours[above].append(below)

    before = {start: None for start in starts}
    queue = collections.deque(starts)
    while queue:
        node = queue.popleft()
        if node in targets:
            path = [node]
            while before[path[-1]] is not None:
                path.append(before[path[-1]])
            return path[::-1]
        for neighbour in neighbours[node]:
            if neighbour not in before and neighbour.layer != "tap":
                before[neighbour] = node
                queue.append(neighbour)
    return None


def squares(piece, entry, leaving):
    """Squares of a piece between two groups of cuts, by its mean width."""
    polygon = db.Region(piece.polygon)
    frame = polygon.bbox()
    near, far = db.Region(entry).bbox(), db.Region(leaving).bbox()
    total = 0.0

    for low, high, band in (
            (min(near.top, far.top), max(near.bottom, far.bottom),
             lambda low, high: db.Box(frame.left, low, frame.right, high)),
            (min(near.right, far.right), max(near.left, far.left),
             lambda low, high: db.Box(low, frame.bottom, high, frame.top))):
        if high <= low:
            continue
        area = (polygon & db.Region(band(low, high))).area()
        if area > 0:
            total += (high - low) ** 2 / area
    return total


# ---- ties --------------------------------------------------------------------

Tie = collections.namedtuple("Tie", "port tap rail cuts ohm sheet problems")


def tie(cell, port, tap_name, taps, rail_name, rail, licon_ohm):
    problems = []
    if not taps:
        return Tie(port, tap_name, rail_name, {}, None, 0.0, [f"no {tap_name} in the layout"])
    if not rail:
        return Tie(port, tap_name, rail_name, {}, None, 0.0, [f"no met1 {rail_name} rail at the cell edge"])

    found = joints(cell, taps, licon_ohm)
    path = shortest_path(found, taps, set(rail))
    if path is None:
        return Tie(port, tap_name, rail_name, {}, None, 0.0, [f"no path from the {tap_name} to {rail_name}"])

    # cuts and conductors in series
    cuts = {}
    ohm = 0.0
    sheet = 0.0
    hops = []
    for below, above in zip(path, path[1:]):
        key = (below, above) if (below, above) in found else (above, below)
        kind, per_cut, group = found[key]
        hops.append(group)
        ohm += per_cut / len(group)
        cuts[kind] = min(cuts.get(kind, len(group)), len(group))
        if len(group) < MIN_CUTS:
            problems.append(f"{len(group)} {kind} in series, at least {MIN_CUTS} needed")

    for piece, entry, leaving in zip(path[1:-1], hops, hops[1:]):
        count = squares(piece, entry, leaving)
        ohm += count * (LI1_OHM_SQ if piece.layer == "li1" else MET1_OHM_SQ)
        if piece.layer == "li1":
            sheet += count

    drop = ohm * TEST_CURRENT_A
    if drop > DROP_LIMIT_V:
        problems.append(f"drop {drop * 1e3:.1f} mV over {DROP_LIMIT_V * 1e3:.0f} mV")
    return Tie(port, tap_name, rail_name, cuts, ohm, sheet, problems)


def report(path, cell, ties):
    print(f"tap_tie: {path} ({cell.top.name}), {TEST_CURRENT_A * 1e3:g} mA, "
          f"drop limit {DROP_LIMIT_V * 1e3:.0f} mV, at least {MIN_CUTS} cuts a kind")
    print(f"{'tie':<5} {'from':<6} {'to':<5} {'licon':>5} {'mcon':>5} {'li1 sq':>7} "
          f"{'ohm':>7} {'drop mV':>8}  result")
    for item in ties:
        ohm = f"{item.ohm:.1f}" if item.ohm is not None else "open"
        drop = f"{item.ohm * TEST_CURRENT_A * 1e3:.1f}" if item.ohm is not None else "-"
        result = "; ".join(item.problems) if item.problems else "ok"
        print(f"{item.port:<5} {item.tap:<6} {item.rail:<5} {item.cuts.get('licon', 0):>5} "
              f"{item.cuts.get('mcon', 0):>5} {item.sheet:>7.2f} {ohm:>7} {drop:>8}  {result}")


# ---- main --------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Checks the well ties of a tap cell GDS.")
    parser.add_argument("gds")
    arguments = parser.parse_args()

    try:
        cell = Cell(arguments.gds)
    except (RuntimeError, OSError, ValueError) as error:
        print(f"tap_tie: {arguments.gds} cannot be read: {error}")
        return 2

    ntap, ptap = cell.wells()
    ties = [
        tie(cell, "VPB", "n-tap", cell.pieces("tap", ntap), "VPWR", cell.rail(cell.frame.top), NTAP_LICON_OHM),
        tie(cell, "VNB", "p-tap", cell.pieces("tap", ptap), "VGND", cell.rail(cell.frame.bottom), PTAP_LICON_OHM),
    ]
    report(arguments.gds, cell, ties)

    failed = [item.port for item in ties if item.problems]
    print(f"tap_tie: {'FAIL ' + ' '.join(failed) if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
