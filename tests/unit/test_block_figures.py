#!/usr/bin/env python3
# ==============================================================================
# test_block_figures.py   block figures on a hand-written routed DEF
# ==============================================================================
# Run from anywhere with: python3 tests/unit/test_block_figures.py
#
# Hand figures of the DEF below, at 1000 dbu per um:
#
#   die     12.00 x 10.00                                      120.00   um2
#   core    2 rows x 20 sites x 0.48 x 4.07                     78.144  um2
#   cells   2 inv_1 x 1.92 x 4.07 + 1 nand2_1 x 2.40 x 4.07     25.3968 um2
#   utilisation 25.3968 / 78.144                                32.5 %
#
#   net   layer  run                        um     via
#   n1    met1   x 2400 to 5200 at y 2000   2.80   M1M2_PR, one cut in the tech LEF
#         met2   y 2000 to 4500 at x 5200   2.50
#   VGND  met1   x 1200 to 10800 at y 1000  9.60   via_1x4, ROWCOL 1 4 in VIAS
#         met2   y 1000 to 9140 at x 6000   8.14
#
# Signal wire is 5.30 um with 1 single-cut via, supply wire 17.74 um with
# 1 multi-cut via. The router's log ends on 5 um and 1 via, 0.3 um from the DEF.
# Both are written to a temporary folder, as the repository ignores *.def and
# *.log files.

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT   = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "block_figures.py"
CASES  = ROOT / "tests" / "cases" / "block" / "figures"
sys.path.insert(0, str(SCRIPT.parent))

import block_figures  # noqa: E402

TECH_LEF  = CASES / "tech.lef"
CELLS_LEF = CASES / "cells.lef"
KIT_LEF   = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
            "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

DIE_UM2     = 120.0
CORE_UM2    = 78.144
CELL_UM2    = 25.3968
SIGNAL_UM   = {"met1": 2.8, "met2": 2.5}
SUPPLY_UM   = {"met1": 9.6, "met2": 8.14}

SUMMARY = "Total wire length = {length} um.\nTotal number of vias = {vias}.\n"

DEF = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN hand ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12000 10000 ) ;
ROW ROW_0 avid_hv 1200 1000 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 avid_hv 1200 5070 FS DO 20 BY 1 STEP 480 0 ;
VIAS 1 ;
    - via_1x4 + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170  + ENCLOSURE 85 165 55 85  + ROWCOL 1 4  ;
END VIAS
COMPONENTS 3 ;
    - u1 inv_1 + PLACED ( 1200 1000 ) N ;
    - u2 inv_1 + PLACED ( 5040 1000 ) N ;
    - u3 nand2_1 + PLACED ( 1200 5070 ) FS ;
END COMPONENTS
SPECIALNETS 1 ;
    - VGND ( * VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 1200 1000 ) ( 10800 1000 )
      NEW met2 1600 + SHAPE STRIPE ( 6000 1000 ) ( 6000 9140 )
      NEW met1 0 + SHAPE STRIPE ( 6000 1000 ) via_1x4 ;
END SPECIALNETS
NETS 1 ;
    - n1 ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED met1 ( 2400 2000 ) ( 5200 * ) M1M2_PR
      NEW met2 ( 5200 2000 ) ( * 4500 ) ;
END NETS
END DESIGN
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
Total wire length = 7 um.
Total wire length on LAYER li1 = 0 um.
Total wire length on LAYER met1 = 4 um.
Total wire length on LAYER met2 = 3 um.
Total number of vias = 3.
[INFO DRT-0198] Complete detail routing.
Total wire length = 5 um.
Total wire length on LAYER li1 = 0 um.
Total wire length on LAYER met1 = 3 um.
Total wire length on LAYER met2 = 2 um.
Total number of vias = 1.
"""


# ==============================================================================
# Helpers
# ==============================================================================

def run_script(def_path, router_log, tech_lef=TECH_LEF, lefs=(CELLS_LEF,)):
    result = subprocess.run([sys.executable, str(SCRIPT), "--def", str(def_path), "--tech-lef",
                             str(tech_lef), "--lef", *map(str, lefs), "--router-log", str(router_log)],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def signal(length_um, vias):
    return {"signal": {"length_um": {"met1": length_um}, "single": vias, "multiple": 0}}


class Case(unittest.TestCase):
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = pathlib.Path(temporary.name)
        self.def_path = self.write("block.def", DEF)
        self.route_log = self.write("route.log", ROUTE_LOG)

    def write(self, name, content):
        path = self.folder / name
        path.write_text(content)
        return path

    def edited_def(self, old, new):
        self.assertEqual(DEF.count(old), 1, f"{old!r} is not in the DEF once")
        return self.write("edited.def", DEF.replace(old, new))

    def run_script(self, def_path=None, router_log=None, **lefs):
        return run_script(def_path or self.def_path, router_log or self.route_log, **lefs)

    def log(self, length, vias):
        return self.write("route.log", SUMMARY.format(length=length, vias=vias))

    def assertExit(self, result, status, *words):
        code, output = result
        self.assertEqual(code, status, output)
        for word in words:
            self.assertIn(str(word), output)


# ==============================================================================
# Tests
# ==============================================================================

class HandFigures(Case):

    def test_areas(self):
        result = block_figures.figures(self.def_path, TECH_LEF, [CELLS_LEF])
        self.assertEqual(result["cells"], {"inv_1": 2, "nand2_1": 1})
        self.assertAlmostEqual(result["die_um2"], DIE_UM2, places=9)
        self.assertAlmostEqual(result["core_um2"], CORE_UM2, places=9)
        self.assertAlmostEqual(result["cell_um2"], CELL_UM2, places=9)

    def test_wires_and_vias(self):
        result = block_figures.figures(self.def_path, TECH_LEF, [CELLS_LEF])
        for kind, lengths, single, multiple in (("signal", SIGNAL_UM, 1, 0),
                                                ("supply", SUPPLY_UM, 0, 1)):
            with self.subTest(kind=kind):
                wires = result[kind]
                self.assertEqual(sorted(wires["length_um"]), sorted(lengths))
                for layer, length in lengths.items():
                    self.assertAlmostEqual(wires["length_um"][layer], length, places=9)
                self.assertEqual((wires["single"], wires["multiple"]), (single, multiple))

    def test_script_prints_hand_figures(self):
        code, output = self.run_script()
        self.assertEqual(code, 0, output)
        lines = output.splitlines()
        for line in ("cells                 2 inv_1, 1 nand2_1",
                     "die area              120.00 um2",
                     "core area             78.14 um2",
                     "cell area             25.40 um2",
                     "utilisation           32.5 %",
                     "signal wire (um)      5.3 (met1 2.8, met2 2.5)",
                     "signal vias           1 single-cut, 0 multi-cut",
                     "supply wire (um)      17.7 (met1 9.6, met2 8.1)",
                     "supply vias           0 single-cut, 1 multi-cut",
                     "router's summary      5 um and 1 vias against 5.3 um and 1 vias here   pass"):
            self.assertIn(line, lines)

    def test_fixed_vias_of_tech_lef_are_counted_by_cut(self):
        text = TECH_LEF.read_text()
        cut_layers = {name for name, kind in block_figures.lef_layers(text).items() if kind == "CUT"}
        self.assertEqual(cut_layers, {"mcon", "via"})
        self.assertEqual(block_figures.lef_via_cuts(text, cut_layers), {"L1M1_PR": 1, "M1M2_PR": 1})

    @unittest.skipUnless(KIT_LEF.exists(), "the kit's technology LEF is not installed")
    def test_kit_vias_have_one_cut(self):
        text = KIT_LEF.read_text()
        cut_layers = {name for name, kind in block_figures.lef_layers(text).items() if kind == "CUT"}
        self.assertEqual(cut_layers, {"licon", "mcon", "via", "via2", "via3", "via4"})
        cuts = block_figures.lef_via_cuts(text, cut_layers)
        for name in ("L1M1_PR_MR", "M1M2_PR", "M2M3_PR", "M3M4_PR", "M4M5_PR"):
            self.assertEqual(cuts[name], 1, name)

    def test_router_style_routing_is_read(self):
        # a wire end with an extension, a patch and a via on li1, as detailed routing writes them
        statement = ("- _0_ ( flag_13 A ) ( flag_0 Y ) + USE SIGNAL\n"
                     "  + ROUTED met1 ( 24240 11285 ) ( 27120 * 0 )\n"
                     "  NEW met1 ( 11760 10175 ) RECT ( -70 -85 70 85 )\n"
                     "  NEW li1 ( 11760 10545 ) L1M1_PR_MR")
        lengths, vias = block_figures.routes(statement, "net")
        self.assertEqual(dict(lengths), {"met1": 2880})
        self.assertEqual(vias, ["L1M1_PR_MR"])

    def test_generated_via_without_rowcol_has_one_cut(self):
        # OpenROAD leaves out ROWCOL for a 1 x 1 array, as the DEF default is one row and one column
        path = self.edited_def(" + ROWCOL 1 4  ;", " ;")
        result = block_figures.figures(path, TECH_LEF, [CELLS_LEF])
        self.assertEqual((result["supply"]["single"], result["supply"]["multiple"]), (1, 0))


class RouterSummary(Case):

    # ---- bounds ---------------------------------------------------------------

    def test_wire_one_um_off_passes_below_100_um(self):
        for length in (51.0, 49.0):
            with self.subTest(length=length):
                self.assertTrue(block_figures.agrees(signal(length, 4), (50.0, 4))[2])

    def test_wire_just_past_one_um_fails_below_100_um(self):
        for length in (51.001, 48.999):
            with self.subTest(length=length):
                self.assertFalse(block_figures.agrees(signal(length, 4), (50.0, 4))[2])

    def test_wire_one_percent_off_passes_above_100_um(self):
        for length in (303.0, 297.0):
            with self.subTest(length=length):
                self.assertTrue(block_figures.agrees(signal(length, 4), (300.0, 4))[2])

    def test_wire_just_past_one_percent_fails_above_100_um(self):
        for length in (303.001, 296.999):
            with self.subTest(length=length):
                self.assertFalse(block_figures.agrees(signal(length, 4), (300.0, 4))[2])

    def test_via_count_one_off_fails(self):
        for vias in (3, 5):
            with self.subTest(vias=vias):
                self.assertFalse(block_figures.agrees(signal(300.0, vias), (300.0, 4))[2])

    def test_multi_cut_vias_count_once_each(self):
        result = {"signal": {"length_um": {"met1": 300.0}, "single": 3, "multiple": 1}}
        self.assertEqual(block_figures.agrees(result, (300.0, 4)), (300.0, 4, True))

    def test_script_exit_follows_summary(self):
        self.assertExit(self.run_script(router_log=self.log(6, 1)), 0, "6 um and 1 vias", "pass")
        self.assertExit(self.run_script(router_log=self.log(4, 1)), 1, "4 um and 1 vias", "FAIL")
        self.assertExit(self.run_script(router_log=self.log(5, 2)), 1, "5 um and 2 vias", "FAIL")
        self.assertExit(self.run_script(router_log=self.log(5, 0)), 1, "5 um and 0 vias", "FAIL")

    # ---- last summary ---------------------------------------------------------

    def test_last_summary_is_taken(self):
        self.assertEqual(block_figures.router_totals(self.route_log), (5.0, 1))
        path = self.write("reversed.log", SUMMARY.format(length=5, vias=1) +
                          SUMMARY.format(length=7, vias=3))
        self.assertEqual(block_figures.router_totals(path), (7.0, 3))
        self.assertExit(self.run_script(router_log=path), 1, "7 um and 3 vias", "FAIL")


class Unreadable(Case):

    def test_missing_def_fails(self):
        path = self.folder / "absent.def"
        self.assertExit(self.run_script(def_path=path), 2, path, "cannot be read")

    def test_missing_router_log_fails(self):
        path = self.folder / "absent.log"
        self.assertExit(self.run_script(router_log=path), 2, path, "cannot be read")

    def test_router_log_without_summary_fails(self):
        for name, content in (("empty.log", "[INFO DRT-0198] Complete detail routing.\n"),
                              ("wire.log", "Total wire length = 5 um.\n"),
                              ("vias.log", "Total number of vias = 1.\n")):
            with self.subTest(log=name):
                path = self.write(name, content)
                self.assertExit(self.run_script(router_log=path), 2, path, "holds no router summary")

    def test_stray_token_in_routed_net_fails(self):
        path = self.edited_def("( 5200 * ) M1M2_PR", "( 5200 * ) 4%5 M1M2_PR")
        self.assertExit(self.run_script(def_path=path), 2, path, "'4%5' in a routed net is not understood")

    def test_garbled_coordinate_fails(self):
        path = self.edited_def("( 5200 * ) M1M2_PR", "( 52O0 * ) M1M2_PR")
        self.assertExit(self.run_script(def_path=path), 2, path)

    def test_wire_starting_at_star_fails(self):
        path = self.edited_def("ROUTED met1 ( 2400 2000 )", "ROUTED met1 ( * 2000 )")
        self.assertExit(self.run_script(def_path=path), 2, path)

    def test_unclosed_point_fails(self):
        path = self.edited_def("( * 4500 ) ;", "( * 4500 ;")
        self.assertExit(self.run_script(def_path=path), 2, path)

    def test_diagonal_wire_fails(self):
        path = self.edited_def("( 5200 * ) M1M2_PR", "( 5200 2400 ) M1M2_PR")
        self.assertExit(self.run_script(def_path=path), 2, path, "diagonal wire to ( 5200 2400 ) on met1")

    def test_unknown_via_fails(self):
        path = self.edited_def("M1M2_PR\n", "M1M2_PR_X\n")
        self.assertExit(self.run_script(def_path=path), 2, path, "via M1M2_PR_X is defined in neither")

    def test_components_count_mismatch_fails(self):
        for count in (2, 4):
            with self.subTest(count=count):
                path = self.edited_def("COMPONENTS 3 ;", f"COMPONENTS {count} ;")
                self.assertExit(self.run_script(def_path=path), 2, path,
                                f"COMPONENTS says {count}, 3 are listed")

    def test_cell_without_lef_size_fails(self):
        path = self.edited_def("nand2_1 + PLACED", "nor2_1 + PLACED")
        self.assertExit(self.run_script(def_path=path), 2, path, "no LEF size for nor2_1")

    def test_site_without_lef_size_fails(self):
        self.assertExit(self.run_script(lefs=(TECH_LEF,)), 2, "site avid_hv has no size")


if __name__ == "__main__":
    unittest.main(verbosity=2)
