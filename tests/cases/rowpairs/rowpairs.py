#!/usr/bin/env python3
# ==============================================================================
# rowpairs.py       rows of cells facing across a shared rail
# ==============================================================================
# Run with the Python that has KLayout's module ($PYTHON_EXE). Writes
# rowpairs_vgnd, rowpairs_vpwr and rowpairs_table (.gds, .cdl) and a plan of
# every placement, and exits 1 on a missing or unreadable cell.

import argparse
import pathlib
import re
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"rowpairs: klayout.db cannot be imported by {sys.executable}: {error}")
    sys.exit(1)

LAYERS = {"boundary": (235, 4), "met1.label": (68, 5)}
DBU = 0.001
SITE_NM = 480
HEIGHT_NM = 4070
GAP_SITES = 10           # between row pairs, side by side
GAP_NM = 5000            # between row pairs, one above the other
ROW_WIDTH_SITES = 400    # a line of row pairs wraps past this


class CaseError(Exception):
    pass


# ---- library --------------------------------------------------------------------

class Library:
    def __init__(self, folder, names):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cells, self.sites, self.pins, self.cdl = {}, {}, {}, {}
        for name in names:
            gds = pathlib.Path(folder) / f"{name}.gds"
            cdl = pathlib.Path(folder) / f"{name}.cdl"
            if not gds.is_file() or not cdl.is_file():
                raise CaseError(f"{name}: no {gds} or {cdl}")
            source = db.Layout()
            try:
                source.read(str(gds))
            except RuntimeError as error:
                raise CaseError(f"{gds}: {error}")
            tops = [cell for cell in source.top_cells() if cell.name == name]
            if len(tops) != 1:
                raise CaseError(f"{gds}: no top cell {name}")
            cell = self.layout.create_cell(name)
            cell.copy_tree(tops[0])
            box = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS["boundary"]))).bbox()
            if box.empty() or box.width() % SITE_NM or box.height() != HEIGHT_NM or box.left or box.bottom:
                raise CaseError(f"{gds}: boundary {box} is not whole sites of the 4.07 um row")
            self.cells[name] = cell
            self.sites[name] = box.width() // SITE_NM
            self.cdl[name] = cdl.read_text()
            match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", self.cdl[name], re.MULTILINE)
            if not match:
                raise CaseError(f"{cdl}: no .subckt {name}")
            self.pins[name] = match.group(1).split()


# ---- plans ----------------------------------------------------------------------
# A row pair is two rows of (cell, left edge in sites). The lower row of a
# pair across VGND is flipped (MX) and the upper one not; across VPWR the
# other way round.

def edges(row, sites):
    found = set()
    for name, x in row:
        found.update((x, x + sites[name]))
    return found


def offsets_in_reach(low_edges, high_edges, reach):
    found = set()
    for low in low_edges:
        for high in high_edges:
            found.update(range(low - high - reach, low - high + reach + 1))
    return found


def pair_plans(first, second, tap, sites, reach):
    """Row pairs that put `second` (upper row) at every offset to `first`
    (lower row) at which an edge of one group comes within reach of an edge
    of the other. Each cell stands between taps. The narrower cell is
    repeated along its row, so one row pair holds many offsets."""
    width_tap = sites[tap]
    single_first = sites[first] >= sites[second]
    single, repeated = (first, second) if single_first else (second, first)
    period = width_tap + sites[repeated]
    single_row = [(tap, 0), (single, width_tap), (tap, width_tap + sites[single])]
    single_span = 2 * width_tap + sites[single]

    group = [(tap, 0), (repeated, width_tap), (tap, period)]
    wanted = offsets_in_reach(edges(single_row, sites), edges(group, sites), reach)
    plans, covered = [], set()
    for shift in sorted({offset % period for offset in wanted}):
        first_group = -((shift - min(wanted)) // period)
        last_group = (max(wanted) - shift) // period
        row = []
        for index in range(first_group, last_group + 1):
            x = shift + index * period
            row += [(tap, x), (repeated, x + width_tap)]
            covered.add(x)
        row.append((tap, shift + (last_group + 1) * period))
        lower, upper = (single_row, row) if single_first else (row, single_row)
        plans.append((lower, upper))

    # offsets are those of the upper group against the lower one
    reached = covered if single_first else {-x for x in covered}
    wanted = wanted if single_first else {-x for x in wanted}
    missing = sorted(wanted - reached)
    if missing:
        raise CaseError(f"{first} below {second}: offsets {missing} not placed")
    return plans, len(wanted)


def table_plans(tap, sites):
    """The two rows of the block review, and the upper row moved by whole
    sites from 6 left to 6 right."""
    lower, upper = ["inv_1", "inv_1", tap, "aoi21_1", tap], ["inv_1", tap, "aoi21_1", "inv_1", tap]
    plans = []
    for move in range(-6, 7):
        rows = []
        for names, start in ((lower, 6), (upper, 7 + move)):
            row, x = [], start
            for name in names:
                row.append((name, x))
                x += sites[name]
            rows.append(row)
        plans.append(tuple(rows))
    return plans


# ---- layout and schematic -------------------------------------------------------

class Case:
    def __init__(self, library, name, rail):
        self.library, self.name, self.rail = library, name, rail
        self.top = library.layout.create_cell(name)
        self.instances, self.lines = [], []
        self.column, self.y, self.line_height = 0, 0, 0

    def add(self, lower, upper, note):
        sites = self.library.sites
        left = min(x for _, x in lower + upper)
        right = max(x + sites[name] for name, x in lower + upper)
        if self.column and self.column + right - left > ROW_WIDTH_SITES:
            self.column, self.y = 0, self.y + 2 * HEIGHT_NM + GAP_NM
        origin = (self.column - left) * SITE_NM
        for row, flipped in ((lower, self.rail == "VGND"), (upper, self.rail == "VPWR")):
            base = self.y if row is lower else self.y + HEIGHT_NM
            for name, x in row:
                cell = self.library.cells[name]
                if flipped:
                    trans = db.Trans(db.Trans.M0, db.Vector(origin + x * SITE_NM, base + HEIGHT_NM))
                else:
                    trans = db.Trans(db.Trans.R0, db.Vector(origin + x * SITE_NM, base))
                self.top.insert(db.CellInstArray(cell.cell_index(), trans))
                self.instances.append(name)

        # rails of the pair, labelled in the top cell
        outer = "VPWR" if self.rail == "VGND" else "VGND"
        label = self.library.layout.layer(*LAYERS["met1.label"])
        for y, net, row in ((self.y, outer, lower), (self.y + HEIGHT_NM, self.rail, lower),
                            (self.y + 2 * HEIGHT_NM, outer, upper)):
            x = origin + row[0][1] * SITE_NM + SITE_NM // 2
            self.top.shapes(label).insert(db.Text(net, db.Trans(db.Vector(x, y))))
        text = lambda row: " ".join(f"{name}@{x - left}" for name, x in row)
        self.lines.append(f"{self.name} x={self.column * SITE_NM * DBU:.2f} y={self.y * DBU:.2f} {note}: "
                          f"lower {text(lower)}; upper {text(upper)}")
        self.column += right - left + GAP_SITES

    def schematic(self):
        supplies = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
        used = sorted(set(self.instances))
        lines = [f"* {self.name}: row pairs of the avid_hv cells facing across {self.rail}",
                 "* Written by tests/cases/rowpairs/rowpairs.py from the built cells; do not edit.", ""]
        for name in used:
            lines += [line for line in self.library.cdl[name].splitlines() if not line.startswith("*")]
        lines += ["", f".subckt {self.name} VGND VPWR"]
        for index, name in enumerate(self.instances):
            nets = [supplies.get(pin, f"x{index}_{pin}") for pin in self.library.pins[name]]
            lines.append(f"X{index} {' '.join(nets)} {name}")
        lines += [".ends", ""]
        return "\n".join(lines)


def write(case, folder):
    gds = pathlib.Path(folder) / f"{case.name}.gds"
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(case.top.cell_index())
    case.library.layout.write(str(gds), options)
    (pathlib.Path(folder) / f"{case.name}.cdl").write_text(case.schematic())


def main():
    parser = argparse.ArgumentParser(description="row pairs of cells facing across a rail")
    parser.add_argument("--cells", required=True, help="folder of NAME.gds and NAME.cdl")
    parser.add_argument("--tap", required=True)
    parser.add_argument("--logic", nargs="+", required=True)
    parser.add_argument("--reach", type=int, default=3, help="sites between edges that count as facing")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    try:
        if args.reach < 0:
            raise CaseError(f"--reach {args.reach}: legal range 0 or more")
        missing = [name for name in ("inv_1", "aoi21_1") if name not in args.logic]
        if missing:
            raise CaseError(f"the table's rows need {', '.join(missing)}")
        library = Library(args.cells, [args.tap, *args.logic])
        pathlib.Path(args.out).mkdir(parents=True, exist_ok=True)
        plan_lines = []
        for rail in ("VGND", "VPWR"):
            case = Case(library, f"rowpairs_{rail.lower()}", rail)
            for first in args.logic:
                for second in args.logic:
                    plans, count = pair_plans(first, second, args.tap, library.sites, args.reach)
                    for lower, upper in plans:
                        case.add(lower, upper, f"{first} below {second}")
                    print(f"rowpairs: {rail} {first} below {second}: {count} offsets in {len(plans)} row pairs")
            write(case, args.out)
            plan_lines += case.lines

        case = Case(library, "rowpairs_table", "VGND")
        for move, (lower, upper) in zip(range(-6, 7), table_plans(args.tap, library.sites)):
            case.add(lower, upper, f"table, upper row moved {move:+d} sites")
        write(case, args.out)
        plan_lines += case.lines
        (pathlib.Path(args.out) / "rowpairs.txt").write_text("\n".join(plan_lines) + "\n")
    except (CaseError, OSError) as error:
        print(f"rowpairs: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
