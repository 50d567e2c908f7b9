#!/usr/bin/env python3
# ==============================================================================
# test_liberty_to_verilog.py   Verilog models and specify check
# ==============================================================================

import itertools
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest

ROOT      = pathlib.Path(__file__).resolve().parents[2]
GENERATOR = ROOT / "scripts" / "liberty_to_verilog.py"
CHECKER   = ROOT / "scripts" / "check_specify.py"
FIXTURES  = ROOT / "tests" / "cases" / "liberty"
LIBERTY   = FIXTURES / "fixture.lib"
SUPPLIES  = ["VGND", "VNB", "VPB", "VPWR"]

# Entry (4, 4) of cell_rise and cell_fall in the fixture, in ns
DELAYS = {
    ("inv_1",   "A",   "Y"):    (1.144,  1.244),
    ("nand2_1", "A",   "Y"):    (2.144,  2.244),
    ("nand2_1", "B",   "Y"):    (3.144,  3.244),
    ("aoi21_1", "A1",  "Y"):    (4.144,  4.244),
    ("aoi21_1", "A2",  "Y"):    (5.144,  5.244),
    ("aoi21_1", "B1",  "Y"):    (6.144,  6.244),
    ("fa_1",    "A",   "COUT"): (7.144,  7.244),
    ("fa_1",    "B",   "COUT"): (8.144,  8.244),
    ("fa_1",    "CIN", "COUT"): (9.144,  9.244),
    ("fa_1",    "A",   "SUM"):  (10.144, 10.244),
    ("fa_1",    "B",   "SUM"):  (11.144, 11.244),
    ("fa_1",    "CIN", "SUM"):  (13.144, 12.244),
}

FUNCTIONS = {
    ("inv_1",   "Y"):    lambda pins: not pins["A"],
    ("nand2_1", "Y"):    lambda pins: not (pins["A"] and pins["B"]),
    ("aoi21_1", "Y"):    lambda pins: not ((pins["A1"] and pins["A2"]) or pins["B1"]),
    ("fa_1",    "COUT"): lambda pins: pins["A"] + pins["B"] + pins["CIN"] >= 2,
    ("fa_1",    "SUM"):  lambda pins: (pins["A"] + pins["B"] + pins["CIN"]) % 2 == 1,
}

INPUTS = {
    "inv_1":   ["A"],
    "nand2_1": ["A", "B"],
    "aoi21_1": ["A1", "A2", "B1"],
    "fa_1":    ["A", "B", "CIN"],
    "tap":     [],
}


# ---- helpers ------------------------------------------------------------------

def run(script, *arguments):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)],
                          capture_output=True, text=True)


def generate(out, *liberty, cells=FIXTURES):
    return run(GENERATOR, "--cells", cells, "--out", out, *liberty)


def read_module(path):
    source = path.read_text()
    code = re.sub(r"//[^\n]*", "", source)
    header = re.search(r"module\s+(\w+)\s*\(([^)]*)\)\s*;", code)
    specify = re.search(r"\bspecify\b(.*?)\bendspecify\b", code, flags=re.S)
    return {
        "source":     source,
        "name":       header[1],
        "ports":      [port.strip() for port in header[2].split(",") if port.strip()],
        "directions": dict((name, kind) for kind, name in
                           re.findall(r"^\s*(input|output|inout)\s+wire\s+(\w+)\s*;", code, flags=re.M)),
        "assigns":    dict(re.findall(r"^\s*assign\s+(\w+)\s*=\s*(.*?)\s*;", code, flags=re.M)),
        "specify":    specify[1] if specify else None,
        "paths":      {(source_pin, target): (float(rise), float(fall)) for source_pin, target, rise, fall in
                       re.findall(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-\d.eE]+)\s*,\s*([-\d.eE]+)\s*\)",
                                  specify[1] if specify else "")},
    }


# Verilog and Python rank ~ & ^ | alike, so the expression is evaluated on
# integers and bit 0 is the result.
def evaluate(expression, values):
    expression = expression.replace("1'b0", "0").replace("1'b1", "1")
    if not re.fullmatch(r"[\w\s()~&|^]*", expression):
        raise ValueError(f"unexpected operator in {expression}")
    return eval(expression, {"__builtins__": {}}, {name: int(value) for name, value in values.items()}) & 1


def edited(text, old, new):
    if old not in text:
        raise AssertionError(f"fixture no longer holds {old!r}")
    return text.replace(old, new, 1)


# ---- generated models ---------------------------------------------------------

class Generated(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.out = pathlib.Path(cls.folder.name)
        cls.result = generate(cls.out, LIBERTY)
        cls.modules = {path.stem: read_module(path) for path in cls.out.glob("*.v")}

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_runs(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        self.assertEqual(sorted(self.modules), sorted(INPUTS))

    def test_delays(self):
        for (cell, source, target), (rise, fall) in DELAYS.items():
            with self.subTest(cell=cell, path=f"{source} => {target}"):
                written = self.modules[cell]["paths"][(source, target)]
                self.assertEqual(written[0], rise, "rise delay")
                self.assertEqual(written[1], fall, "fall delay")
        for cell, module in self.modules.items():
            wanted = {(source, target) for name, source, target in DELAYS if name == cell}
            self.assertEqual(set(module["paths"]), wanted, cell)

    def test_functions(self):
        for (cell, output), function in FUNCTIONS.items():
            expression = self.modules[cell]["assigns"][output]
            for bits in itertools.product((0, 1), repeat=len(INPUTS[cell])):
                values = dict(zip(INPUTS[cell], bits))
                with self.subTest(cell=cell, output=output, inputs=values):
                    self.assertEqual(evaluate(expression, values), int(function(values)), expression)
        for cell, module in self.modules.items():
            outputs = {output for name, output in FUNCTIONS if name == cell}
            self.assertEqual(set(module["assigns"]), outputs, cell)

    def test_port_order(self):
        for cell, module in self.modules.items():
            with self.subTest(cell=cell):
                with open(FIXTURES / f"{cell}.cell", "rb") as source:
                    pins = tomllib.load(source)["pins"]
                self.assertEqual(module["name"], cell)
                self.assertEqual(module["ports"], pins)
                for port in module["ports"]:
                    if port in SUPPLIES:
                        wanted = "inout"
                    elif port in INPUTS[cell]:
                        wanted = "input"
                    else:
                        wanted = "output"
                    self.assertEqual(module["directions"][port], wanted, port)

    def test_tap(self):
        tap = self.modules["tap"]
        self.assertEqual(tap["ports"], SUPPLIES)
        self.assertEqual(tap["directions"], {port: "inout" for port in SUPPLIES})
        self.assertEqual(tap["assigns"], {})
        self.assertIsNone(tap["specify"])

    def test_header(self):
        for cell, module in self.modules.items():
            with self.subTest(cell=cell):
                comments = " ".join(re.findall(r"//\s*(.*)", module["source"]))
                self.assertIn("scripts/liberty_to_verilog.py", comments)
                self.assertIn(str(LIBERTY), comments)
                self.assertIn("cell_rise and cell_fall at index 4 of 7", comments)
                self.assertIn("`timescale 1ns/1ps", module["source"])

    def test_check_specify_passes(self):
        result = run(CHECKER, "--verilog", self.out, LIBERTY)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(f"{len(DELAYS)} paths in {len(INPUTS)} cells match", result.stdout)


# ---- scratch folder -----------------------------------------------------------

class Scratch(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = pathlib.Path(self.folder.name)
        self.text = LIBERTY.read_text()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.work / name
        path.write_text(text)
        return path

    def assertFails(self, result, *names):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        for name in names:
            self.assertIn(str(name), result.stdout + result.stderr)


# ---- corners and operators ----------------------------------------------------

class Variants(Scratch):

    def test_first_liberty_gives_delays(self):
        slow = self.write("slow.lib", re.sub(r"\b(\d+)\.(\d{3})\b",
                                             lambda match: f"{int(match[1]) + 100}.{match[2]}", self.text))
        for order, offset in (((LIBERTY, slow), 0), ((slow, LIBERTY), 100)):
            out = self.work / f"out_{offset}"
            result = generate(out, *order)
            self.assertEqual(result.returncode, 0, result.stderr)
            rise, fall = read_module(out / "inv_1.v")["paths"][("A", "Y")]
            self.assertAlmostEqual(rise, 1.144 + offset, places=9)
            self.assertAlmostEqual(fall, 1.244 + offset, places=9)

    def test_corner_with_other_function_fails(self):
        other = self.write("other.lib", edited(self.text, '"(A^B)^CIN"', '"A^B"'))
        self.assertFails(generate(self.work / "out", LIBERTY, other), other, "function of SUM")

    def test_other_operators(self):
        text = edited(self.text, '"!A"', "\"A'\"")
        text = edited(text, '"(A&B)|(CIN&(A|B))"', '"A*B+CIN*(A+B)"')
        result = generate(self.work / "out", self.write("operators.lib", text))
        self.assertEqual(result.returncode, 0, result.stderr)
        inverter = read_module(self.work / "out" / "inv_1.v")["assigns"]["Y"]
        carry = read_module(self.work / "out" / "fa_1.v")["assigns"]["COUT"]
        for bits in itertools.product((0, 1), repeat=3):
            values = dict(zip(INPUTS["fa_1"], bits))
            self.assertEqual(evaluate(inverter, {"A": bits[0]}), 1 - bits[0])
            self.assertEqual(evaluate(carry, values), int(FUNCTIONS[("fa_1", "COUT")](values)))

    def test_picoseconds(self):
        path = self.write("ps.lib", edited(self.text, 'time_unit : "1ns"', 'time_unit : "1ps"'))
        result = generate(self.work / "out", path)
        self.assertEqual(result.returncode, 0, result.stderr)
        rise, fall = read_module(self.work / "out" / "fa_1.v")["paths"][("CIN", "SUM")]
        self.assertAlmostEqual(rise, 0.013144, places=12)
        self.assertAlmostEqual(fall, 0.012244, places=12)


# ---- generator failures -------------------------------------------------------

class GeneratorFailures(Scratch):

    def test_missing_liberty(self):
        missing = self.work / "absent.lib"
        self.assertFails(generate(self.work / "out", missing), missing)

    def test_garbled_liberty(self):
        garbled = self.write("garbled.lib", self.text[: len(self.text) // 2])
        self.assertFails(generate(self.work / "out", garbled), garbled)
        junk = self.write("junk.lib", "library (avid) { cell (inv_1) { pin (A) { direction input ; } \n")
        self.assertFails(generate(self.work / "out", junk), junk)
        self.assertFails(generate(self.work / "out", LIBERTY, garbled), garbled)
        self.assertFalse((self.work / "out").exists())

    def test_untranslatable_function(self):
        path = self.write("function.lib", edited(self.text, '"!(A&B)"', '"!(A%B)"'))
        self.assertFails(generate(self.work / "out", path), path, "nand2_1", "!(A%B)")

    def test_missing_cell_file(self):
        cells = self.work / "cells"
        shutil.copytree(FIXTURES, cells)
        (cells / "fa_1.cell").unlink()
        self.assertFails(generate(self.work / "out", LIBERTY, cells=cells), cells / "fa_1.cell")

    def test_table_without_middle(self):
        values = re.search(r'cell_rise \("delay_template_7x7"\) \{.*?values \((.*?)\);', self.text, flags=re.S)
        rows = values[1].split("\\\n")[:3]
        text = self.text[: values.start(1)] + "\\\n".join(rows).rstrip(", ") + self.text[values.end(1):]
        path = self.write("short.lib", text)
        self.assertFails(generate(self.work / "out", path), path, "inv_1", "cell_rise", "middle entry")

    def test_unknown_pin_in_cell_file(self):
        cells = self.work / "cells"
        shutil.copytree(FIXTURES, cells)
        cell = cells / "inv_1.cell"
        cell.write_text(edited(cell.read_text(), '"Y"]', '"Y", "Z"]'))
        self.assertFails(generate(self.work / "out", LIBERTY, cells=cells), cell)


# ---- check_specify failures ---------------------------------------------------

class CheckerFailures(Scratch):

    def setUp(self):
        super().setUp()
        self.out = self.work / "verilog"
        result = generate(self.out, LIBERTY)
        self.assertEqual(result.returncode, 0, result.stderr)

    def check(self, liberty=LIBERTY):
        return run(CHECKER, "--verilog", self.out, liberty)

    def alter(self, cell, old, new):
        path = self.out / f"{cell}.v"
        path.write_text(edited(path.read_text(), old, new))
        return path

    def test_swapped_edges(self):
        path = self.alter("fa_1", "(13.144, 12.244)", "(12.244, 13.144)")
        self.assertFails(self.check(), path, "(CIN => SUM) rise")

    def test_neighbouring_entry(self):
        path = self.alter("inv_1", "(1.144, 1.244)", "(1.155, 1.244)")
        self.assertFails(self.check(), path, "(A => Y) rise")

    def test_missing_path(self):
        path = self.alter("aoi21_1", "(B1 => Y) = (6.144, 6.244);", "")
        self.assertFails(self.check(), path, "(B1 => Y) is missing")

    def test_missing_model(self):
        path = self.out / "nand2_1.v"
        path.unlink()
        self.assertFails(self.check(), path)

    def test_truncated_model(self):
        path = self.out / "nand2_1.v"
        path.write_text(path.read_text()[:600])
        self.assertFails(self.check(), path, "no complete module")

    def test_garbled_path(self):
        path = self.alter("fa_1", "(A => SUM)", "(A =>> SUM)")
        self.assertFails(self.check(), path, "unreadable specify statement")

    def test_missing_liberty_for_check(self):
        missing = self.work / "absent.lib"
        self.assertFails(self.check(missing), missing)

    def test_garbled_liberty_for_check(self):
        garbled = self.write("garbled.lib", self.text[: len(self.text) // 2])
        self.assertFails(self.check(garbled), garbled)


if __name__ == "__main__":
    unittest.main()
