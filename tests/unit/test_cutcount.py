#!/usr/bin/env python3
# ==============================================================================
# test_cutcount.py  cut count checker on drawn layouts, inv_1 and Magic's pFET
# ==============================================================================
# A test that needs a built cell, magic or the kit fails when it is missing and
# is never skipped.

import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import time
import unittest

import klayout.db as db

ROOT   = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "cutcount.py"
INV_1  = ROOT / "build" / "cells" / "inv_1.gds"
MAGIC  = ROOT / "tests" / "cases" / "magic" / "pfet_g5v0d10v5.tcl"

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "psdm": (94, 20),
    "boundary": (235, 4), "met1.label": (68, 5),
    "diff.0": (65, 0), "licon.0": (66, 0), "li1.0": (67, 0),
}

# Fit of inv_1's left p S/D contact, worked out from the drawn values of the
# rule table and the shapes of the built cell:
#
#   p diffusion  x 0.495 to 1.710, y 1.950 to 3.450 (w = 1.5)
#   p gate poly  x 0.800 to 1.300
#   li1          x 0.455 to 0.825, y 1.960 to 3.345
#
#   licon.1 0.17   licon.2 0.19   licon.5a 0.06   licon.5c 0.08 (one direction)
#   licon.11 0.075   licon.4 0.02   li.5 0.10 (one direction)
#
# Across the diffusion the cut must start at 0.495 + 0.06 = 0.555 and end by
# 0.800 - 0.075 = 0.725, which is exactly one cut, so licon.5c holds along the
# diffusion instead (2.030 to 3.370). li1 keeps li.5 across (0.555 - 0.455 =
# 0.10) and licon.4 along (1.980 to 3.325). The cuts then stand from 2.030 to
# 3.325, 1.295 um, and floor((1.295 + 0.19) / (0.17 + 0.19)) = 4 in one column.
HAND_FIT_INV_1 = 4


# ==============================================================================
# Helpers
# ==============================================================================

def load_script():
    if not SCRIPT.is_file():
        raise AssertionError(f"{SCRIPT} is missing")
    spec = importlib.util.spec_from_file_location("cutcount", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CUTCOUNT = load_script()


def nm(value):
    return int(round(value * 1000))


def draw(folder, name, shapes, texts=(), mirror=False, flip=False, swap=False):
    """Writes NAME.gds from (layer, x0, y0, x1, y1) boxes in um, mirrored in y,
    flipped in x and then x and y swapped on request."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    across = -1 if flip else 1
    sign = -1 if mirror else 1

    def point(x, y):
        return (sign * nm(y), across * nm(x)) if swap else (across * nm(x), sign * nm(y))

    for layer, x0, y0, x1, y1 in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(db.Point(*point(x0, y0)), db.Point(*point(x1, y1))))
    for layer, text, x, y in texts:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, *point(x, y)))
    path = pathlib.Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def cut(layer, x, y, size):
    return (layer, x, y, round(x + size, 3), round(y + size, 3))


def connections(path, rules=None):
    rules = CUTCOUNT.read_rules(rules or ROOT / "tech" / "rules.toml")
    template = CUTCOUNT.read_template(ROOT / "tech" / "template.toml")
    layers = CUTCOUNT.read_layers(ROOT / "tech" / "layers.toml")
    check = CUTCOUNT.Check(CUTCOUNT.Layout(path, layers), CUTCOUNT.Fit(rules, template))
    found = check.run()
    if found is None:
        raise AssertionError(f"{path}: unknown cuts {check.unknown}")
    return found


def connection_at(path, pair, x, y, rules=None):
    point = db.Point(nm(x), nm(y))
    hits = [item for item in connections(path, rules) if item.pair == pair and item.polygon.inside(point)]
    if len(hits) != 1:
        raise AssertionError(f"{path}: {len(hits)} {pair} connections at {x}, {y}")
    return hits[0]


def run(*arguments, cwd=ROOT):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    return result.returncode, result.stdout + result.stderr


# ---- layouts --------------------------------------------------------------------

def slot(width, cuts):
    """Diffusion at w = 0.42 with two 0.5 um gates and a contacted slot between."""
    right = round(0.8 + width, 3)
    shapes = [("diff", 0.0, 0.0, round(right + 0.8, 3), 0.42),
              ("poly", 0.3, -0.27, 0.8, 0.69), ("poly", right, -0.27, round(right + 0.5, 3), 0.69),
              ("li1", 0.8, 0.025, right, 0.395)]
    shapes += [cut("licon", round(0.875 + 0.36 * number, 3), 0.125, 0.17) for number in range(cuts)]
    return shapes


def mcon_strip(length, cuts):
    shapes = [("li1", 0.0, 0.0, length, 0.21), ("met1", 0.0, -0.04, length, 0.25)]
    return shapes + [cut("mcon", round(0.08 + 0.38 * number, 3), 0.02, 0.17) for number in range(cuts)]


def tap_strip(length, cuts):
    shapes = [("tap", 0.0, 0.0, length, 0.21), ("li1", 0.0, -0.08, length, 0.29)]
    return shapes + [cut("licon", round(0.14 + 0.36 * number, 3), 0.02, 0.17) for number in range(cuts)]


def via_strip(length, cuts):
    shapes = [("met1", 0.0, 0.0, length, 0.30), ("met2", 0.0, 0.0, length, 0.30)]
    return shapes + [cut("via", round(0.105 + 0.34 * number, 3), 0.075, 0.15) for number in range(cuts)]


def poly_pad(diff_left, cuts):
    """A 0.31 um poly pad with a diffusion to its right, diff_left from x = 0."""
    shapes = [("poly", 0.0, 0.0, 0.73, 0.31), ("li1", 0.0, -0.03, 0.73, 0.34),
              ("diff", diff_left, 0.0, round(diff_left + 0.6, 3), 0.5)]
    return shapes + [cut("licon", round(0.10 + 0.36 * number, 3), 0.07, 0.17) for number in range(cuts)]


def gate_pad(cuts):
    """Gate pad of fa_1 whose li1 runs down the gate over the n diffusion."""
    shapes = [("diff", 0.445, 0.40, 1.505, 1.15),
              ("poly", 0.98, 0.25, 1.48, 1.93), ("poly", 0.635, 1.315, 1.48, 1.685),
              ("li1", 0.685, 0.295, 1.255, 1.69), ("psdm", 0.445, 1.75, 1.505, 1.93)]
    return shapes + [cut("licon", x, y, 0.17) for x, y in cuts]


def ntap():
    """n-tap of the tap cell, where the best packing starts from the top."""
    columns = (0.195, 0.555, 0.915, 1.275, 1.635)
    shapes = [("tap", 0.0, 0.0, 2.0, 1.41), ("li1", 0.175, 0.16, 1.825, 1.94)]
    return shapes + [cut("licon", x, y, 0.17) for x in columns for y in (0.26, 0.62, 0.98)]


def lips():
    """li1 of nine mcons with a lip below and a lip to the left of the array."""
    shapes = [("met1", -1.0, -1.0, 2.5, 2.5), ("li1", -0.02, -0.02, 0.95, 0.95),
              ("li1", 0.17, -0.22, 0.76, 0.0), ("li1", -0.22, 0.17, 0.0, 0.76)]
    return shapes + [cut("mcon", x, y, 0.17) for x in (0.0, 0.38, 0.76) for y in (0.0, 0.38, 0.76)]


def rail(cells, mcons, li1_left=0.0):
    """Cells of 0.48 um sites along a VGND rail at y = 0, and the rail's mcons."""
    shapes = []
    right = 0.0
    for left, sites, below in cells:
        width = round(sites * 0.48, 3)
        shapes.append(("boundary", left, -4.07 if below else 0.0, round(left + width, 3), 0.0 if below else 4.07))
        right = max(right, round(left + width, 3))
    shapes += [("li1", li1_left, -0.105, right, 0.105), ("met1", 0.0, -0.24, right, 0.24)]
    shapes += [cut("mcon", x, -0.085, 0.17) for x in mcons]
    return shapes, [("met1.label", "VGND", 0.24, 0.0)]


def stagger(height, cuts):
    """li1 and met1 0.89 um wide, with mcons at the two bottom corners and a
    third at the top between them, 0.211 um from each at a height of 0.62 um."""
    shapes = [("li1", 0.0, 0.0, 0.89, height), ("met1", 0.0, 0.0, 0.89, height)]
    spots = [(0.08, 0.05), (0.64, 0.05), (0.36, round(height - 0.22, 3))]
    return shapes + [cut("mcon", x, y, 0.17) for x, y in spots[:cuts]]


def corner_pad(gap, cuts):
    """A 1.09 um poly pad whose third licon is gap from a diffusion corner in x
    and 0.15 um in y."""
    corner = round(0.99 + gap, 3)
    shapes = [("poly", 0.0, 0.0, 1.09, 0.31), ("li1", 0.0, -0.03, 1.09, 0.34),
              ("diff", corner, -0.75, round(corner + 0.7, 3), -0.08)]
    return shapes + [cut("licon", round(0.10 + 0.36 * number, 3), 0.07, 0.17) for number in range(cuts)]


def psdm_pad(psdm_left, cuts):
    """A 0.31 um poly pad with psdm to its right, psdm_left from x = 0."""
    shapes = [("poly", 0.0, 0.0, 0.73, 0.31), ("li1", 0.0, -0.03, 0.73, 0.34),
              ("psdm", psdm_left, -0.5, round(psdm_left + 0.6, 3), 0.8)]
    return shapes + [cut("licon", round(0.10 + 0.36 * number, 3), 0.07, 0.17) for number in range(cuts)]


# ==============================================================================
# Cases
# ==============================================================================

class CutCount(unittest.TestCase):
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = pathlib.Path(temporary.name)
        self.exceptions = self.folder / "none.toml"
        self.exceptions.write_text("# no entries\n")

    def check(self, *paths, exceptions=None, extra=()):
        return run("--exceptions", exceptions or self.exceptions, *extra, *paths)

    def assertPasses(self, *paths, **options):
        code, output = self.check(*paths, **options)
        self.assertEqual(code, 0, output)
        self.assertRegex(output.splitlines()[-1], r"^cutcount: PASS, \d+ connections in \d+ layouts$")
        return output

    def assertListed(self, path, *words, **options):
        code, output = self.check(path, **options)
        self.assertEqual(code, 1, output)
        self.assertRegex(output.splitlines()[-1], r"^cutcount: FAIL, \d+ of \d+ connections listed in 1 layouts")
        for word in words:
            self.assertIn(word, output)
        self.assertNotIn("Traceback", output)
        return output

    def assertRefused(self, paths, *words, **options):
        code, output = self.check(*paths, **options)
        self.assertEqual(code, 2, output)
        for word in words:
            self.assertIn(word, output)
        self.assertNotIn("Traceback", output)
        return output

    # ---- diff contacts ------------------------------------------------------------

    def test_two_cuts_across_slot_pass(self):
        path = draw(self.folder, "slot2", slot(0.68, 2))
        self.assertPasses(path)
        item = connection_at(path, "diff/li1", 1.14, 0.21)
        self.assertEqual((item.cuts, item.fit), (2, 2))

    def test_one_cut_in_slot_listed(self):
        path = draw(self.folder, "slot1", slot(0.68, 1))
        output = self.assertListed(path, "below fit", "fewer than two cuts")
        line = [text for text in output.splitlines() if "diff/li1" in text]
        self.assertEqual(len(line), 1, output)
        self.assertRegex(line[0], r"slot1 +diff/li1 .* drawn +1 +fit +2 +below fit, fewer than two cuts$")

    # ---- below fit --------------------------------------------------------------

    def test_three_fit_two_drawn_listed(self):
        path = draw(self.folder, "strip", mcon_strip(1.09, 2))
        output = self.assertListed(path, "below fit")
        self.assertNotIn("fewer than two cuts", output)
        self.assertRegex(output, r"strip +li1/met1 .* drawn +2 +fit +3 +below fit")

    def test_three_fit_three_drawn_pass(self):
        path = draw(self.folder, "strip", mcon_strip(1.09, 3))
        self.assertPasses(path)

    # ---- rails --------------------------------------------------------------------

    def test_rail_site_grid_pass(self):
        shapes, texts = rail([(0.0, 2, False)], [0.155, 0.635])
        path = draw(self.folder, "rail", shapes, texts)
        self.assertPasses(path)
        item = connection_at(path, "li1/met1", 0.5, 0.0)
        self.assertTrue(item.rail)
        self.assertEqual((item.cuts, item.fit, item.net), (2, 2, "VGND"))

    def test_rail_of_three_sites_pass(self):
        shapes, texts = rail([(0.0, 3, False)], [0.155, 0.635, 1.115])
        path = draw(self.folder, "rail", shapes, texts)
        self.assertPasses(path)
        item = connection_at(path, "li1/met1", 0.7, 0.0)
        self.assertEqual((item.cuts, item.fit, item.stray), (3, 3, []))

    def test_rail_mcon_between_windows_listed(self):
        shapes, texts = rail([(0.0, 3, False)], [0.155, 0.535, 1.115])
        path = draw(self.folder, "rail_off", shapes, texts)
        self.assertListed(path, "li1/met1  VGND", "drawn   2  rail   3",
                          "below fit, rail mcon off the site grid at x = 0.535 um")

    def test_rail_missing_mcon_listed(self):
        shapes, texts = rail([(0.0, 2, False)], [0.155])
        path = draw(self.folder, "rail", shapes, texts)
        self.assertListed(path, "li1/met1  VGND", "drawn   1  rail   2", "below fit, fewer than two cuts")

    def test_rail_of_facing_and_abutting_cells(self):
        shapes, texts = rail([(0.0, 2, False), (0.96, 3, False), (0.0, 5, True)],
                             [0.155, 0.635, 1.115, 1.595, 2.075])
        path = draw(self.folder, "rows", shapes, texts)
        self.assertPasses(path)
        self.assertEqual(connection_at(path, "li1/met1", 1.0, 0.0).fit, 5)

    def test_no_boundary_no_rail(self):
        shapes, _ = rail([(0.0, 2, False)], [0.155, 0.635])
        path = draw(self.folder, "loose", [shape for shape in shapes if shape[0] != "boundary"])
        item = connection_at(path, "li1/met1", 0.5, 0.0)
        self.assertFalse(item.rail)
        self.assertEqual(item.fit, 2)

    # ---- staggered cuts and diagonal keep-outs ----------------------------------------

    def test_stagger_three_fit_pass(self):
        for swap in (False, True):
            path = draw(self.folder, "stagger3", stagger(0.62, 3), swap=swap)
            self.assertPasses(path)
            item = connection_at(path, "li1/met1", *((0.31, 0.445) if swap else (0.445, 0.31)))
            self.assertEqual((item.cuts, item.fit), (3, 3), f"swapped {swap}")

    def test_stagger_two_drawn_listed(self):
        for swap in (False, True):
            path = draw(self.folder, "stagger2", stagger(0.62, 2), swap=swap)
            output = self.assertListed(path, "below fit")
            self.assertRegex(output, r"(?m)^stagger2 +li1/met1 .* drawn +2 +fit +3 +below fit$", f"swapped {swap}")

    def test_corner_pad_three_fit_pass(self):
        for mirror, flip in ((False, False), (True, False), (False, True), (True, True)):
            path = draw(self.folder, "corner3", corner_pad(0.15, 3), mirror=mirror, flip=flip)
            self.assertPasses(path)
            item = connection_at(path, "poly/li1", -0.5 if flip else 0.5, -0.15 if mirror else 0.15)
            self.assertEqual((item.cuts, item.fit), (3, 3), f"mirrored {mirror}, flipped {flip}")

    def test_corner_pad_two_drawn_listed(self):
        for mirror, flip in ((False, False), (True, True)):
            path = draw(self.folder, "corner2", corner_pad(0.15, 2), mirror=mirror, flip=flip)
            output = self.assertListed(path, "below fit")
            self.assertRegex(output, r"(?m)^corner2 +poly/li1 .* drawn +2 +fit +3 +below fit$")

    # ---- gate pad -----------------------------------------------------------------

    def test_gate_pad_along_gate_pass(self):
        path = draw(self.folder, "pad", gate_pad([(0.705, 1.415), (1.065, 1.415)]))
        self.assertPasses(path)
        item = connection_at(path, "poly/li1", 1.0, 1.5)
        self.assertGreater(item.polygon.bbox().height(), 1000)
        self.assertEqual((item.cuts, item.fit), (2, 2))

    # ---- inputs that cannot be checked ---------------------------------------------

    def test_missing_file(self):
        self.assertRefused([self.folder / "absent.gds"], "absent.gds: no such file")

    def test_garbled_file(self):
        path = self.folder / "garbled.gds"
        path.write_text("HEADER 600\nthis is no stream file\n")
        self.assertRefused([path], "garbled.gds: not a readable GDS")

    def test_truncated_file(self):
        path = draw(self.folder, "cut_short", slot(0.68, 2))
        path.write_bytes(path.read_bytes()[:60])
        self.assertRefused([path], "cut_short.gds: not a readable GDS")

    def test_empty_top_cell(self):
        path = draw(self.folder, "empty", [])
        self.assertRefused([path], "empty.gds: no shapes in top cell empty")

    def test_no_conductor_or_cut_shapes(self):
        path = draw(self.folder, "datatype0", [("diff.0", 0, 0, 1, 1), ("li1.0", 0, 0, 1, 1),
                                               cut("licon.0", 0.3, 0.3, 0.17)])
        self.assertRefused([path], "datatype0.gds: no shapes on any conductor or cut layer in top cell datatype0")
        path = draw(self.folder, "marks", [("psdm", 0, 0, 1, 1), ("boundary", 0, 0, 1, 1)])
        self.assertRefused([path], "marks.gds: no shapes on any conductor or cut layer in top cell marks")

    def test_no_cell(self):
        layout = db.Layout()
        path = self.folder / "nothing.gds"
        layout.write(str(path))
        self.assertRefused([path], "nothing.gds: no top cell")

    def test_unknown_pair_via2(self):
        path = draw(self.folder, "high", [("met2", 0, 0, 1, 1), ("met3", 0, 0, 1, 1), cut("via2", 0.3, 0.3, 0.2)])
        self.assertRefused([path], "unknown layer pair", "via2 at 0.400, 0.400 um joins met2/met3")

    def test_unknown_pair_licon_on_nothing(self):
        path = draw(self.folder, "floating", [("li1", 0, 0, 1, 1), cut("licon", 0.3, 0.3, 0.17)])
        self.assertRefused([path], "unknown layer pair", "licon at 0.385, 0.385 um is on no diff or tap or poly")

    def test_unknown_pair_mcon_without_met1(self):
        path = draw(self.folder, "open", [("li1", 0, 0, 1, 1), cut("mcon", 0.3, 0.3, 0.17)])
        self.assertRefused([path], "unknown layer pair", "mcon at 0.385, 0.385 um is on li1 under no met1")

    def test_good_layout_beside_bad_one(self):
        good = draw(self.folder, "slot2", slot(0.68, 2))
        output = self.assertRefused([good, self.folder / "absent.gds"], "absent.gds: no such file")
        self.assertIn("1 of 2 layouts could not be checked", output)

    # ---- tables -------------------------------------------------------------------

    def test_rules_missing_rule(self):
        rules = self.folder / "rules.toml"
        text = (ROOT / "tech" / "rules.toml").read_text().replace('name   = "licon.11"', 'name   = "licon.11x"')
        rules.write_text(text)
        path = draw(self.folder, "slot2", slot(0.68, 2))
        self.assertRefused([path], "no rule licon.11", extra=("--rules", rules))

    def test_rules_one_direction_unmarked(self):
        rules = self.folder / "rules.toml"
        text = (ROOT / "tech" / "rules.toml").read_text()
        start = text.index('name   = "licon.5c"')
        end = text.index("[[rule]]", start)
        rules.write_text(text[:start] + text[start:end].replace('sides  = "opposite"\n', "") + text[end:])
        path = draw(self.folder, "slot2", slot(0.68, 2))
        self.assertRefused([path], 'licon.5c is read as a one-direction rule and needs sides = "opposite"',
                           extra=("--rules", rules))

    def test_rules_garbled(self):
        rules = self.folder / "rules.toml"
        path = draw(self.folder, "slot2", slot(0.68, 2))
        rules.write_text("[[rule]\nname = \n")
        self.assertRefused([path], "rule table cannot be read", extra=("--rules", rules))
        rules.write_bytes(b"\xff\xfe[[rule]]\n")
        self.assertRefused([path], "rule table cannot be read", extra=("--rules", rules))

    def rules_with(self, name, old, new):
        rules = self.folder / "rules.toml"
        text = (ROOT / "tech" / "rules.toml").read_text()
        start = text.index(f'name   = "{name}"')
        end = text.index("[[rule]]", start)
        self.assertIn(old, text[start:end])
        rules.write_text(text[:start] + text[start:end].replace(old, new) + text[end:])
        return rules

    def test_rule_sum_of_is_read(self):
        # licon.5a + licon.2 = 0.25 um to the gate leaves room for one cut
        rules = self.rules_with("licon.11", "margin = 0.02\n", 'margin = 0.02\nsum_of = ["licon.5a", "licon.2"]\n')
        path = draw(self.folder, "slot2", slot(0.68, 2))
        self.assertEqual(connection_at(path, "diff/li1", 1.14, 0.21).fit, 2)
        self.assertEqual(connection_at(path, "diff/li1", 1.14, 0.21, rules).fit, 1)

    def test_rule_sum_of_unknown_row_refused(self):
        rules = self.rules_with("licon.11", "margin = 0.02\n", 'margin = 0.02\nsum_of = ["licon.5a", "licon.99"]\n')
        path = draw(self.folder, "slot2", slot(0.68, 2))
        self.assertRefused([path], "rule table cannot be read", "sum_of names licon.99", extra=("--rules", rules))

    def test_rule_values_are_read(self):
        rules = self.rules_with("licon.11", "margin = 0.02", "margin = 0.025")
        path = draw(self.folder, "slot2", slot(0.68, 2))
        self.assertEqual(connection_at(path, "diff/li1", 1.14, 0.21, rules).fit, 1)

    def test_template_missing_window(self):
        template = self.folder / "template.toml"
        template.write_text((ROOT / "tech" / "template.toml").read_text().replace("mcon_left", "mcon_start"))
        path = draw(self.folder, "slot2", slot(0.68, 2))
        self.assertRefused([path], "no positive [rails] mcon_left", extra=("--template", template))

    def test_layers_missing_li1(self):
        layers = self.folder / "layers.toml"
        layers.write_text((ROOT / "tech" / "layers.toml").read_text().replace("li1      = [67, 20]", ""))
        path = draw(self.folder, "slot2", slot(0.68, 2))
        self.assertRefused([path], "no [drawing] li1", extra=("--layers", layers))

    # ---- exceptions -----------------------------------------------------------------

    def exception(self, text):
        path = self.folder / "exceptions.toml"
        path.write_text(text)
        return path

    def test_exception_with_reason_passes(self):
        path = draw(self.folder, "slot1", slot(0.68, 1))
        entry = self.exception('[[exception]]\ncell = "slot1"\npair = "diff/li1"\nat = [0.96, 0.21]\n'
                               'reason = "test slot drawn with one cut"\n')
        output = self.assertPasses(path, exceptions=entry)
        self.assertIn("passes by exception: test slot drawn with one cut", output)

    def test_exception_matching_nothing_fails(self):
        path = draw(self.folder, "slot1", slot(0.68, 1))
        entry = self.exception('[[exception]]\ncell = "slot1"\npair = "diff/li1"\nat = [0.5, 0.21]\n'
                               'reason = "points at the gate"\n')
        code, output = self.check(path, exceptions=entry)
        self.assertEqual(code, 1, output)
        self.assertIn("exception slot1 diff/li1 at 0.500, 0.210 um matches no listed connection", output)
        self.assertIn("fewer than two cuts", output)

    def test_exception_on_passing_connection_fails(self):
        path = draw(self.folder, "slot2", slot(0.68, 2))
        entry = self.exception('[[exception]]\ncell = "slot2"\npair = "diff/li1"\nat = [1.14, 0.21]\n'
                               'reason = "left over"\n')
        code, output = self.check(path, exceptions=entry)
        self.assertEqual(code, 1, output)
        self.assertIn("matches no listed connection", output)

    def test_exception_without_reason_refused(self):
        path = draw(self.folder, "slot1", slot(0.68, 1))
        for text in ('[[exception]]\ncell = "slot1"\npair = "diff/li1"\nat = [0.96, 0.21]\n',
                     '[[exception]]\ncell = "slot1"\npair = "diff/li1"\nat = [0.96, 0.21]\nreason = "  "\n'):
            self.assertRefused([path], "exception 1: no reason", exceptions=self.exception(text))

    def test_exception_malformed_refused(self):
        path = draw(self.folder, "slot1", slot(0.68, 1))
        self.assertRefused([path], "pair 'diff/met1'", exceptions=self.exception(
            '[[exception]]\ncell = "slot1"\npair = "diff/met1"\nat = [0.96, 0.21]\nreason = "x"\n'))
        self.assertRefused([path], "unknown key where", exceptions=self.exception(
            '[[exception]]\ncell = "slot1"\npair = "diff/li1"\nwhere = [0.96, 0.21]\nreason = "x"\n'))
        self.assertRefused([path], "no exceptions file", exceptions=self.folder / "absent.toml")

    def test_library_exceptions_file_parses(self):
        CUTCOUNT.read_exceptions(ROOT / "tech" / "cut_exceptions.toml")

    # ---- limits -----------------------------------------------------------------------
    # Each pair is one grid step short of a second cut, then exactly long enough.

    def assertFits(self, name, shapes, pair, x, y, fit, **options):
        path = draw(self.folder, name, shapes, **options)
        self.assertEqual(connection_at(path, pair, x, y).fit, fit, f"{name} {options}")

    def test_limit_licon_to_gate(self):
        self.assertFits("slot_short", slot(0.675, 1), "diff/li1", 0.96, 0.21, 1)
        self.assertFits("slot_exact", slot(0.68, 1), "diff/li1", 0.96, 0.21, 2)

    def test_limit_mcon_met1_ends(self):
        self.assertFits("mcon_short", mcon_strip(0.705, 1), "li1/met1", 0.165, 0.105, 1)
        self.assertFits("mcon_exact", mcon_strip(0.71, 1), "li1/met1", 0.165, 0.105, 2)

    def test_limit_tap_ends(self):
        self.assertFits("tap_short", tap_strip(0.805, 1), "tap/li1", 0.225, 0.105, 1)
        self.assertFits("tap_exact", tap_strip(0.81, 1), "tap/li1", 0.225, 0.105, 2)

    def test_limit_via_ends(self):
        self.assertFits("via_short", via_strip(0.695, 1), "met1/met2", 0.18, 0.15, 1)
        self.assertFits("via_exact", via_strip(0.70, 1), "met1/met2", 0.18, 0.15, 2)

    def test_limit_poly_licon_to_diff(self):
        self.assertFits("pad_short", poly_pad(0.835, 1), "poly/li1", 0.185, 0.155, 1)
        self.assertFits("pad_exact", poly_pad(0.84, 1), "poly/li1", 0.185, 0.155, 2)

    def test_limit_poly_licon_to_psdm(self):
        self.assertFits("psdm_short", psdm_pad(0.755, 1), "poly/li1", 0.185, 0.155, 1)
        self.assertFits("psdm_exact", psdm_pad(0.76, 1), "poly/li1", 0.185, 0.155, 2)

    def test_limit_poly_licon_to_diff_corner(self):
        # 0.145 and 0.15 um to the corner are 0.2086 and 0.2121 um, across licon.14
        for mirror, flip in ((False, False), (True, False), (False, True), (True, True)):
            x, y = -0.5 if flip else 0.5, -0.15 if mirror else 0.15
            self.assertFits("corner_short", corner_pad(0.145, 1), "poly/li1", x, y, 2, mirror=mirror, flip=flip)
            self.assertFits("corner_exact", corner_pad(0.15, 1), "poly/li1", x, y, 3, mirror=mirror, flip=flip)

    def test_limit_stagger(self):
        # 5 nm lower, the third mcon stands 0.2086 um from the other two
        for swap in (False, True):
            x, y = (0.3, 0.445) if swap else (0.445, 0.3)
            self.assertFits("stagger_short", stagger(0.615, 2), "li1/met1", x, y, 2, swap=swap)
            self.assertFits("stagger_exact", stagger(0.62, 2), "li1/met1", x, y, 3, swap=swap)

    def test_limit_rail_mcon_in_window(self):
        shapes, texts = rail([(0.0, 3, False)], [0.155, 0.640, 1.115])
        path = draw(self.folder, "rail_step", shapes, texts)
        self.assertListed(path, "drawn   2  rail   3", "rail mcon off the site grid at x = 0.640 um")

    def test_limit_rail_window(self):
        shapes, _ = rail([(0.0, 2, False)], [0.635], li1_left=0.14)
        self.assertFits("rail_short", shapes, "li1/met1", 0.7, 0.0, 1)
        shapes, _ = rail([(0.0, 2, False)], [0.635], li1_left=0.135)
        self.assertFits("rail_exact", shapes, "li1/met1", 0.7, 0.0, 2)

    def test_packing_from_either_end(self):
        # The bottom row of this n-tap holds four cuts and the upper rows five,
        # so a packing that starts from the bottom finds 14 of the 15.
        for mirror in (False, True):
            path = draw(self.folder, "ntap", ntap(), mirror=mirror)
            item = connection_at(path, "tap/li1", 1.0, -0.7 if mirror else 0.7)
            self.assertEqual((item.cuts, item.fit), (15, 15), f"mirrored {mirror}")

    def test_packing_from_each_corner(self):
        # A packing that starts in the lower left takes two cuts in a lip and
        # ends with eight. Mirrored, the lips face the upper right instead.
        for mirror in (False, True):
            path = draw(self.folder, "lips", lips(), mirror=mirror, flip=mirror)
            item = connection_at(path, "li1/met1", -0.4 if mirror else 0.4, -0.4 if mirror else 0.4)
            self.assertEqual((item.cuts, item.fit), (9, 9), f"mirrored {mirror}")

    def test_packing_on_square_pitch(self):
        # On this li1 and met1 a square array holds nine mcons, and Euclidean
        # packings, whose rows start at uneven heights, hold eight.
        shapes = [(layer, *box) for layer in ("li1", "met1")
                  for box in ((0.01, 0.0, 0.55, 0.62), (0.0, 0.02, 1.03, 1.31))]
        path = draw(self.folder, "uneven", shapes + [cut("mcon", 0.5, 0.5, 0.17)])
        self.assertEqual(connection_at(path, "li1/met1", 0.585, 0.585).fit, 9)

    # ---- report and working folder ----------------------------------------------------

    def test_report_holds_the_same_text(self):
        path = draw(self.folder, "slot1", slot(0.68, 1))
        report = self.folder / "out" / "cutcount.txt"
        code, output = self.check(path, extra=("--report", report))
        self.assertEqual(code, 1, output)
        self.assertTrue(report.read_text().startswith(output))

    def test_runs_from_a_copy_of_the_repository(self):
        copy = self.folder / "copy"
        (copy / "scripts").mkdir(parents=True)
        shutil.copy(SCRIPT, copy / "scripts")
        shutil.copy(ROOT / "scripts" / "rule_table.py", copy / "scripts")
        shutil.copytree(ROOT / "tech", copy / "tech")
        (copy / "tech" / "cut_exceptions.toml").write_text("# no entries\n")
        path = draw(self.folder, "slot2", slot(0.68, 2))
        result = subprocess.run([sys.executable, "scripts/cutcount.py", str(path)],
                                capture_output=True, text=True, cwd=copy)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

        (copy / "scripts" / "rule_table.py").unlink()
        result = subprocess.run([sys.executable, "scripts/cutcount.py", str(path)],
                                capture_output=True, text=True, cwd=copy)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("rule_table.py cannot be imported", result.stdout)

    # ---- library and Magic ----------------------------------------------------------

    def test_inv_1_worked_fit(self):
        self.assertTrue(INV_1.is_file(), f"{INV_1} is missing (make cells)")
        item = connection_at(INV_1, "diff/li1", 0.64, 2.6)
        self.assertEqual(item.fit, HAND_FIT_INV_1)
        self.assertEqual(item.cuts, 4)

    def test_magic_pfet_one_cut_contacts(self):
        kit = os.environ.get("PDK_ROOT")
        self.assertTrue(kit, "PDK_ROOT is not set")
        rc = pathlib.Path(kit) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
        self.assertTrue(shutil.which("magic"), "magic is not on PATH")
        self.assertTrue(rc.is_file(), f"{rc} is missing")

        gds = self.folder / "magic_pfet_g5v0d10v5.gds"
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(MAGIC)],
                                capture_output=True, text=True, cwd=ROOT, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, MAGIC_PFET_GDS=str(gds)))
        self.assertEqual(result.returncode, 0, result.stdout[-2000:] + result.stderr)
        self.assertTrue(gds.is_file(), result.stderr)

        code, output = self.check(gds)
        self.assertEqual(code, 1, output)
        contacts = [line for line in output.splitlines() if " diff/li1 " in line]
        self.assertEqual(len(contacts), 4, output)
        for line in contacts:
            self.assertRegex(line, r"drawn +1 +fit +0 +fewer than two cuts$")
        self.assertEqual(output.splitlines()[-1], "cutcount: FAIL, 20 of 21 connections listed in 1 layouts")


if __name__ == "__main__":
    started = time.monotonic()
    result = unittest.main(verbosity=2, exit=False).result
    print(f"test_cutcount: {time.monotonic() - started:.1f} s")
    sys.exit(0 if result.wasSuccessful() else 1)
