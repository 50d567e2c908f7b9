#!/usr/bin/env python3
# ==============================================================================
# test_check_table_points.py   table points against a stand-in ngspice
# ==============================================================================
# Run from anywhere with: build/venv/bin/python tests/unit/test_check_table_points.py
# The Liberty, netlist and corner library are small ones written to a
# temporary folder, and a stand-in for ngspice on PATH prints the measures
# that a JSON file gives for the names in its deck.
#
# Hand figures of aoi21_1, B1 to Y at 0.5 ns and 0.05 pF, cell_rise held as
# 0.5000 ns in the Liberty. The bound is the larger of 5 % of the ngspice
# figure and 2 ps, so above 40 ps the 5 % governs:
#
#   ngspice (ps)   allowed (ps)   liberty - ngspice (ps)
#   476.2          23.810         +23.8      pass
#   476.1          23.805         +23.9      FAIL
#   526.3          26.315         -26.3      pass
#   526.4          26.320         -26.4      FAIL
#
# cell_fall is held as 0.0100 ns, where 5 % of 12 ps is 0.6 ps and the 2 ps
# governs, so 8.01 and 11.99 ps pass and 7.99 and 12.01 ps fail.

import contextlib
import io
import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT   = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "check_table_points.py"
sys.path.insert(0, str(SCRIPT.parent))

import check_table_points  # noqa: E402

VDD      = 3.3
FUNCTION = "!((A1&A2)|B1)"
POINT    = ["aoi21_1", "B1", "Y", "0.5", "0.05"]
STEM     = "0000_aoi21_1_0.5_0.05"
LIBERTY_PS = {"cell_rise": 500.0, "rise_transition": 300.0, "cell_fall": 10.0, "fall_transition": 100.0}
STATES   = {(False, False): 0, (False, True): 1, (True, False): 2}

COPIES = check_table_points.copies_of(
    check_table_points.Point("aoi21_1", 0.5, 0.05, [("B1", "Y")]), {"Y": FUNCTION}, ["A1", "A2", "B1"], "lib")

LIBERTY = """\
library ("points") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  operating_conditions ("tt_025C_3v30") { process : 1; voltage : 3.3; temperature : 25; }
  default_operating_conditions : "tt_025C_3v30";
  lu_table_template ("delay_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.1, 0.5");
    index_2 ("0.005, 0.05");
  }

  cell ("aoi21_1") {
    pin ("A1") { direction : "input"; }
    pin ("A2") { direction : "input"; }
    pin ("B1") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      function : "!((A1&A2)|B1)";
      timing () {
        related_pin : "A1";
TABLES
      }
      timing () {
        related_pin : "B1";
TABLES
      }
    }
  }
}
"""

NETLIST = """\
* aoi21_1 ports as signoff extract writes them
.subckt aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
.ends aoi21_1
"""

CORNERS = """\
.lib tt
.param corner = 0
.endl tt
"""

# The stand-in leaves out a measure that the JSON file lacks and prints a list
# once an item, so a measure can be printed 0 or 2 times.
NGSPICE = """\
#!PYTHON
import json, os, pathlib, re, sys
deck = pathlib.Path(sys.argv[-1]).read_text()
values = json.loads(pathlib.Path(os.environ["POINTS_VALUES"]).read_text())
print("Circuit: " + deck.splitlines()[0])
for name, body in re.findall(r"^meas tran (\\S+) (.*)$", deck, flags=re.M):
    found = values.get(name, [])
    for value in found if isinstance(found, list) else [found]:
        text = value if isinstance(value, str) else f"{value:.9e}"
        echo = "  targ=  1.000000e-09 trig=  9.000000e-10" if body.startswith("trig") else ""
        print(f"{name:<20} =  {text}{echo}")
sys.stdout.write(os.environ.get("POINTS_EXTRA", ""))
sys.exit(int(os.environ.get("POINTS_STATUS", "0")))
"""


def liberty_text(**ps):
    """The Liberty with the checked point (last row and column) of each table in ps."""
    figures = {**LIBERTY_PS, **ps}
    tables = [f'        {kind} ("delay_2x2") {{ values ("0.05, 0.1", "0.2, {figures[kind] / 1e3:g}"); }}'
              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    return LIBERTY.replace("TABLES", "\n".join(tables))


def measure(what, copy, step):
    return check_table_points.measure_name(what, copy, "Y", step)


def measures(fine=None, coarse=None):
    """Stand-in values by measure name, from figures in ps by kind: one number,
    or one a side state in the order A1 A2 = 00, 01, 10."""
    fine = {**LIBERTY_PS, **(fine or {})}
    coarse = {**fine, **(coarse or {})}
    values = {}
    for copy in COPIES:
        state = STATES[(copy.state["A1"], copy.state["A2"])]
        edge = "fall" if copy.edge == "rise" else "rise"
        for step, figures in (("a", coarse), ("b", fine)):
            for what, kind in (("d", f"cell_{edge}"), ("s", f"{edge}_transition")):
                figure = figures[kind]
                figure = figure[state] if isinstance(figure, (list, tuple)) else figure
                values[measure(what, copy, step)] = figure * 1e-12
            values[measure("v", copy, step)] = 0.0 if edge == "rise" else VDD
            values[measure("w", copy, step)] = VDD if edge == "rise" else 0.0
    return values


def both_arcs():
    """Stand-in values for a deck of the A1 and B1 arcs together, as --all
    writes it, each figure at the Liberty's last point."""
    point = check_table_points.Point("aoi21_1", 0.5, 0.05, [("A1", "Y"), ("B1", "Y")])
    values = {}
    for copy in check_table_points.copies_of(point, {"Y": FUNCTION}, ["A1", "A2", "B1"], "lib"):
        edge = copy.outputs["Y"]
        for step in check_table_points.STEPS:
            values[measure("d", copy, step)] = LIBERTY_PS[f"cell_{edge}"] * 1e-12
            values[measure("s", copy, step)] = LIBERTY_PS[f"{edge}_transition"] * 1e-12
            values[measure("v", copy, step)] = 0.0 if edge == "rise" else VDD
            values[measure("w", copy, step)] = VDD if edge == "rise" else 0.0
    return values


def flat(text):
    return " ".join(text.split())


# ==============================================================================
# Helpers
# ==============================================================================

class Case(unittest.TestCase):

    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = pathlib.Path(temporary.name)
        self.liberty = self.write("points.lib", liberty_text())
        self.netlists = self.folder / "netlists"
        self.write("netlists/aoi21_1.spice", NETLIST)
        self.corners = self.write("sky130.lib.spice", CORNERS)
        self.work = self.folder / "work"
        self.write("bin/ngspice", NGSPICE.replace("PYTHON", sys.executable)).chmod(0o755)

    def write(self, name, content):
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(content)
        return path

    def arguments(self, point=POINT, liberty=None, step=None):
        points = [word for index in range(0, len(point), 5) for word in ["--point", *point[index:index + 5]]]
        words = ["--liberty", liberty or self.liberty, "--netlists", self.netlists, *points,
                 "--models", self.corners, "--work", self.work, "--jobs", "1"]
        return [str(word) for word in words] + (["--step", str(step)] if step else [])

    def environment(self, values, extra="", status=0):
        self.write("values.json", json.dumps(values))
        return {"PATH": f"{self.folder / 'bin'}{os.pathsep}{os.environ['PATH']}",
                "POINTS_VALUES": str(self.folder / "values.json"), "POINTS_EXTRA": extra,
                "POINTS_STATUS": str(status)}

    def run_main(self, values=None, extra="", status=0, **options):
        environment = self.environment(measures() if values is None else values, extra, status)
        printed = io.StringIO()
        arguments = ["check_table_points.py", *self.arguments(**options)]
        with mock.patch.object(sys, "argv", arguments), mock.patch.dict(os.environ, environment), \
             contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
            try:
                code = check_table_points.main()
            except SystemExit as exit:
                code = exit.code
        return code, printed.getvalue()

    def assertExit(self, result, status, *words):
        code, output = result
        self.assertEqual(code, status, output)
        for word in words:
            self.assertIn(flat(str(word)), flat(output))

    def line(self, output, kind):
        found = [flat(line) for line in output.splitlines()
                 if line.startswith("table point ") and f" {kind} " in line]
        self.assertEqual(len(found), 1, output)
        return found[0]


# ==============================================================================
# Tests
# ==============================================================================

class Bounds(Case):

    def test_all_figures_at_the_liberty_pass(self):
        self.assertExit(self.run_main(), 0, "table points: 4 of 4 figures within 5 % or 2 ps at",
                        ", 0 not converged pass")

    def test_absolute_bound_on_a_small_figure(self):
        for figure, status, difference in ((11.99, 0, "-1.99"), (8.01, 0, "+1.99"),
                                           (12.01, 1, "-2.01"), (7.99, 1, "+2.01")):
            with self.subTest(figure=figure):
                code, output = self.run_main(measures({"cell_fall": figure}))
                self.assertEqual(code, status, output)
                line = self.line(output, "cell_fall")
                self.assertIn(f"difference {difference} ps allowed 2.00 ps", line)
                self.assertTrue(line.endswith("pass" if status == 0 else "FAIL"), line)

    def test_relative_bound_on_a_large_figure(self):
        for figure, status, difference in ((476.2, 0, "+23.80"), (526.3, 0, "-26.30"),
                                           (476.1, 1, "+23.90"), (526.4, 1, "-26.40")):
            with self.subTest(figure=figure):
                code, output = self.run_main(measures({"cell_rise": figure}))
                self.assertEqual(code, status, output)
                self.assertIn(f"difference {difference} ps", self.line(output, "cell_rise"))

    def test_step_bound_both_ways(self):
        for shift, status in ((0.19, 0), (-0.19, 0), (0.21, 1), (-0.21, 1)):
            with self.subTest(shift=shift):
                values = measures(coarse={"cell_rise": 500.0 + shift})
                code, output = self.run_main(values)
                self.assertEqual(code, status, output)
                line = self.line(output, "cell_rise")
                self.assertIn(f"step 1 ps gives {500.0 + shift:.2f} ps", line)
                self.assertEqual("not converged" in line, status == 1, line)

    def test_step_bound_holds_on_a_figure_at_the_liberty(self):
        values = measures(fine={"fall_transition": 100.0}, coarse={"fall_transition": 99.75})
        self.assertExit(self.run_main(values), 1, "ngspice 100.00 ps", ", not converged FAIL",
                        "3 of 4 figures", "1 not converged")

    def test_judge_at_the_bounds(self):
        judge = check_table_points.judge
        self.assertEqual(judge(10.0, 12.0, 12.0)[1:], (True, True))
        self.assertEqual(judge(500.0, 476.4, 476.2)[1:], (True, True))
        self.assertEqual(judge(500.0, 476.41, 476.2)[1:], (False, True))
        self.assertEqual(judge(500.0, 476.1, 476.1)[1:], (True, False))
        self.assertAlmostEqual(judge(500.0, 526.3, 526.3)[0], -26.3)


class SideStates(Case):

    def test_slowest_takes_the_largest(self):
        self.assertEqual(check_table_points.slowest([-9.1, -14.5, -50.3]), (-9.1, 0))
        self.assertEqual(check_table_points.slowest([-50.3, -14.5, -9.1]), (-9.1, 2))
        self.assertEqual(check_table_points.slowest([280.0, 310.0, 260.0]), (310.0, 1))

    def test_slowest_of_nothing_fails(self):
        with self.assertRaisesRegex(check_table_points.Failure, "no figure"):
            check_table_points.slowest([])

    def test_negative_delay_takes_the_slowest_state(self):
        for figures, state in (([-9.1, -14.5, -50.3], "A1=0 A2=0"), ([-50.3, -14.5, -9.1], "A1=1 A2=0")):
            with self.subTest(state=state):
                values = measures({"cell_fall": figures})
                self.liberty = self.write("negative.lib", liberty_text(cell_fall=-9.1))
                self.assertExit(self.run_main(values), 0, f"-9.10 ps (B1 rise, {state})")
                self.liberty = self.write("zero.lib", liberty_text(cell_fall=0.0))
                code, output = self.run_main(values)
                self.assertEqual(code, 1, output)
                self.assertIn(f"ngspice -9.10 ps (B1 rise, {state}) difference +9.10 ps",
                              self.line(output, "cell_fall"))

    def test_transition_takes_the_slowest_state(self):
        for figures, state in (([300.0, 280.0, 260.0], "A1=0 A2=0"), ([260.0, 280.0, 300.0], "A1=1 A2=0")):
            with self.subTest(state=state):
                self.assertExit(self.run_main(measures({"rise_transition": figures})), 0,
                                f"ngspice 300.00 ps (B1 fall, {state})")

    def test_fastest_state_at_the_liberty_fails(self):
        self.liberty = self.write("fastest.lib", liberty_text(cell_rise=400.0))
        self.assertExit(self.run_main(measures({"cell_rise": [400.0, 450.0, 500.0]})), 1,
                        "ngspice 500.00 ps (B1 fall, A1=1 A2=0)")


class WrongTables(Case):

    def test_swapped_edges_fail(self):
        for first, second in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            with self.subTest(first=first):
                swapped = {first: LIBERTY_PS[second], second: LIBERTY_PS[first]}
                self.liberty = self.write("swapped.lib", liberty_text(**swapped))
                code, output = self.run_main()
                self.assertEqual(code, 1, output)
                self.assertTrue(self.line(output, first).endswith("FAIL"), output)
                self.assertTrue(self.line(output, second).endswith("FAIL"), output)

    def test_transition_off_by_two_fails(self):
        for kind in ("rise_transition", "fall_transition"):
            for factor in (2.0, 0.5):
                with self.subTest(kind=kind, factor=factor):
                    self.liberty = self.write("scaled.lib", liberty_text(**{kind: LIBERTY_PS[kind] * factor}))
                    result = self.run_main()
                    self.assertExit(result, 1, "3 of 4 figures")
                    self.assertTrue(self.line(result[1], kind).endswith("FAIL"), result[1])


class Deck(Case):

    def deck(self, **options):
        self.assertExit(self.run_main(**options), 0)
        return (self.work / STEM / "points.sp").read_text().splitlines()

    def test_one_copy_an_edge_and_side_state(self):
        deck = self.deck()
        self.assertEqual(len(COPIES), 6)
        for line in (f'.lib "{self.corners.resolve()}" tt',
                     f'.include "{(self.netlists / "aoi21_1.spice").resolve()}"',
                     ".temp 25", "Vsupply vdd 0 3.3",
                     "* copy 0: B1 rise, A1=0 A2=0", "* copy 1: B1 fall, A1=0 A2=0",
                     "* copy 4: B1 rise, A1=1 A2=0", "* copy 5: B1 fall, A1=1 A2=0",
                     "Vin0 in0 0 pwl(0 0 0.2n 0 1.03333n 3.3)",
                     "Vin1 in1 0 pwl(0 3.3 0.2n 3.3 1.03333n 0)",
                     "X0 0 0 in0 0 0 vdd vdd o0_y aoi21_1",
                     "X1 0 0 in1 0 0 vdd vdd o1_y aoi21_1",
                     "X2 0 vdd in2 0 0 vdd vdd o2_y aoi21_1",
                     "X3 0 vdd in3 0 0 vdd vdd o3_y aoi21_1",
                     "X4 vdd 0 in4 0 0 vdd vdd o4_y aoi21_1",
                     "X5 vdd 0 in5 0 0 vdd vdd o5_y aoi21_1",
                     "meas tran d0_y_a trig v(in0) val=1.65 rise=1 targ v(o0_y) val=1.65 fall=1",
                     "meas tran s0_y_a trig v(o0_y) val=2.64 fall=1 targ v(o0_y) val=0.66 fall=1",
                     "meas tran s1_y_b trig v(o1_y) val=0.66 rise=1 targ v(o1_y) val=2.64 rise=1",
                     "meas tran v2_y_a find v(o2_y) at=0.2n",
                     "meas tran w3_y_b find v(o3_y) at=8.02333n"):
            self.assertIn(line, deck)
        self.assertEqual(len([line for line in deck if line.startswith("X")]), 6)
        self.assertEqual([line for line in deck if line.startswith("C")],
                         [f"C{index}_y o{index}_y 0 0.05p" for index in range(6)])
        self.assertEqual((self.work / STEM / ".spiceinit").read_text(), "set num_threads=1\n")

    def test_each_arc_at_a_point_keeps_its_own_deck(self):
        self.assertExit(self.run_main(point=["aoi21_1", "A1", "Y", "0.5", "0.05", *POINT]), 0)
        decks = [path.read_text() for path in self.work.rglob("*.sp")]
        for copy in ("* copy 0: A1 rise, A2=1 B1=0", "* copy 0: B1 rise, A1=0 A2=0"):
            self.assertEqual(sum(copy in deck.splitlines() for deck in decks), 1, copy)

    def test_two_runs_at_the_step_and_half(self):
        # stop 0.2 + 0.5 / 0.6 + 2 + 100 * 0.05 = 8.0333 ns
        self.assertEqual([line for line in self.deck() if line.startswith("tran")],
                         ["tran 1p 8.03333n 0 1p", "tran 0.5p 8.03333n 0 0.5p"])
        self.assertEqual([line for line in self.deck(step=0.4) if line.startswith("tran")],
                         ["tran 0.4p 8.03333n 0 0.4p", "tran 0.2p 8.03333n 0 0.2p"])


class Failures(Case):

    def test_missing_liberty_fails(self):
        path = self.folder / "absent.lib"
        self.assertExit(self.run_main(liberty=path), 2, path, "cannot be read")

    def test_garbled_liberty_fails(self):
        path = self.write("garbled.lib", liberty_text().replace("pin (\"B1\") {", "pin (\"B1\" {"))
        self.assertExit(self.run_main(liberty=path), 2, "is not readable as Liberty")

    def test_missing_netlist_fails(self):
        (self.netlists / "aoi21_1.spice").unlink()
        self.assertExit(self.run_main(), 2, "aoi21_1.spice: cannot be read")

    def test_netlist_without_the_cell_fails(self):
        self.write("netlists/aoi21_1.spice", NETLIST.replace("aoi21_1", "aoi21_2"))
        self.assertExit(self.run_main(), 2, "holds subcircuit aoi21_1 0 times")

    def test_point_off_the_grid_fails(self):
        for slew, load, message in (("0.3", "0.05", "input slew 0.3 is not a point of the table (0.1, 0.5)"),
                                    ("0.5", "0.02", "load 0.02 is not a point of the table (0.005, 0.05)")):
            with self.subTest(slew=slew, load=load):
                self.assertExit(self.run_main(point=["aoi21_1", "B1", "Y", slew, load]), 2, message)

    def test_arc_the_liberty_lacks_fails(self):
        for point, message in ((["aoi21_1", "A2", "Y"], "A2 to Y: 0 timing groups"),
                               (["aoi21_1", "C1", "Y"], "C1 is not an input"),
                               (["nand2_1", "A", "Y"], "holds cell nand2_1 0 times")):
            with self.subTest(point=point):
                self.assertExit(self.run_main(point=[*point, "0.5", "0.05"]), 2, message)

    def test_measure_printed_other_than_once_fails(self):
        name = measure("d", COPIES[2], "b")
        for printed, times in (([], 0), ([1e-11, 1e-11], 2)):
            with self.subTest(times=times):
                values = {**measures(), name: printed}
                self.assertExit(self.run_main(values), 2, f"{name} is printed {times} times, once is needed")

    def test_measure_that_is_not_a_number_fails(self):
        name = measure("s", COPIES[3], "a")
        for printed in ("failed", "nan", "inf", "1.0e-1l"):
            with self.subTest(printed=printed):
                self.assertExit(self.run_main({**measures(), name: printed}), 2,
                                f"{name} = {printed} is not a number")

    def test_ngspice_error_line_fails(self):
        extra = "Error: measure  d0_y_a  (TRIG) : out of interval\n"
        self.assertExit(self.run_main(extra=extra), 2, "ngspice reports 'Error: measure")

    def test_ngspice_exit_status_fails(self):
        self.assertExit(self.run_main(status=1), 2, "points.log: ngspice exited with status 1")

    def test_output_off_its_rails_fails(self):
        for what, level, shown in (("w", 1.2, "3.30 V before and 1.20 V after"),
                                   ("v", 2.9, "2.90 V before and 0.00 V after")):
            with self.subTest(what=what):
                values = {**measures(), measure(what, COPIES[4], "b"): level}
                self.assertExit(self.run_main(values), 2, "Y of copy 4 (B1 rise, A1=1 A2=0) is at", shown,
                                "not settled at the rails")

    def test_output_off_its_rails_at_the_coarse_step_fails(self):
        values = {**measures(), measure("w", COPIES[4], "a"): 1.2}
        self.assertExit(self.run_main(values), 2, "Y of copy 4", "not settled at the rails")

    def test_port_that_is_no_pin_fails(self):
        self.write("netlists/aoi21_1.spice", NETLIST.replace("VPWR Y", "VPWR SUB Y"))
        self.assertExit(self.run_main(), 2, "ports SUB of aoi21_1 are neither supplies nor pins")

    def test_table_with_a_point_the_others_lack_fails(self):
        self.liberty = self.write("grids.lib", liberty_text().replace(
            'cell_rise ("delay_2x2") {', 'cell_rise ("delay_2x2") { index_1 ("0.1, 0.7");', 1))
        arguments = [word for word in self.arguments() if word not in POINT and word != "--point"]
        printed = io.StringIO()
        with mock.patch.object(sys, "argv", ["check_table_points.py", *arguments, "--all"]), \
             mock.patch.dict(os.environ, self.environment(both_arcs())), contextlib.redirect_stdout(printed), \
             contextlib.redirect_stderr(printed):
            code = check_table_points.main()
        self.assertEqual(code, 2, printed.getvalue())
        self.assertIn("is not a point of the table (0.1, 0.7)", printed.getvalue())

    def test_output_near_its_rails_passes(self):
        values = {**measures(), measure("w", COPIES[1], "a"): VDD - 0.32, measure("v", COPIES[0], "b"): 3.0}
        self.assertExit(self.run_main(values), 0)


class Senses(Case):

    def edges(self, function, inputs, source):
        point = check_table_points.Point("cell", 0.5, 0.05, [(source, "Y")])
        copies = check_table_points.copies_of(point, {"Y": function}, inputs, "lib")
        return [(copy.edge, dict(copy.state), copy.outputs["Y"]) for copy in copies]

    def test_buffer_follows_its_input(self):
        self.assertEqual(self.edges("A", ["A"], "A"), [("rise", {}, "rise"), ("fall", {}, "fall")])

    def test_xor_follows_or_inverts_by_side_state(self):
        self.assertEqual(self.edges("A^B", ["A", "B"], "A"),
                         [("rise", {"B": False}, "rise"), ("fall", {"B": False}, "fall"),
                          ("rise", {"B": True}, "fall"), ("fall", {"B": True}, "rise")])

    def test_point_off_the_diagonal_reads_its_own_entry(self):
        # 0.1 ns and 0.05 pF is row 0, column 1 (0.1 ns); the transposed entry is 0.2 ns
        figures = {kind: 100.0 for kind in LIBERTY_PS}
        self.assertExit(self.run_main(measures(figures), point=["aoi21_1", "B1", "Y", "0.1", "0.05"]), 0,
                        "4 of 4 figures")


class Summary(Case):

    def result(self, difference, fine):
        return check_table_points.Result(None, "B1", "Y", "cell_rise", fine + difference, fine, fine, None,
                                         difference, True, True, 1.0)

    def test_closest_takes_the_largest_share_in_either_order(self):
        # 1.5 of 2 ps is a larger share than 15 of 25 ps (500 ps at 5 %)
        small, large = self.result(1.5, 10.0), self.result(-15.0, 500.0)
        for results in ([small, large], [large, small]):
            self.assertIs(check_table_points.closest(results), small)
        wide = self.result(-24.0, 500.0)
        for results in ([small, wide], [wide, small]):
            self.assertIs(check_table_points.closest(results), wide)

    def test_closest_of_nothing_fails(self):
        with self.assertRaisesRegex(check_table_points.Failure, "no figure"):
            check_table_points.closest([])

    def test_every_point_of_the_table(self):
        arguments = [word for word in self.arguments() if word not in POINT and word != "--point"]
        environment = self.environment(both_arcs())
        printed = io.StringIO()
        with mock.patch.object(sys, "argv", ["check_table_points.py", *arguments, "--all"]), \
             mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(printed), \
             contextlib.redirect_stderr(printed):
            code = check_table_points.main()
        # The stand-in's figures match the last point of the 2 by 2 tables, and
        # the 100 ps fall_transition at 0.1 ns and 0.05 pF.
        self.assertEqual(code, 1, printed.getvalue())
        self.assertIn("10 of 32 figures", printed.getvalue())
        # the longest run goes first, but the lines keep the order of the points
        points = re.findall(r"slew (\S+) ns +load (\S+) pF", printed.getvalue())
        self.assertEqual(list(dict.fromkeys(points[:-1])),
                         [("0.1", "0.005"), ("0.1", "0.05"), ("0.5", "0.005"), ("0.5", "0.05")])
        self.assertEqual(len(list(self.work.glob("*/points.sp"))), 4)


class Process(Case):

    def test_script_exits_with_status(self):
        cases = ((measures(), 0), (measures({"cell_rise": 476.1}), 1),
                 ({**measures(), measure("d", COPIES[0], "a"): []}, 2))
        for values, status in cases:
            with self.subTest(status=status):
                environment = {**os.environ, **self.environment(values)}
                result = subprocess.run([sys.executable, str(SCRIPT), *self.arguments()], capture_output=True,
                                        text=True, cwd=ROOT, env=environment)
                self.assertEqual(result.returncode, status, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
