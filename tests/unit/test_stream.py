#!/usr/bin/env python3
# ==============================================================================
# test_stream.py    layer map and outline of the block's GDS stream
# ==============================================================================
# Run with the Python that has KLayout's module: $PYTHON_EXE tests/unit/test_stream.py
#
# The DEF below is 12.00 by 10.00 um at 1000 dbu per um, with one met1 and
# met2 wire and no cells. Its GDS must hold one box (0,0;12000,10000) on the
# kit's prBoundary, boundary = [235, 4] in tech/layers.toml. The DEF and GDS
# are written to a temporary folder, as the repository ignores both.

import pathlib
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest

import klayout.db as db

ROOT     = pathlib.Path(__file__).resolve().parents[2]
SCRIPT   = ROOT / "flow" / "adder4" / "stream.py"
LAYERS   = ROOT / "tech" / "layers.toml"
TECH_LEF = ROOT / "tests" / "cases" / "block" / "figures" / "tech.lef"
sys.path.insert(0, str(SCRIPT.parent))

import stream  # noqa: E402

OUTLINE = (235, 4)
DIE_BOX = "(0,0;12000,10000)"

DEF = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN hand ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12000 10000 ) ;
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER met2 ( -70 -70 ) ( 70 70 ) + PLACED ( 5200 9930 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) + USE SIGNAL
      + ROUTED met1 ( 2400 2000 ) ( 5200 * ) M1M2_PR
      NEW met2 ( 5200 2000 ) ( * 9930 ) ;
END NETS
END DESIGN
"""


# ==============================================================================
# Helpers
# ==============================================================================

class Case(unittest.TestCase):
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = pathlib.Path(temporary.name)
        self.def_path = self.write("hand.def", DEF)
        self.cell_gds = self.folder / "spare.gds"
        layout = db.Layout()
        layout.create_cell("spare").shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 480, 480))
        layout.write(str(self.cell_gds))

    def write(self, name, content):
        path = self.folder / name
        path.write_text(content)
        return path

    def layers_with(self, old, new):
        text = LAYERS.read_text()
        self.assertEqual(text.count(old), 1, f"{old!r} is not in {LAYERS} once")
        return self.write("layers.toml", text.replace(old, new))

    def run_script(self, layers=LAYERS, def_path=None):
        out = self.folder / "hand.gds"
        result = subprocess.run([sys.executable, str(SCRIPT), "--def", str(def_path or self.def_path),
                                 "--lef", str(TECH_LEF), "--gds", str(self.cell_gds), "--layers", str(layers),
                                 "--map", str(self.folder / "hand.map"), "--out", str(out)],
                                capture_output=True, text=True, cwd=ROOT)
        return result.returncode, result.stdout + result.stderr, out

    def outline_boxes(self, gds):
        layout = db.Layout()
        layout.read(str(gds))
        self.assertEqual(layout.dbu, 0.001)
        index = layout.find_layer(*OUTLINE)
        if index is None:
            return []
        return [str(shape.box) if shape.is_box() else str(shape) for shape in layout.top_cell().shapes(index).each()]


# ==============================================================================
# Tests
# ==============================================================================

class LayerMap(Case):

    def test_boundary_is_the_kits_pr_boundary(self):
        self.assertEqual(tomllib.loads(LAYERS.read_text())["drawing"]["boundary"], list(OUTLINE))

    def test_die_area_line(self):
        lines = stream.layer_map(LAYERS).splitlines()
        outline = [line for line in lines if line.startswith("DIEAREA")]
        self.assertEqual(len(outline), 1, lines)
        self.assertRegex(outline[0], r"^DIEAREA\s+ALL\s+235\s+4$")

    def test_die_area_follows_layers_toml(self):
        layers = self.layers_with("boundary = [235, 4]", "boundary = [236, 5]")
        self.assertIn("DIEAREA ALL                  236 5", stream.layer_map(layers).splitlines())

    # ---- garbled input --------------------------------------------------------

    def test_garbled_layers_fail(self):
        for name, old, new, words in (
                ("no boundary", "boundary = [235, 4]\n", "", "no [layer, datatype] for drawing.boundary"),
                ("one number", "boundary = [235, 4]", "boundary = [235]", "no [layer, datatype] for drawing.boundary"),
                ("text", "boundary = [235, 4]", 'boundary = ["prBoundary", 4]', "not two whole numbers"),
                ("negative", "boundary = [235, 4]", "boundary = [235, -4]", "not two whole numbers"),
                ("syntax", "boundary = [235, 4]", "boundary = [235, 4", "layers.toml")):
            with self.subTest(name=name):
                layers = self.layers_with(old, new)
                with self.assertRaises(stream.StreamError) as caught:
                    stream.layer_map(layers)
                self.assertIn(words, str(caught.exception))

    def test_missing_layers_fail(self):
        with self.assertRaises(stream.StreamError) as caught:
            stream.layer_map(self.folder / "absent.toml")
        self.assertIn("absent.toml", str(caught.exception))


class Outline(Case):

    def test_box_equals_die_area(self):
        code, output, gds = self.run_script()
        self.assertEqual(code, 0, output)
        self.assertEqual(self.outline_boxes(gds), [DIE_BOX])
        self.assertIn(f"outline {DIE_BOX} on 235/4", output)
        self.assertNotRegex(output, re.compile("no mapping", re.IGNORECASE))

    def test_box_follows_die_area_one_dbu_wider(self):
        def_path = self.write("wider.def", DEF.replace("( 12000 10000 )", "( 12001 10000 )"))
        code, output, gds = self.run_script(def_path=def_path)
        self.assertEqual(code, 0, output)
        self.assertEqual(self.outline_boxes(gds), ["(0,0;12001,10000)"])

    def test_map_without_die_area_is_refused(self):
        map_path = self.write("hand.map", "".join(line + "\n" for line in stream.layer_map(LAYERS).splitlines()
                                                  if not line.startswith("DIEAREA")))
        out = self.folder / "hand.gds"
        with self.assertRaises(stream.StreamError) as caught:
            stream.stream(self.def_path, [TECH_LEF], [self.cell_gds], map_path, out, OUTLINE)
        self.assertIn("0 shapes on the outline layer 235/4", str(caught.exception))
        self.assertFalse(out.exists())

    def test_garbled_layers_stop_the_script(self):
        layers = self.layers_with("boundary = [235, 4]", "boundary = 235")
        code, output, gds = self.run_script(layers=layers)
        self.assertEqual(code, 1, output)
        self.assertIn("no [layer, datatype] for drawing.boundary", output)
        self.assertFalse(gds.exists())


if __name__ == "__main__":
    unittest.main(verbosity=2)
