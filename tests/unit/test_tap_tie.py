#!/usr/bin/env python3
# ==============================================================================
# test_tap_tie.py   tap tie check on the built tap and broken copies
# ==============================================================================
# Run from anywhere with: python3 tests/unit/test_tap_tie.py
# build/cells/tap.gds must be drawn first (make cells). A missing tap fails the
# test and is never skipped.
#
# Hand figures of the built tap, with the kit values of scripts/tap_tie.py.
# li1 runs from the edge of the licon row to the edge of the mcon row, at its
# mean width over that run.
#
#   tie  licon         mcon        li1                        total
#   VPB  185 / 15      9.3 / 5     12.8 * 0.705 / 1.667       12.33 + 1.86 +  5.41 =  19.6 ohm
#   VNB  585 / 3       9.3 / 5     12.8 * 1.055 / 1.291      195.00 + 1.86 + 10.46 = 207.3 ohm
#
# At 1 mA these are 19.6 mV and 207.3 mV against the 250 mV limit. One p-tap
# licon less gives 292.5 + 1.86 + 10.46 = 304.8 mV, the first step past it.

import pathlib
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT   = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "tap_tie.py"
TAP    = ROOT / "build" / "cells" / "tap.gds"

NWELL = (64, 20)
LICON = (66, 44)
MCON  = (67, 44)

HAND_OHM = {"VPB": 19.6, "VNB": 207.3}


# ==============================================================================
# Helpers
# ==============================================================================

def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def rows(output):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words and words[0] in ("VPB", "VNB"):
            found[words[0]] = words
    return found


def edited(folder, name, change):
    layout = db.Layout()
    layout.read(str(TAP))
    top = layout.top_cell()
    change(layout, top)
    path = pathlib.Path(folder) / name
    layout.write(str(path))
    return path


def cuts(layout, top, layer):
    index = layout.find_layer(*layer)
    return index, sorted(top.shapes(index).each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom))


def in_nwell(layout, top, shape):
    well = db.Region(top.shapes(layout.find_layer(*NWELL)))
    return not db.Region(shape.bbox()).inside(well).is_empty()


# ==============================================================================
# Cases
# ==============================================================================

class TapTie(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if not TAP.exists():
            raise AssertionError(f"{TAP} is missing; draw it with make cells")
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def assertFails(self, path, says, status=1):
        code, output = run(path)
        self.assertEqual(code, status, output)
        self.assertIn(says, output)
        return output

    # ---- built tap ------------------------------------------------------------

    def test_built_tap_passes(self):
        code, output = run(TAP)
        self.assertEqual(code, 0, output)
        self.assertIn("tap_tie: PASS", output)

        found = rows(output)
        self.assertEqual(found["VPB"][3:5], ["15", "5"], output)
        self.assertEqual(found["VNB"][3:5], ["3", "5"], output)

    def test_resistance_matches_hand_figures(self):
        found = rows(run(TAP)[1])
        for port, ohm in HAND_OHM.items():
            self.assertAlmostEqual(float(found[port][6]), ohm, delta=0.05 * ohm, msg=port)

    # ---- missing tie ----------------------------------------------------------

    def test_ntap_without_licons_fails(self):
        def change(layout, top):
            index, shapes = cuts(layout, top, LICON)
            for shape in shapes:
                if in_nwell(layout, top, shape):
                    top.shapes(index).erase(shape)

        path = edited(self.folder.name, "no_ntap_licon.gds", change)
        output = self.assertFails(path, "no path from the n-tap to VPWR")
        self.assertIn("FAIL VPB", output)

    # ---- cut count ------------------------------------------------------------

    def keep_ptap_mcons(self, keep):
        def change(layout, top):
            index, shapes = cuts(layout, top, MCON)
            bottom = [shape for shape in shapes if shape.bbox().top < top.bbox().center().y]
            for shape in bottom[keep:]:
                top.shapes(index).erase(shape)

        return edited(self.folder.name, f"ptap_mcon_{keep}.gds", change)

    def test_two_ptap_mcons_pass(self):
        code, output = run(self.keep_ptap_mcons(2))
        self.assertEqual(code, 0, output)
        self.assertEqual(rows(output)["VNB"][4], "2", output)

    def test_one_ptap_mcon_fails(self):
        output = self.assertFails(self.keep_ptap_mcons(1), "1 mcon in series, at least 2 needed")
        self.assertNotIn("drop", rows(output)["VNB"][-1])

    # ---- drop -----------------------------------------------------------------

    def test_ptap_with_one_licon_less_fails_on_drop(self):
        def change(layout, top):
            index, shapes = cuts(layout, top, LICON)
            outside = [shape for shape in shapes if not in_nwell(layout, top, shape)]
            top.shapes(index).erase(outside[1])

        path = edited(self.folder.name, "ptap_licon_2.gds", change)
        output = self.assertFails(path, "drop 304.")
        self.assertEqual(rows(output)["VNB"][3], "2", output)
        self.assertIn("over 250 mV", output)

    # ---- unreadable input -----------------------------------------------------

    def test_missing_file_fails(self):
        self.assertFails(pathlib.Path(self.folder.name) / "absent.gds", "cannot be read", status=2)

    def test_text_file_fails(self):
        path = pathlib.Path(self.folder.name) / "text.gds"
        path.write_text("HEADER 600\nthis is no stream file\n")
        self.assertFails(path, "cannot be read", status=2)

    def test_truncated_file_fails(self):
        path = pathlib.Path(self.folder.name) / "truncated.gds"
        path.write_bytes(TAP.read_bytes()[:300])
        self.assertFails(path, "cannot be read", status=2)


if __name__ == "__main__":
    unittest.main(verbosity=2)
