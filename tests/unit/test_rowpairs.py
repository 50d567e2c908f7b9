#!/usr/bin/env python3
# ==============================================================================
# test_rowpairs.py  row pairs of synthetic cells facing across a rail
# ==============================================================================
# Run with the Python that has KLayout's module: $PYTHON_EXE tests/unit/test_rowpairs.py
#
# The cells are drawn at test time in a temporary folder. Each holds only its
# 235/4 boundary of whole 0.48 um sites by 4.07 um and a CDL .subckt line.

import collections
import importlib.util
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT   = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "cases" / "rowpairs" / "rowpairs.py"

BOUNDARY  = (235, 4)
SITE_NM   = 480
HEIGHT_NM = 4070
GAP_NM    = 5000
REACH     = 3

# sites and pins of the synthetic library; inv_1 and nand2_1 are equally wide
CELLS = {
    "tap":     (5, "VGND VNB VPB VPWR"),
    "inv_1":   (2, "A VGND VNB VPB VPWR Y"),
    "nand2_1": (2, "A B VGND VNB VPB VPWR Y"),
    "aoi21_1": (7, "A1 A2 B1 VGND VNB VPB VPWR Y"),
}
LOGIC    = ["inv_1", "aoi21_1", "nand2_1"]
SUPPLIES = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
CASES    = {"rowpairs_vgnd": "VGND", "rowpairs_vpwr": "VPWR", "rowpairs_table": "VGND"}

PLAN_LINE = re.compile(r"^(\S+) x=(\S+) y=(\S+) (.*?): lower (.*); upper (.*)$")


# ==============================================================================
# Helpers
# ==============================================================================

def load_script():
    if not SCRIPT.is_file():
        raise AssertionError(f"{SCRIPT} is missing")
    spec = importlib.util.spec_from_file_location("rowpairs", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw_cell(folder, name, width_nm, pins, height_nm=HEIGHT_NM):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width_nm, height_nm))
    layout.write(str(pathlib.Path(folder) / f"{name}.gds"))
    (pathlib.Path(folder) / f"{name}.cdl").write_text(f"* {name}\n.subckt {name} {pins}\n.ends\n")


def draw_library(folder):
    for name, (sites, pins) in CELLS.items():
        draw_cell(folder, name, sites * SITE_NM, pins)


def run(cells, out, logic=LOGIC, reach=REACH):
    command = [sys.executable, str(SCRIPT), "--cells", str(cells), "--tap", "tap",
               "--logic", *logic, "--reach", str(reach), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def parse_row(text):
    row = []
    for word in text.split():
        name, x = word.rsplit("@", 1)
        row.append((name, int(x)))
    return row


def read_plan(path):
    pairs = collections.defaultdict(list)
    for line in path.read_text().splitlines():
        match = PLAN_LINE.match(line)
        if not match:
            raise AssertionError(f"{path}: line not understood: {line}")
        case, _, _, note, lower, upper = match.groups()
        pairs[case, note].append((parse_row(lower), parse_row(upper)))
    return pairs


def wanted_offsets(tap, lower, upper, reach):
    """Offsets of the upper tap-cell-tap group against the lower one at which
    some edge of one comes within reach of an edge of the other."""
    low = {0, tap, tap + lower, 2 * tap + lower}
    high = {0, tap, tap + upper, 2 * tap + upper}
    span = 2 * tap + max(lower, upper) + reach
    return {offset for offset in range(-span, span + 1)
            if any(abs(a - (b + offset)) <= reach for a in low for b in high)}


def groups(row, name, sites, tap="tap"):
    """Left edges of the groups of `name` standing between two taps."""
    at = dict((x, cell) for cell, x in row)
    return [x - sites[tap] for cell, x in row
            if cell == name and at.get(x - sites[tap]) == tap and at.get(x + sites[name]) == tap]


def placed_offsets(plans, first, second, sites):
    found = set()
    for lower, upper in plans:
        for low in groups(lower, first, sites):
            for high in groups(upper, second, sites):
                found.add(high - low)
    return found


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise AssertionError(f"no .subckt {name}")
    return [line.split() for line in match.group(1).splitlines() if line.startswith("X")]


def instances(path, top_name):
    layout = db.Layout()
    layout.read(str(path))
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [top_name]:
        raise AssertionError(f"{path}: top cells {tops}, not {top_name}")
    top = layout.cell(top_name)
    return [(layout.cell(instance.cell_index).name, instance.trans) for instance in top.each_inst()]


# ==============================================================================
# Plans of a good library
# ==============================================================================

class GoodLibrary(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.cells = pathlib.Path(cls.folder.name) / "cells"
        cls.out = pathlib.Path(cls.folder.name) / "out"
        cls.cells.mkdir()
        draw_library(cls.cells)
        cls.code, cls.output = run(cls.cells, cls.out)
        if cls.code != 0:
            raise AssertionError(f"rowpairs.py failed on the good library:\n{cls.output}")
        cls.plan = read_plan(cls.out / "rowpairs.txt")
        cls.sites = {name: sites for name, (sites, _) in CELLS.items()}

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def assertEveryOffset(self, first, second):
        wanted = wanted_offsets(self.sites["tap"], self.sites[first], self.sites[second], REACH)
        for case, rail in (("rowpairs_vgnd", "VGND"), ("rowpairs_vpwr", "VPWR")):
            plans = self.plan[case, f"{first} below {second}"]
            self.assertTrue(plans, f"{case}: no row pair of {first} below {second}")
            missing = sorted(wanted - placed_offsets(plans, first, second, self.sites))
            self.assertEqual(missing, [], f"{case}: {first} below {second}")
            self.assertIn(f"rowpairs: {rail} {first} below {second}: {len(wanted)} offsets", self.output)

    # ---- offsets --------------------------------------------------------------

    def test_narrow_below_wide(self):
        self.assertEveryOffset("inv_1", "aoi21_1")

    def test_wide_below_narrow(self):
        self.assertEveryOffset("aoi21_1", "inv_1")

    def test_equal_widths(self):
        self.assertEveryOffset("inv_1", "nand2_1")
        self.assertEveryOffset("nand2_1", "inv_1")

    def test_same_cell(self):
        for name in LOGIC:
            self.assertEveryOffset(name, name)

    def test_every_cell_between_taps(self):
        for (case, note), plans in self.plan.items():
            if not note.startswith("table"):
                for lower, upper in plans:
                    for row in (lower, upper):
                        logic = [cell for cell, _ in row if cell != "tap"]
                        self.assertEqual(len(groups(row, logic[0], self.sites)), len(logic), f"{case} {note}")

    def test_table_moves(self):
        notes = [note for case, note in self.plan if case == "rowpairs_table"]
        self.assertEqual(notes, [f"table, upper row moved {move:+d} sites" for move in range(-6, 7)])

    # ---- layout ---------------------------------------------------------------

    def test_flipped_row_faces_the_rail(self):
        for case, rail in CASES.items():
            placed = instances(self.out / f"{case}.gds", case)
            self.assertEqual({trans.is_mirror() for _, trans in placed}, {False, True}, case)
            for name, trans in placed:
                bottom = trans.disp.y - HEIGHT_NM if trans.is_mirror() else trans.disp.y
                lower = bottom % (2 * HEIGHT_NM + GAP_NM) == 0
                self.assertEqual(trans.is_mirror(), lower == (rail == "VGND"), f"{case}: {name} {trans}")

    # ---- schematic ------------------------------------------------------------

    def test_one_x_line_per_instance(self):
        for case in CASES:
            placed = instances(self.out / f"{case}.gds", case)
            lines = subckt((self.out / f"{case}.cdl").read_text(), case)
            planned = sum(len(lower) + len(upper) for (name, _), plans in self.plan.items() if name == case
                          for lower, upper in plans)
            self.assertEqual(len(lines), len(placed), case)
            self.assertEqual(len(lines), planned, case)
            self.assertEqual(collections.Counter(line[-1] for line in lines),
                             collections.Counter(name for name, _ in placed), case)

    def test_supplies_joined_to_rails(self):
        for case in CASES:
            text = (self.out / f"{case}.cdl").read_text()
            self.assertRegex(text, rf"(?m)^\.subckt {case} VGND VPWR$")
            for line in subckt(text, case):
                index, nets, name = line[0][1:], line[1:-1], line[-1]
                pins = CELLS[name][1].split()
                self.assertEqual(len(nets), len(pins), line)
                for pin, net in zip(pins, nets):
                    self.assertEqual(net, SUPPLIES.get(pin, f"x{index}_{pin}"), f"{case}: {' '.join(line)}")

    def test_cell_subckts_included(self):
        for case in CASES:
            text = (self.out / f"{case}.cdl").read_text()
            for name in {line[-1] for line in subckt(text, case)}:
                self.assertEqual(len(re.findall(rf"(?m)^\.subckt {name} ", text)), 1, f"{case}: {name}")


# ==============================================================================
# Plans computed in the script itself
# ==============================================================================

class PairPlans(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.rowpairs = load_script()

    def assertCovers(self, sites, first, second, reach):
        plans, count = self.rowpairs.pair_plans(first, second, "tap", sites, reach)
        wanted = wanted_offsets(sites["tap"], sites[first], sites[second], reach)
        self.assertEqual(count, len(wanted))
        self.assertEqual(sorted(wanted - placed_offsets(plans, first, second, sites)), [])

    def test_unequal_both_orders(self):
        sites = {"tap": 5, "a": 1, "b": 9}
        for reach in (0, 1, 3, 12):
            self.assertCovers(sites, "a", "b", reach)
            self.assertCovers(sites, "b", "a", reach)

    def test_equal_widths(self):
        sites = {"tap": 5, "a": 3, "b": 3}
        for reach in (0, 3, 12):
            self.assertCovers(sites, "a", "b", reach)
            self.assertCovers(sites, "a", "a", reach)


# ==============================================================================
# Bad inputs
# ==============================================================================

class BadLibrary(unittest.TestCase):

    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.cells = pathlib.Path(temporary.name) / "cells"
        self.out = pathlib.Path(temporary.name) / "out"
        self.cells.mkdir()
        draw_library(self.cells)

    def assertFails(self, says, **options):
        code, output = run(self.cells, self.out, **options)
        self.assertEqual(code, 1, output)
        self.assertIn("rowpairs: ", output)
        self.assertIn(says, output)
        self.assertNotIn("Traceback", output)
        return output

    # ---- missing files --------------------------------------------------------

    def test_missing_folder(self):
        self.cells = self.cells.parent / "absent"
        self.assertFails("tap: no ")

    def test_missing_gds(self):
        (self.cells / "aoi21_1.gds").unlink()
        self.assertFails("aoi21_1: no ")

    def test_missing_cdl(self):
        (self.cells / "inv_1.cdl").unlink()
        self.assertFails("inv_1: no ")

    # ---- unreadable layout ----------------------------------------------------

    def test_text_gds(self):
        (self.cells / "inv_1.gds").write_text("HEADER 600\nthis is no stream file\n")
        self.assertFails("inv_1.gds")

    def test_truncated_gds(self):
        path = self.cells / "aoi21_1.gds"
        path.write_bytes(path.read_bytes()[:60])
        self.assertFails("aoi21_1.gds")

    def test_wrong_top_cell(self):
        draw_cell(self.cells, "other", 2 * SITE_NM, "A")
        (self.cells / "other.gds").replace(self.cells / "inv_1.gds")
        self.assertFails("no top cell inv_1")

    # ---- boundary -------------------------------------------------------------

    def test_boundary_off_sites(self):
        draw_cell(self.cells, "inv_1", 2 * SITE_NM + 240, CELLS["inv_1"][1])
        self.assertFails("not whole sites")

    def test_boundary_wrong_height(self):
        draw_cell(self.cells, "aoi21_1", 7 * SITE_NM, CELLS["aoi21_1"][1], height_nm=4000)
        self.assertFails("not whole sites")

    # ---- schematic ------------------------------------------------------------

    def test_missing_subckt(self):
        (self.cells / "inv_1.cdl").write_text("* inv_1\n.subckt inv_2 A VGND VNB VPB VPWR Y\n.ends\n")
        self.assertFails("no .subckt inv_1")

    # ---- options --------------------------------------------------------------

    def test_negative_reach(self):
        self.assertFails("--reach -1", reach=-1)

    def test_zero_reach_accepted(self):
        code, output = run(self.cells, self.out, reach=0)
        self.assertEqual(code, 0, output)

    def test_table_needs_inv_and_aoi(self):
        self.assertFails("the table's rows need inv_1, aoi21_1", logic=["nand2_1"])
        self.assertFails("the table's rows need aoi21_1", logic=["inv_1", "nand2_1"])
        self.assertFails("the table's rows need inv_1", logic=["aoi21_1"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
