#!/usr/bin/env python3
# ==============================================================================
# test_relaxed_deck.py  relaxed and kit decks on the rule matrix
# ==============================================================================

import dataclasses
import importlib.util
import json
import os
import pathlib
import subprocess
import sys
import tempfile
import time
import unittest

import klayout.db as db
import klayout.rdb as rdb

ROOT    = pathlib.Path(__file__).resolve().parents[2]
MATRIX  = ROOT / "tests" / "cases" / "relaxed" / "matrix.py"
RUNNER  = ROOT / "scripts" / "relaxed_drc.py"
DECK    = ROOT / "decks" / "relaxed.drc"
RULES   = ROOT / "tech" / "rules.toml"
LAYERS  = ROOT / "tech" / "layers.toml"
WORK    = ROOT / "build" / "relaxed_deck_test"
KIT_DRC = pathlib.Path("sky130A") / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"

REACH   = 1.0      # um around a case box that still belongs to the case
THREADS = max(1, min(4, len(os.sched_getaffinity(0))))

# one category of each group that the kit deck is asked to run
KIT_GROUPS = {"feol": "poly.1a", "beol": "m1.1", "offgrid": "poly_OFFGRID"}


class DeckError(Exception):
    pass


@dataclasses.dataclass
class Marker:
    rule:  str
    box:   tuple
    check: str = ""


# ==============================================================================
# Helpers
# ==============================================================================

def load_matrix():
    if not MATRIX.is_file():
        raise AssertionError(f"{MATRIX} is missing")
    spec = importlib.util.spec_from_file_location("matrix", MATRIX)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_deck():
    if not os.environ.get("PDK_ROOT"):
        raise DeckError("PDK_ROOT is not set, so the kit deck cannot be found")
    return pathlib.Path(os.environ["PDK_ROOT"]) / KIT_DRC


# ---- kit deck -------------------------------------------------------------------

def value_box(value):
    for test, read in (("is_box", "box"), ("is_edge_pair", "edge_pair"), ("is_edge", "edge"),
                       ("is_polygon", "polygon"), ("is_path", "path")):
        if getattr(value, test)():
            return getattr(value, read)().bbox()
    return None


def read_report(path, groups=KIT_GROUPS):
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise DeckError(f"{path}: {error}")
    names = {category.name() for category in database.each_category()}
    for group, category in groups.items():
        if category not in names:
            raise DeckError(f"{path}: no category {category}, so the {group} checks did not run")

    markers = []
    top = database.top_cell_name
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        cell = database.cell_by_id(item.cell_id())
        boxes = [box for box in map(value_box, item.each_value()) if box is not None]
        if category is None or cell is None or not boxes:
            raise DeckError(f"{path}: a marker has no category, cell or shape")

        # Markers of a deep run sit in the cell where they were found, so each
        # one is moved into the top cell through that cell's placements.
        if cell.name() == top:
            placements = [db.DCplxTrans()]
        else:
            placements = []
            for reference in cell.each_reference():
                parent = database.cell_by_id(reference.parent_cell_id)
                if parent is None or parent.name() != top:
                    raise DeckError(f"{path}: cell {cell.name()} is not placed in {top}")
                placements.append(reference.trans)
        if not placements:
            raise DeckError(f"{path}: cell {cell.name()} has no placement in {top}")
        for trans in placements:
            for box in boxes:
                moved = trans * box
                markers.append(Marker(category.name(), (moved.left, moved.bottom, moved.right, moved.top)))
    return markers


def run_kit_deck(deck, gds, report, top):
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise DeckError(f"kit deck {deck} is missing")

    # KLayout reads a relative report path from the layout's folder.
    report = pathlib.Path(report).resolve()
    gds = pathlib.Path(gds).resolve()
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck),
               "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"top_cell={top}",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={THREADS}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise DeckError(f"klayout cannot be started: {error}")
    report.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DeckError(f"kit deck exited {result.returncode}: {(result.stdout + result.stderr)[-2000:]}")
    if not report.is_file():
        raise DeckError(f"kit deck wrote no report {report}")
    return read_report(report)


# ---- relaxed deck ---------------------------------------------------------------

def run_relaxed_deck(gds, findings, work):
    for path in (RUNNER, DECK):
        if not path.is_file():
            raise DeckError(f"{path} is missing")
    findings = pathlib.Path(findings)
    findings.unlink(missing_ok=True)
    command = [sys.executable, str(RUNNER), "--deck", str(DECK), "--rules", str(RULES),
               "--json", str(findings), "--work", str(work), str(gds)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    findings.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise DeckError(f"relaxed runner exited {result.returncode}: {(result.stdout + result.stderr)[-2000:]}")
    if not findings.is_file():
        raise DeckError(f"relaxed runner wrote no {findings}")
    try:
        rows = json.loads(findings.read_text())
        markers = [Marker(row["rule"], tuple(float(value) for value in row["box"]), row.get("check", ""))
                   for row in rows]
    except (ValueError, TypeError, KeyError) as error:
        raise DeckError(f"{findings}: {error}")
    if any(len(marker.box) != 4 for marker in markers):
        raise DeckError(f"{findings}: a box is not x1, y1, x2, y2")
    if (result.returncode == 1) != bool(markers):
        raise DeckError(f"relaxed runner exited {result.returncode} with {len(markers)} findings")
    return markers


# ---- markers to cases -----------------------------------------------------------
# A marker goes to the one case whose box, widened by REACH, holds its centre.

def assign(markers, cases):
    found = {case.cell: [] for case in cases}
    stray = []
    for marker in markers:
        x = (marker.box[0] + marker.box[2]) / 2
        y = (marker.box[1] + marker.box[3]) / 2
        owners = [case for case in cases
                  if case.box[0] - REACH <= x <= case.box[2] + REACH
                  and case.box[1] - REACH <= y <= case.box[3] + REACH]
        if len(owners) == 1:
            found[owners[0].cell].append(marker)
        else:
            stray.append(marker)
    return found, stray


def rule_of(category):
    return category.split(" ")[0]


def listing(markers):
    return ", ".join(sorted({marker.check or marker.rule for marker in markers}))


# ==============================================================================
# Cases
# ==============================================================================

class RelaxedDeck(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        matrix = load_matrix()
        WORK.mkdir(parents=True, exist_ok=True)
        gds = WORK / "matrix.gds"

        start = time.monotonic()
        cls.table = [rule["name"] for rule in matrix.read_table(RULES)]
        cls.cases, cls.missing = matrix.draw(RULES, LAYERS, gds)
        drawn = time.monotonic()
        kit = run_kit_deck(kit_deck(), gds, WORK / "kit.lyrdb", matrix.TOP)
        checked = time.monotonic()
        relaxed = run_relaxed_deck(gds, WORK / "relaxed.json", WORK / "relaxed")
        done = time.monotonic()
        print(f"relaxed deck test: {len(cls.cases)} cases drawn in {drawn - start:.1f} s, "
              f"kit deck {checked - drawn:.1f} s, relaxed deck {done - checked:.1f} s", flush=True)

        cls.kit, cls.kit_stray = assign(kit, cls.cases)
        cls.relaxed, cls.relaxed_stray = assign(relaxed, cls.cases)

    # ---- matrix -----------------------------------------------------------------

    def test_every_rule_has_a_case(self):
        drawn = {case.rule for case in self.cases}
        missing = [name for name in self.table if name not in drawn]
        if missing or self.missing:
            self.fail(f"rules without a case: {', '.join(sorted(set(missing + self.missing)))}")

    def test_every_marker_falls_in_one_case(self):
        for deck, stray in (("kit", self.kit_stray), ("relaxed", self.relaxed_stray)):
            if stray:
                self.fail(f"{deck} deck markers outside every case: "
                          + ", ".join(f"{marker.rule} at {marker.box}" for marker in stray))

    # ---- kit deck ---------------------------------------------------------------
    # Every case at or above the kit value of its rule must pass the kit deck,
    # which holds the kit case of every rule.

    def test_kit_deck_passes_at_and_above_kit_value(self):
        for case in self.cases:
            if case.value >= case.kit - 1e-9:
                with self.subTest(case=case.cell, value=case.value):
                    if self.kit[case.cell]:
                        self.fail(f"kit deck finds {listing(self.kit[case.cell])}")

    # ---- relaxed deck -----------------------------------------------------------

    def test_relaxed_deck_finds_rule_below_drawn_value(self):
        for case in self.cases:
            if case.step in ("kit", "below"):
                with self.subTest(case=case.cell, value=case.value):
                    rules = {rule_of(marker.rule) for marker in self.relaxed[case.cell]}
                    if case.rule not in rules:
                        self.fail(f"relaxed deck finds {listing(self.relaxed[case.cell]) or 'nothing'}")

    # A sum_of rule below its drawn value must break one of its parts too.
    def test_relaxed_deck_finds_no_other_rule_below_drawn_value(self):
        for case in self.cases:
            if case.step in ("kit", "below"):
                with self.subTest(case=case.cell, value=case.value):
                    allowed = {case.rule, *case.parts}
                    others = [marker for marker in self.relaxed[case.cell] if rule_of(marker.rule) not in allowed]
                    if others:
                        self.fail(f"relaxed deck also finds {listing(others)}")

    def test_relaxed_deck_passes_at_and_above_drawn_value(self):
        for case in self.cases:
            if case.step in ("drawn", "above"):
                with self.subTest(case=case.cell, value=case.value):
                    if self.relaxed[case.cell]:
                        self.fail(f"relaxed deck finds {listing(self.relaxed[case.cell])}")


class MatrixRefusals(unittest.TestCase):

    def setUp(self):
        self.matrix = load_matrix()

    def test_rule_without_case_is_named(self):
        rules = self.matrix.read_table(RULES) + [
            {"name": "made.1", "kind": "spacing", "layers": ["li1", "li1"], "kit": 0.2, "margin": 0.02}]
        cases, missing = self.matrix.plan(rules)
        self.assertEqual(missing, ["made.1"])
        self.assertNotIn("made.1", {case.rule for case in cases})

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            table = pathlib.Path(folder) / "rules.toml"
            table.write_text("[[rule]]\nname = \"li.3\"\nkind = \n")
            with self.assertRaises(self.matrix.MatrixError):
                self.matrix.read_table(table)


class KitDeckRefusals(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = pathlib.Path(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_missing_deck_fails(self):
        with self.assertRaisesRegex(DeckError, "missing"):
            run_kit_deck(self.path / "nokit.drc", self.path / "any.gds", self.path / "kit.lyrdb", "top")

    def test_garbled_layout_fails(self):
        gds = self.path / "garbled.gds"
        gds.write_text("not a layout\n")
        with self.assertRaisesRegex(DeckError, "exited"):
            run_kit_deck(kit_deck(), gds, self.path / "kit.lyrdb", "top")

    def test_deck_without_report_fails(self):
        deck = self.path / "silent.drc"
        deck.write_text("# writes no report\n")
        gds = self.path / "empty.gds"
        layout = db.Layout()
        layout.create_cell("top")
        layout.write(str(gds))
        with self.assertRaisesRegex(DeckError, "no report"):
            run_kit_deck(deck, gds, self.path / "kit.lyrdb", "top")

    def test_report_without_back_end_checks_fails(self):
        database = rdb.ReportDatabase("kit")
        database.create_category("poly.1a")
        database.create_category("poly_OFFGRID")
        report = self.path / "front_end.lyrdb"
        database.save(str(report))
        with self.assertRaisesRegex(DeckError, "beol checks did not run"):
            read_report(report)

    def test_garbled_report_fails(self):
        report = self.path / "garbled.lyrdb"
        report.write_text("<report-database><items><item>\n")
        with self.assertRaises(DeckError):
            read_report(report)


if __name__ == "__main__":
    unittest.main()
