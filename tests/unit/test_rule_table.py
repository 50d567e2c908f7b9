#!/usr/bin/env python3
# ==============================================================================
# test_rule_table.py  drawn values read from the rule table
# ==============================================================================
# Run with python3 or $PYTHON_EXE: python3 tests/unit/test_rule_table.py

import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import rule_table  # noqa: E402

TABLE = (ROOT / "tech" / "rules.toml").read_text()


def row(name, kind="spacing", kit="0.17", margin="0.02", extra=""):
    return f'\n[[rule]]\nname = "{name}"\nkind = "{kind}"\nkit = {kit}\nmargin = {margin}\n{extra}\n'


class Table(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def load(self, text):
        path = pathlib.Path(self.folder.name) / "rules.toml"
        path.write_text(text)
        return rule_table.load(path)

    def refused(self, text, words):
        with self.assertRaises(rule_table.RuleTableError) as caught:
            self.load(text)
        self.assertIn(words, str(caught.exception))

    # ---- drawn values ---------------------------------------------------------

    def test_kit_plus_margin(self):
        rules = rule_table.load(ROOT / "tech" / "rules.toml")
        self.assertEqual(rule_table.drawn_nm(rules, "li.3"), 190)
        self.assertEqual(rule_table.drawn_nm(rules, "licon.11"), 75)
        self.assertEqual(rule_table.drawn_nm(rules, "licon.1"), 170)

    def test_sum_of_where_larger(self):
        rules = rule_table.load(ROOT / "tech" / "rules.toml")
        self.assertEqual(rule_table.drawn_nm(rules, "hvdifftap.15b"), 410)
        self.assertEqual(rule_table.drawn_nm(rules, "hvdifftap.20+17"), 800)
        self.assertEqual(rule_table.drawn_nm(rules, "difftap.3"), 295)

    # kit + margin above the sum, and one step below it
    def test_larger_of_both_in_either_order(self):
        parts = row("a", kit="0.10") + row("b", kit="0.10")
        above = self.load(parts + row("c", kit="0.25", extra='sum_of = ["a", "b"]'))
        self.assertEqual(rule_table.drawn_nm(above, "c"), 270)
        below = self.load(parts + row("c", kit="0.215", extra='sum_of = ["a", "b"]'))
        self.assertEqual(rule_table.drawn_nm(below, "c"), 240)

    def test_area(self):
        rules = rule_table.load(ROOT / "tech" / "rules.toml")
        self.assertEqual(float(rule_table.area_um2(rules, "li.6")), 0.0561)
        with self.assertRaises(rule_table.RuleTableError):
            rule_table.drawn_nm(rules, "li.6")
        with self.assertRaises(rule_table.RuleTableError):
            rule_table.area_um2(rules, "li.3")

    # ---- refusals ---------------------------------------------------------------

    def test_missing_file(self):
        with self.assertRaises(rule_table.RuleTableError):
            rule_table.load(pathlib.Path(self.folder.name) / "none.toml")

    def test_garbled_file(self):
        self.refused("[[rule]\nname = ", "rules.toml")

    def test_binary_file(self):
        path = pathlib.Path(self.folder.name) / "rules.toml"
        path.write_bytes(b"\xff\xfe\x00[[rule]]")
        with self.assertRaises(rule_table.RuleTableError):
            rule_table.load(path)

    def test_no_rows(self):
        self.refused('kit = "sky130"\n', "no [[rule]] rows")

    def test_row_twice(self):
        self.refused(row("a") + row("a"), "listed twice")

    def test_unknown_kind(self):
        self.refused(row("a", kind="slope"), "kind")

    def test_negative_margin(self):
        self.refused(row("a", margin="-0.02"), "margin")

    def test_sum_of_unknown_row(self):
        self.refused(row("a") + row("c", extra='sum_of = ["a", "nokit.1"]'), "nokit.1")

    def test_sum_of_one_row(self):
        self.refused(row("a") + row("c", extra='sum_of = ["a"]'), "two or more")

    def test_sum_of_area_row(self):
        self.refused(row("a") + row("s", kind="area", kit="0.0561", margin="0")
                     + row("c", extra='sum_of = ["a", "s"]'), "s, which is no plain length")

    def test_sum_of_nested(self):
        self.refused(row("a") + row("b") + row("c", extra='sum_of = ["a", "b"]')
                     + row("d", extra='sum_of = ["a", "c"]'), "c, which is no plain length")


if __name__ == "__main__":
    unittest.main()
