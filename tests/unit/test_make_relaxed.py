#!/usr/bin/env python3
# ==============================================================================
# test_make_relaxed.py  relaxed deck generator and runner on small layouts
# ==============================================================================
# Layouts are drawn at test time with their sizes taken from the rule table.

import importlib.util
import json
import math
import pathlib
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest

import klayout.db as db

ROOT      = pathlib.Path(__file__).resolve().parents[2]
GENERATOR = ROOT / "decks" / "make_relaxed.py"
DECK      = ROOT / "decks" / "relaxed.drc"
RUNNER    = ROOT / "scripts" / "relaxed_drc.py"
TABLES    = ROOT / "scripts" / "rule_table.py"
RULES     = ROOT / "tech" / "rules.toml"
LAYERS    = ROOT / "tech" / "layers.toml"

sys.path.insert(0, str(TABLES.parent))
import rule_table  # noqa: E402

STEP_NM = 5

TABLE = rule_table.load(RULES)
with open(LAYERS, "rb") as handle:
    GDS_LAYERS = tomllib.load(handle)["drawing"]


# ==============================================================================
# Helpers
# ==============================================================================

def drawn_nm(name):
    return rule_table.drawn_nm(TABLE, name)


def write_gds(path, boxes, texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(pathlib.Path(path).stem)
    for layer, x1, y1, x2, y2 in boxes:
        pair = GDS_LAYERS[layer] if isinstance(layer, str) else layer
        top.shapes(layout.layer(*pair)).insert(db.Box(x1, y1, x2, y2))
    for layer, text, x, y in texts:
        top.shapes(layout.layer(*GDS_LAYERS[layer])).insert(db.Text(text, x, y))
    layout.write(str(path))
    return pathlib.Path(path)


def generate(out, rules=RULES):
    command = [sys.executable, str(GENERATOR), "--rules", str(rules), "--layers", str(LAYERS), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def check(layouts, work, deck=DECK, rules=RULES, layers=LAYERS):
    """Runner status, output and findings of one run over the layouts."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    found = work / "findings.json"
    if found.exists():
        found.unlink()
    command = [sys.executable, str(RUNNER), "--deck", str(deck), "--rules", str(rules),
               "--work", str(work), "--json", str(found), "--jobs", "2"]
    if layers != LAYERS:
        command += ["--layers", str(layers)]
    command += map(str, layouts)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    findings = json.loads(found.read_text()) if found.exists() else None
    return result.returncode, result.stdout + result.stderr, findings


def categories(findings, layout):
    return {finding["check"] for finding in findings if finding["layout"] == str(layout)}


def extra_row(name, kind, layers):
    return (f'\n[[rule]]\nname   = "{name}"\nkind   = "{kind}"\nlayers = {json.dumps(layers)}\n'
            f'kit    = 0.17\nmargin = 0.02\nsource = "test row"\n')


# ---- layouts -----------------------------------------------------------------

def li_pair(gap_x, gap_y=None):
    """Two li1 squares, side by side or corner to corner."""
    size = 500
    if gap_y is None:
        return [("li1", 0, 0, size, size), ("li1", size + gap_x, 0, 2 * size + gap_x, size)]
    return [("li1", 0, 0, size, size), ("li1", size + gap_x, size + gap_y, 2 * size + gap_x, 2 * size + gap_y)]


def diff_and_tap(gap, tap_left):
    """Undoped diff and tap side by side in one hvi."""
    diff_width, tap_width, height, margin = 1000, 500, 1000, 500
    if tap_left:
        tap, diff = (0, tap_width), (tap_width + gap, tap_width + gap + diff_width)
    else:
        diff, tap = (0, diff_width), (diff_width + gap, diff_width + gap + tap_width)
    right = max(diff[1], tap[1])
    return [("diff", diff[0], 0, diff[1], height), ("tap", tap[0], 0, tap[1], height),
            ("hvi", -margin, -margin, right + margin, height + margin)]


def mcon_in_met1(left, right, bottom, top):
    """One mcon on li1, with met1 kept back from it by the given amounts."""
    cut = drawn_nm("ct.1")
    return [("mcon", 0, 0, cut, cut), ("li1", -120, -120, cut + 120, cut + 120),
            ("met1", -left, -bottom, cut + right, cut + top)]


# Each probe aims at the second check of a rule, and is drawn at its own
# place in one layout.
def gate(x, y):
    return [("diff", x, y, x + 1500, y + 750), ("poly", x + 500, y - 200, x + 1000, y + 950)]


PROBES = {
    "hvdifftap.22 outside":    [("tap", 0, 0, 500, 500)],
    "hvdifftap.17 outside":    [("diff", 0, 0, 800, 800), ("psdm", -200, -200, 1000, 1000)],
    "hvdifftap.19 outside":    [("tap", 0, 0, 800, 800), ("nsdm", -200, -200, 1000, 1000)],
    "hvntm.3 outside":         [("diff", 0, 0, 800, 800), ("nsdm", -200, -200, 1000, 1000)],
    "hvdifftap.18 overlap":    [("diff", 0, 0, 800, 800), ("nsdm", -200, -200, 1000, 1000),
                                ("nwell", -500, -500, 1300, 1300)],
    "hvdifftap.20 overlap":    [("tap", 0, 0, 800, 800), ("psdm", -200, -200, 1000, 1000),
                                ("nwell", -500, -500, 1300, 1300)],
    "difftap.3 overlap":       [("diff", 0, 0, 800, 800), ("tap", 600, 0, 1400, 800)],
    "hvdifftap.15b overlap":   [("diff", 0, 0, 800, 800), ("nsdm", 0, 0, 800, 800),
                                ("tap", 600, 0, 1400, 800), ("psdm", 600, 0, 1400, 800)],
    "hvdifftap.20+17 overlap": [("diff", 0, 0, 800, 800), ("tap", 600, 0, 1400, 800),
                                ("psdm", -200, -200, 1600, 1000)],
    "licon.5a outside":        [("licon", 0, 0, 170, 170)],
    "licon.4 outside":         [("licon", 0, 0, 170, 170)],
    "licon.6 outside":         [("tap", 0, 0, 800, 800), ("licon", 700, 300, 870, 470)],
    "licon.8 outside":         [("poly", 0, 0, 800, 800), ("licon", 700, 300, 870, 470)],
    "licon.15 outside":        [("poly", 0, 0, 800, 800), ("licon", 300, 300, 470, 470)],
    "licon.9 overlap":         [("poly", 0, 0, 800, 800), ("licon", 300, 300, 470, 470),
                                ("psdm", -200, -200, 1000, 1000)],
    "licon.11 overlap":        gate(0, 0) + [("licon", 400, 300, 570, 470)],
    "npc.4 overlap":           gate(0, 0) + [("npc", 400, -500, 1100, 1250)],
    "ct.4 outside":            [("mcon", 0, 0, 170, 170)],
    "met1.4 outside":          [("mcon", 0, 0, 170, 170)],
    "via.4a outside":          [("via", 0, 0, 150, 150)],
    "m2.4 outside":            [("via", 0, 0, 150, 150)],
    "psd.7 overlap":           [("tap", 0, 0, 800, 800), ("nsdm", -200, -200, 1000, 1000),
                                ("psdm", 400, -200, 1400, 1000)],
    "hvntm.5 overlap":         [("diff", 0, 0, 800, 800), ("psdm", -200, -200, 1000, 1000),
                                ("hvntm", 400, -300, 1500, 1100)],
    "hvntm.6a overlap":        [("tap", 0, 0, 800, 800), ("psdm", -200, -200, 1000, 1000),
                                ("hvntm", 400, -300, 1500, 1100)],
    "poly.4 corner":           [("poly", 0, 0, 300, 300), ("diff", 300, 300, 800, 800)],
}
PROBE_PITCH_NM = 10000


def probe_layout(path):
    boxes, places = [], {}
    for index, (name, shapes) in enumerate(PROBES.items()):
        x = index * PROBE_PITCH_NM
        places[name] = (x - PROBE_PITCH_NM / 2, x + PROBE_PITCH_NM / 2)
        boxes += [(layer, x1 + x, y1, x2 + x, y2) for layer, x1, y1, x2, y2 in shapes]
    return write_gds(path, boxes), places


# ---- gates ---------------------------------------------------------------------
# One n-channel gate a layout, in its implants and hvi, with the diffusion from
# y 0 to GATE_WIDTH_NM.

GATE_WIDTH_NM = 1000


def gate_layout(diffs, poly):
    boxes = [("diff", *box) for box in diffs] + [("poly", *poly)]
    left = min(box[0] for box in diffs)
    right = max(box[2] for box in diffs)
    for layer, margin in (("nsdm", 300), ("hvntm", 400), ("hvi", 600)):
        boxes.append((layer, left - margin, -margin, right + margin, GATE_WIDTH_NM + margin))
    return boxes


def gate_cases():
    """layout name to (boxes, categories that the relaxed deck must report)"""
    side, cap, length = drawn_nm("poly.7"), drawn_nm("poly.8"), drawn_nm("hvpoly.13")
    width = GATE_WIDTH_NM
    short = length - 200
    across = (side, -cap, side + length, width + cap)
    full = (0, 0, 2 * side + length, width)
    return {
        "gate_at_drawn":     (gate_layout([full], across), set()),
        "poly_flush":        (gate_layout([full], (side, 0, side + length, width)), {"poly.8"}),
        "poly_short":        (gate_layout([full], (side, -cap, side + length, width - side - 50)), {"poly.7 end"}),
        "diff_flush":        (gate_layout([(0, 0, side + length, width)], across), {"poly.7"}),
        "diff_flush_short":  (gate_layout([(0, 0, side + short, width)], (side, -cap, side + short, width + cap)),
                              {"poly.7", "hvpoly.13"}),
        "diff_under_gate":   (gate_layout([(0, 0, side + length - 200, width)], across), {"poly.7 end"}),
        "diff_step_at_gate": (gate_layout([(0, 0, side + length, width),
                                           (side + length, 0, 2 * side + length, width // 2)], across), {"poly.7"}),
        "poly_on_diff":      (gate_layout([(0, 0, length, length)], (0, 0, length, length)), {"poly.7", "poly.8"}),
    }


# ==============================================================================
# Generator
# ==============================================================================

class Generator(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def assertRefused(self, row, says):
        rules = self.path / "rules.toml"
        rules.write_text(RULES.read_text() + row)
        out = self.path / "refused.drc"
        code, output = generate(out, rules)
        self.assertNotEqual(code, 0, output)
        self.assertIn(says, output)
        self.assertFalse(out.exists(), "a refused table left a deck behind")

    def test_committed_deck_is_current(self):
        out = self.path / "relaxed.drc"
        code, output = generate(out)
        self.assertEqual(code, 0, output)
        self.assertEqual(out.read_text(), DECK.read_text(),
                         "decks/relaxed.drc is stale; run decks/make_relaxed.py")

    def test_every_rule_is_a_category(self):
        text = DECK.read_text()
        for name in TABLE:
            self.assertIn(f'.output("{name}", ', text, name)

    def test_unknown_kind_refused(self):
        self.assertRefused(extra_row("test.kind", "diagonal", ["li1"]), "rule test.kind: unknown kind")

    def test_unknown_layer_refused(self):
        self.assertRefused(extra_row("test.layer", "width", ["nolayer"]), "rule test.layer: unknown layer")
        self.assertRefused(extra_row("test.pair", "spacing", ["li1", "nolayer"]), "rule test.pair: unknown layer")

    def test_wrong_layer_count_refused(self):
        self.assertRefused(extra_row("test.count", "spacing", ["li1"]), "rule test.count: kind spacing takes 2")

    def test_sides_on_spacing_refused(self):
        row = extra_row("test.sides", "spacing", ["li1", "li1"]).replace("kit ", 'sides  = "opposite"\nkit ')
        self.assertRefused(row, "rule test.sides: sides")

    def test_unknown_sides_refused(self):
        row = extra_row("test.sides", "enclosure", ["met1", "mcon"]).replace("kit ", 'sides  = "one"\nkit ')
        self.assertRefused(row, "rule test.sides: sides")

    def test_repeated_rule_refused(self):
        self.assertRefused(extra_row("li.3", "spacing", ["li1", "li1"]), "rule li.3: listed twice")

    def test_off_grid_value_refused(self):
        row = extra_row("test.grid", "width", ["li1"]).replace("margin = 0.02", "margin = 0.0205")
        self.assertRefused(row, "rule test.grid: drawn value 0.1905 is off")

    def test_unknown_field_refused(self):
        row = extra_row("test.field", "width", ["li1"]).replace("kit ", "slack  = 0.01\nkit ")
        self.assertRefused(row, "rule test.field: unknown field slack")

    def test_sum_of_unknown_row_refused(self):
        row = extra_row("test.sum", "spacing", ["li1", "li1"]).replace("kit ", 'sum_of = ["li.3", "li.98"]\nkit ')
        self.assertRefused(row, "rule test.sum: sum_of names li.98")

    def test_sum_of_area_row_refused(self):
        row = extra_row("test.sum", "spacing", ["li1", "li1"]).replace("kit ", 'sum_of = ["li.3", "li.6"]\nkit ')
        self.assertRefused(row, "rule test.sum: sum_of names li.6")

    def test_sum_of_sets_larger_value_only(self):
        larger = extra_row("test.larger", "spacing", ["li1", "li1"]).replace("kit ", 'sum_of = ["li.3", "li.3"]\nkit ')
        smaller = extra_row("test.smaller", "spacing", ["met1", "met1"]).replace(
            "kit ", 'sum_of = ["ct.4", "ct.4"]\nkit ')
        rules = self.path / "rules.toml"
        rules.write_text(RULES.read_text() + larger + smaller)
        out = self.path / "sums.drc"
        code, output = generate(out, rules)
        self.assertEqual(code, 0, output)
        text = out.read_text()
        self.assertIn(f'li1.space({2 * drawn_nm("li.3") / 1000:g}, euclidian).output("test.larger"', text)
        self.assertIn('met1.space(0.19, euclidian).output("test.smaller"', text)

    def test_missing_table_refused(self):
        out = self.path / "none.drc"
        code, output = generate(out, self.path / "absent.toml")
        self.assertNotEqual(code, 0, output)
        self.assertFalse(out.exists())

    def test_extension_off_the_gate_refused(self):
        self.assertRefused(extra_row("test.ext", "extension", ["met1", "mcon"]),
                           "rule test.ext: kind extension is only known on the gate layers")
        self.assertRefused(extra_row("test.length", "length", ["li1", "diff"]),
                           "rule test.length: kind length is only known on the gate layers")

    # ---- stale deck ----------------------------------------------------------
    # The deck names its table by its path from the project root, so the check
    # of a changed table runs on a copy of the project's generator, table and
    # deck in the same places.

    def copy_project(self, rules_text):
        for source in (GENERATOR, TABLES, LAYERS, DECK):
            target = self.path / source.relative_to(ROOT)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)
        (self.path / RULES.relative_to(ROOT)).write_text(rules_text)
        return self.path / GENERATOR.relative_to(ROOT)

    def run_check(self, generator):
        result = subprocess.run([sys.executable, str(generator), "--check"], capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    def test_check_passes_committed_deck(self):
        code, output = self.run_check(GENERATOR)
        self.assertEqual(code, 0, output)
        self.assertIn("decks/relaxed.drc is current", output)

    def test_check_passes_copied_project(self):
        code, output = self.run_check(self.copy_project(RULES.read_text()))
        self.assertEqual(code, 0, output)

    def test_check_names_first_stale_line(self):
        text = RULES.read_text()
        start = text.index('[[rule]]\nname   = "li.3"')
        end = text.index("[[rule]]", start + 1)
        row = text[start:end]
        self.assertIn("margin = 0.02\n", row)
        changed = text[:start] + row.replace("margin = 0.02\n", "margin = 0.03\n") + text[end:]
        generator = self.copy_project(changed)

        code, output = self.run_check(generator)
        self.assertEqual(code, 1, output)
        lines = DECK.read_text().split("\n")
        number = next(index for index, line in enumerate(lines, 1) if '.output("li.3", ' in line)
        self.assertIn(f"stale from line {number}, ", output)
        self.assertIn(f"{lines[number - 1]!r} where the table gives 'li1.space(0.2, euclidian)", output)
        self.assertEqual((self.path / "decks" / "relaxed.drc").read_text(), DECK.read_text(),
                         "--check wrote the deck")

    def test_check_without_deck_fails(self):
        generator = self.copy_project(RULES.read_text())
        (self.path / "decks" / "relaxed.drc").unlink()
        code, output = self.run_check(generator)
        self.assertEqual(code, 1, output)
        self.assertIn("cannot be read", output)

    def test_check_of_refused_table_fails(self):
        generator = self.copy_project(RULES.read_text() + extra_row("test.kind", "diagonal", ["li1"]))
        code, output = self.run_check(generator)
        self.assertEqual(code, 1, output)
        self.assertIn("rule test.kind: unknown kind", output)


# ==============================================================================
# Runner
# ==============================================================================

class Runner(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = pathlib.Path(cls.folder.name)
        li_space, met1_one, met1_all = drawn_nm("li.3"), drawn_nm("met1.5"), drawn_nm("met1.4")
        diagonal = STEP_NM * math.ceil(li_space / math.sqrt(2) / STEP_NM)
        cls.diagonal = diagonal

        cls.passing = {
            "li3_at":           li_pair(li_space),
            "li3_diagonal_at":  li_pair(diagonal, diagonal),
            "difftap3_at":      diff_and_tap(drawn_nm("difftap.3"), tap_left=False),
            "difftap3_at_left": diff_and_tap(drawn_nm("difftap.3"), tap_left=True),
            "met15_sides":      mcon_in_met1(met1_one, met1_one, met1_all, met1_all),
            "met15_ends":       mcon_in_met1(met1_all, met1_all, met1_one, met1_one),
        }
        cls.failing = {
            "li3_below":          ("li.3", li_pair(li_space - STEP_NM)),
            "li3_diagonal_below": ("li.3", li_pair(diagonal - STEP_NM, diagonal - STEP_NM)),
            "difftap3_below":     ("difftap.3", diff_and_tap(drawn_nm("difftap.3") - STEP_NM, tap_left=False)),
            "difftap3_below_left": ("difftap.3", diff_and_tap(drawn_nm("difftap.3") - STEP_NM, tap_left=True)),
            "met15_left_top":     ("met1.5", mcon_in_met1(met1_one, met1_all, met1_all, met1_one)),
            "met15_right_bottom": ("met1.5", mcon_in_met1(met1_all, met1_one, met1_one, met1_all)),
            "met15_sides_below":  ("met1.5", mcon_in_met1(met1_one - STEP_NM, met1_one - STEP_NM,
                                                          met1_all, met1_all)),
            "met15_ends_below":   ("met1.5", mcon_in_met1(met1_all, met1_all,
                                                          met1_one - STEP_NM, met1_one - STEP_NM)),
        }
        cls.gds = {}
        for name, boxes in cls.passing.items():
            cls.gds[name] = write_gds(cls.path / f"{name}.gds", boxes)
        for name, (_, boxes) in cls.failing.items():
            cls.gds[name] = write_gds(cls.path / f"{name}.gds", boxes)

        cls.pass_run = check([cls.gds[name] for name in cls.passing], cls.path / "pass")
        cls.fail_run = check([cls.gds[name] for name in cls.failing], cls.path / "fail")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def assertBroken(self, result, says):
        code, output, _ = result
        self.assertEqual(code, 2, output)
        self.assertIn(says, output)
        self.assertIn("relaxed: ERROR", output)

    # ---- at and below the drawn value ----------------------------------------

    def test_diagonal_case_is_euclidian_only(self):
        self.assertLess(self.diagonal, drawn_nm("li.3"))
        self.assertGreaterEqual(self.diagonal * math.sqrt(2), drawn_nm("li.3"))
        self.assertLess((self.diagonal - STEP_NM) * math.sqrt(2), drawn_nm("li.3"))

    def test_drawn_values_pass(self):
        code, output, findings = self.pass_run
        self.assertEqual(code, 0, output)
        self.assertEqual(findings, [], output)
        self.assertIn(f"relaxed: PASS, {len(self.passing)} layouts", output)

    def test_below_drawn_values_fail_on_their_rule_only(self):
        code, output, findings = self.fail_run
        self.assertEqual(code, 1, output)
        for name, (rule, _) in self.failing.items():
            with self.subTest(layout=name):
                self.assertEqual(categories(findings, self.gds[name]), {rule}, output)
        self.assertIn(f"in {len(self.failing)} of {len(self.failing)} layouts", output)

    def test_finding_lines_name_the_rule(self):
        code, output, findings = self.fail_run
        lines = [line for line in output.splitlines() if line.startswith(str(self.gds["li3_below"]))]
        self.assertTrue(lines, output)
        self.assertIn("li.3 at ", lines[0])
        self.assertIn(f"measured {(drawn_nm('li.3') - STEP_NM) / 1000:.3f} um", lines[0])
        self.assertIn(f"li1 spacing below {drawn_nm('li.3') / 1000:g} um", lines[0])
        for finding in findings:
            self.assertEqual(len(finding["box"]), 4, finding)

    def test_deck_without_rule_prints_no_finding_words(self):
        deck = self.path / "no_li3.drc"
        lines = [line for line in DECK.read_text().splitlines() if '.output("li.3", ' not in line]
        deck.write_text("\n".join(lines) + "\n")
        code, output, _ = check([self.gds["li3_below"]], self.path / "no_li3", deck=deck)
        self.assertEqual(code, 2, output)
        self.assertIn("rule li.3 of the table is not a category of the report", output)
        self.assertNotIn(f"li1 spacing below {drawn_nm('li.3') / 1000:g} um", output)

    def test_single_failing_layout_exits_one(self):
        code, output, _ = check([self.gds["li3_below"]], self.path / "single")
        self.assertEqual(code, 1, output)
        self.assertIn("relaxed: FAIL, 1 findings in 1 of 1 layouts", output)

    # ---- second checks -------------------------------------------------------

    def test_probes_find_their_check(self):
        path, places = probe_layout(self.path / "probes.gds")
        code, output, findings = check([path], self.path / "probes")
        self.assertEqual(code, 1, output)
        for name, (left, right) in places.items():
            with self.subTest(check=name):
                inside = [finding for finding in findings if finding["check"] == name
                          and left <= finding["box"][0] * 1000 and finding["box"][2] * 1000 <= right]
                self.assertTrue(inside, f"{name} not found near x = {left / 1000} to {right / 1000} um")

        # gate corners are no poly.4 findings
        corner = places["poly.4 corner"]
        for finding in findings:
            if finding["rule"] == "poly.4":
                self.assertTrue(corner[0] <= finding["box"][0] * 1000 <= corner[1], finding)

    # ---- tables that disagree with the deck ----------------------------------

    def test_rule_missing_from_deck_fails(self):
        rules = self.path / "extra.toml"
        rules.write_text(RULES.read_text() + extra_row("li.99", "spacing", ["li1", "li1"]))
        result = check([self.gds["li3_at"]], self.path / "extra", rules=rules)
        self.assertBroken(result, "rule li.99 of the table is not a category of the report")

    def test_category_missing_from_table_fails(self):
        text = RULES.read_text()
        start = text.index('[[rule]]\nname   = "li.3"')
        end = text.index("[[rule]]", start + 1)
        rules = self.path / "short.toml"
        rules.write_text(text[:start] + text[end:])
        result = check([self.gds["li3_at"]], self.path / "short", rules=rules)
        self.assertBroken(result, "category 'li.3' of the report is no rule of the table")

    # ---- inputs that cannot be checked ---------------------------------------

    def test_missing_deck_fails(self):
        result = check([self.gds["li3_at"]], self.path / "nodeck", deck=self.path / "absent.drc")
        self.assertBroken(result, "no deck")

    def test_missing_gds_fails(self):
        result = check([self.gds["li3_at"], self.path / "absent.gds"], self.path / "nogds")
        self.assertBroken(result, "no layout")

    def test_garbled_gds_fails(self):
        garbled = self.path / "garbled.gds"
        garbled.write_bytes(b"HEADER 600\nthis is no stream file\n")
        truncated = self.path / "truncated.gds"
        truncated.write_bytes(self.gds["li3_at"].read_bytes()[:60])
        for path in (garbled, truncated):
            with self.subTest(layout=path.name):
                result = check([self.gds["li3_at"], path], self.path / path.stem)
                self.assertBroken(result, f"{path}: ERROR, KLayout exited with status")
                self.assertIn("1 of 2 layouts could not be checked", result[1])

    def test_layout_off_the_drawing_layers_fails(self):
        datatype_zero = [((GDS_LAYERS[layer][0], 0), *box) for layer, *box in
                         [("diff", 0, 0, 1000, 1000), ("li1", 0, 0, 1000, 1000), ("licon", 300, 300, 470, 470)]]
        layouts = {
            "datatype_zero": write_gds(self.path / "datatype_zero.gds", datatype_zero),
            "empty":         write_gds(self.path / "empty.gds", []),
            "labels_only":   write_gds(self.path / "labels_only.gds", [], texts=[("li1", "A", 100, 100)]),
        }
        result = check([self.gds["li3_at"], *layouts.values()], self.path / "off_drawing")
        self.assertBroken(result, "3 of 4 layouts could not be checked")
        for name, path in layouts.items():
            with self.subTest(layout=name):
                self.assertIn(f"{path}: ERROR, no shape on any [drawing] layer of tech/layers.toml", result[1])
        self.assertNotIn(f"{self.gds['li3_at']}: ERROR", result[1])

    def test_garbled_layer_table_fails(self):
        layers = self.path / "layers.toml"
        layers.write_text("[drawing]\nli1 = [67]\n")
        for table in (layers, self.path / "absent.toml"):
            with self.subTest(table=table.name):
                result = check([self.gds["li3_at"]], self.path / f"layers_{table.stem}", layers=table)
                self.assertBroken(result, f"layer table {table} cannot be read")

    def test_deck_with_ruby_error_fails(self):
        # the error comes after every output, so KLayout still writes a report
        deck = self.path / "crash.drc"
        deck.write_text(DECK.read_text() + "nolayer.output(\"li.3\", \"no such layer\")\n")
        result = check([self.gds["li3_at"]], self.path / "crash", deck=deck)
        self.assertBroken(result, "KLayout exited with status")

    def test_deck_without_report_fails(self):
        deck = self.path / "noreport.drc"
        lines = [line for line in DECK.read_text().splitlines() if not line.startswith("report(")]
        deck.write_text("\n".join(lines) + "\n")
        result = check([self.gds["li3_at"]], self.path / "noreport", deck=deck)
        self.assertBroken(result, "KLayout exited with status")

    def test_report_written_elsewhere_fails(self):
        # KLayout exits 0 here, and only the missing file tells
        deck = self.path / "elsewhere.drc"
        lines = [f'report("elsewhere", "{self.path / "elsewhere.lyrdb"}")' if line.startswith("report(") else line
                 for line in DECK.read_text().splitlines()]
        deck.write_text("\n".join(lines) + "\n")
        result = check([self.gds["li3_at"]], self.path / "elsewhere", deck=deck)
        self.assertBroken(result, "KLayout wrote no report")

    def test_unreadable_report_fails(self):
        spec = importlib.util.spec_from_file_location("relaxed_drc", RUNNER)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        report = self.path / "garbled.lyrdb"
        report.write_text("<?xml version='1.0'?>\n<report-database><categories><category>\n")
        layout = module.Layout(0, "garbled")
        module.read_report(layout, report, list(TABLE))
        self.assertTrue(layout.errors)
        self.assertIn("cannot be read", layout.errors[0])


# ==============================================================================
# Gates
# ==============================================================================

class Gates(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = pathlib.Path(cls.folder.name)
        cls.cases = gate_cases()
        cls.gds = {name: write_gds(cls.path / f"{name}.gds", boxes) for name, (boxes, _) in cls.cases.items()}
        cls.result = check(list(cls.gds.values()), cls.path / "run")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_run_finds_only_the_broken_gates(self):
        code, output, findings = self.result
        self.assertEqual(code, 1, output)
        self.assertIsNotNone(findings, output)

    def test_each_gate_has_its_findings(self):
        code, output, findings = self.result
        for name, (_, expected) in self.cases.items():
            with self.subTest(layout=name):
                self.assertEqual(categories(findings, self.gds[name]), expected, output)

    def test_short_gate_at_the_diffusion_end_is_measured(self):
        _, output, findings = self.result
        measured = [finding for finding in findings
                    if finding["layout"] == str(self.gds["diff_flush_short"]) and finding["rule"] == "hvpoly.13"]
        self.assertEqual(len(measured), 1, output)
        line = next(line for line in output.splitlines()
                    if line.startswith(f"{self.gds['diff_flush_short']}: hvpoly.13 at "))
        self.assertIn(f"measured {(drawn_nm('hvpoly.13') - 200) / 1000:.3f} um", line)


if __name__ == "__main__":
    unittest.main(verbosity=2)
