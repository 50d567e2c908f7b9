#!/usr/bin/env python3
# ==============================================================================
# test_check_sta_arc.py   one STA arc against a stand-in ngspice
# ==============================================================================
# Run from anywhere with: build/venv/bin/python tests/unit/test_check_sta_arc.py
# The report is tests/cases/block/figures/timing.rpt, a copy of the adder4
# report at tt_025C_3v30. The Liberty, netlist and corner library are small
# ones written to a temporary folder, and a stand-in for ngspice on PATH prints
# chosen delays.
#
# Hand figures of bit1, CIN rise to COUT rise, in the cin-to-cout section:
#
#   slew at bit1/CIN    0.4728 ns, a 0.4728 / 0.6 = 0.788 ns ramp in the deck
#   load on bit1/COUT   0.0150 pF
#   delay of the arc    0.3744 ns
#
# COUT = (A&B)|(CIN&(A|B)) follows CIN only where A and B differ, so the deck
# holds one fa_1 at A=0 B=1 and one at A=1 B=0. Against the slower of the two:
#
#   ngspice (ns)    sta - ngspice
#   0.3406733394    +9.9 %
#   0.3400544959    +10.1 %
#   0.4155382908    -9.9 %
#   0.4164627364    -10.1 %

import contextlib
import io
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT   = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "check_sta_arc.py"
REPORT = ROOT / "tests" / "cases" / "block" / "figures" / "timing.rpt"
sys.path.insert(0, str(SCRIPT.parent))

import check_sta_arc  # noqa: E402
from liberty_to_verilog import Failure  # noqa: E402

CARRY   = "cin to cout at tt_025C_3v30, nom RC"
LONGEST = "longest path at tt_025C_3v30, nom RC"

STA_NS    = 0.3744
CARRY_FA  = "(A&B)|(CIN&(A|B))"
SUM_FA    = "(A^B)^CIN"
FA_INPUTS = ["A", "B", "CIN"]

COUT_ROW   = "   0.0150    0.4174    0.3744    0.7223 ^ bit1/COUT (fa_1)"
B3_CIN_ROW = "             0.6190    0.0014    1.1933 ^ bit3/CIN (fa_1)"

LIBERTY = """\
library ("arc") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  operating_conditions ("tt_025C_3v30") { process : 1; voltage : 3.3; temperature : 25; }
  default_operating_conditions : "tt_025C_3v30";

  cell ("fa_1") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("CIN") { direction : "input"; }
    pin ("COUT") { direction : "output"; function : "(A&B)|(CIN&(A|B))"; }
    pin ("SUM") { direction : "output"; function : "(A^B)^CIN"; }
  }
}
"""

NETLIST = """\
* fa_1 ports as signoff extract writes them
.subckt fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
.ends fa_1
"""

CORNERS = """\
.lib tt
.param corner = 0
.endl tt
"""

NGSPICE = """\
#!{python}
import pathlib, sys
folder = pathlib.Path(__file__).parent
sys.stdout.write((folder / "output.txt").read_text())
sys.exit(int((folder / "status.txt").read_text()))
"""


def ngspice_output(*delays_ns, extra=""):
    # meas echoes its result with targ and trig before print gives it alone
    lines = ["", "Circuit: * fa_1 CIN to COUT at tt", "",
             "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""]
    for index, delay in enumerate(delays_ns):
        lines.append(f"arc{index}                =  {delay * 1e-9:.9e} targ=  2.000000e-09 "
                     f"trig=  1.394000e-09")
    for index, delay in enumerate(delays_ns):
        lines.append(f"arc{index} = {delay * 1e-9:.9e}")
    return "\n".join(lines) + "\n" + extra


# ==============================================================================
# Helpers
# ==============================================================================

class Case(unittest.TestCase):
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = pathlib.Path(temporary.name)

    def write(self, name, content):
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(content)
        return path

    def edited_report(self, old, new):
        text = REPORT.read_text()
        self.assertEqual(text.count(old), 1, f"{old!r} is not in {REPORT.name} once")
        return self.write("edited.rpt", text.replace(old, new))

    def arc(self, report=REPORT, section=CARRY, instance="bit1", from_pin="CIN", to_pin="COUT"):
        return check_sta_arc.arc_from_report(report, section, instance, from_pin, to_pin)

    def assertRefused(self, pattern, function, *arguments):
        with self.assertRaisesRegex(Failure, pattern):
            function(*arguments)


# ==============================================================================
# Tests
# ==============================================================================

class Report(Case):

    def test_arc_is_read_from_its_section(self):
        self.assertEqual(self.arc(), {"cell": "fa_1", "slew": 0.4728, "load": 0.0150, "delay": STA_NS,
                                      "input_edge": "rise", "output_edge": "rise"})

    def test_sections_are_kept_apart(self):
        # bit3 takes CIN to SUM on the longest path and CIN to COUT on the carry path
        self.assertEqual(self.arc(section=LONGEST, instance="bit3", to_pin="SUM"),
                         {"cell": "fa_1", "slew": 0.6190, "load": 0.0179, "delay": 0.4819,
                          "input_edge": "rise", "output_edge": "fall"})
        self.assertRefused("does not pass bit3/SUM", self.arc, REPORT, CARRY, "bit3", "CIN", "SUM")
        self.assertRefused("does not pass bit0/CIN", self.arc, REPORT, LONGEST, "bit0", "CIN", "COUT")

    def test_missing_report_fails(self):
        path = self.folder / "absent.rpt"
        self.assertRefused("cannot be read", self.arc, path)

    def test_missing_section_fails(self):
        self.assertRefused("0 times", self.arc, REPORT, "cin to cout at ss_100C_3v00, max RC")

    def test_section_given_twice_fails(self):
        text = REPORT.read_text()
        start = text.index(f"==== {CARRY}")
        path = self.write("twice.rpt", text + text[start:])
        self.assertRefused("2 times", self.arc, path)

    def test_pin_row_with_two_figures_fails(self):
        for old in (COUT_ROW, B3_CIN_ROW):
            with self.subTest(row=old.split()[-2]):
                words = old.split()
                path = self.edited_report(old, f"   {words[0]}    {words[1]} {' '.join(words[-3:])}")
                self.assertRefused("is not understood", self.arc, path)

    def test_garbled_figure_on_the_arc_fails(self):
        path = self.edited_report(COUT_ROW, COUT_ROW.replace("0.3744", "0.37x4"))
        self.assertRefused("bit1/COUT", self.arc, path)

    def test_garbled_figure_off_the_arc_fails(self):
        path = self.edited_report(B3_CIN_ROW, B3_CIN_ROW.replace("0.6190", "0.6l90"))
        self.assertRefused("bit3/CIN", self.arc, path)

    def test_instance_off_the_path_fails(self):
        self.assertRefused("does not pass flag_11/A, flag_11/Y", self.arc, REPORT, CARRY, "flag_11", "A", "Y")
        self.assertRefused("does not pass bit1/A$", self.arc, REPORT, CARRY, "bit1", "A", "COUT")

    def test_missing_load_capacitance_fails(self):
        path = self.edited_report(COUT_ROW, COUT_ROW.replace("0.0150", "      "))
        self.assertRefused("bit1/COUT gives no load capacitance", self.arc, path)


class SideStates(Case):

    def states(self, function, inputs, from_pin, input_edge, output_edge):
        return check_sta_arc.side_states(function, inputs, from_pin, input_edge, output_edge, "lib")

    def test_carry_follows_cin_where_a_and_b_differ(self):
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertEqual(self.states(CARRY_FA, FA_INPUTS, "CIN", edge, edge),
                                 [{"A": False, "B": True}, {"A": True, "B": False}])

    def test_carry_never_falls_on_rising_cin(self):
        self.assertRefused("no state of A, B gives a fall output for a rise input", self.states,
                           CARRY_FA, FA_INPUTS, "CIN", "rise", "fall")

    def test_sum_follows_cin_both_ways(self):
        self.assertEqual(self.states(SUM_FA, FA_INPUTS, "CIN", "rise", "rise"),
                         [{"A": False, "B": False}, {"A": True, "B": True}])
        self.assertEqual(self.states(SUM_FA, FA_INPUTS, "CIN", "rise", "fall"),
                         [{"A": False, "B": True}, {"A": True, "B": False}])

    def test_inverting_function_falls_on_a_rise(self):
        self.assertEqual(self.states("!A", ["A"], "A", "rise", "fall"), [{}])
        self.assertEqual(self.states("!(A&B)", ["A", "B"], "A", "rise", "fall"), [{"B": True}])

    def test_inverting_function_never_rises_on_a_rise(self):
        self.assertRefused("gives a rise output for a rise input", self.states, "!A", ["A"], "A",
                           "rise", "rise")
        self.assertRefused("gives a rise output for a rise input", self.states, "!(A&B)", ["A", "B"],
                           "A", "rise", "rise")


class Comparison(Case):

    def test_slowest_takes_the_larger_delay(self):
        self.assertEqual(check_sta_arc.slowest([0.41, 0.34]), (0.41, 0))
        self.assertEqual(check_sta_arc.slowest([0.34, 0.41]), (0.41, 1))

    def test_slowest_of_nothing_fails(self):
        self.assertRefused("no delay", check_sta_arc.slowest, [])

    def test_within_bound_passes_both_ways(self):
        for reported in (1.099, 0.901):
            with self.subTest(reported=reported):
                self.assertTrue(check_sta_arc.compare(reported, 1.0)[1])

    def test_past_bound_fails_both_ways(self):
        for reported in (1.101, 0.899):
            with self.subTest(reported=reported):
                self.assertFalse(check_sta_arc.compare(reported, 1.0)[1])

    def test_difference_is_taken_against_ngspice(self):
        self.assertAlmostEqual(check_sta_arc.compare(1.1, 1.0)[0], 0.1)
        self.assertAlmostEqual(check_sta_arc.compare(1.0, 1.1)[0], -1 / 11)


class NgspiceOutput(Case):

    def test_delays_are_read_in_ns(self):
        delays = check_sta_arc.read_delays(ngspice_output(0.30, 0.34), 2, "log")
        self.assertEqual(len(delays), 2)
        self.assertAlmostEqual(delays[0], 0.30)
        self.assertAlmostEqual(delays[1], 0.34)

    def test_missing_arc_fails(self):
        self.assertRefused("arc1 is printed 0 times", check_sta_arc.read_delays,
                           ngspice_output(0.30), 2, "log")

    def test_arc_printed_twice_fails(self):
        output = ngspice_output(0.30, 0.34, extra="arc1 = 3.5e-10\n")
        self.assertRefused("arc1 is printed 2 times", check_sta_arc.read_delays, output, 2, "log")

    def test_unreadable_arc_fails(self):
        for value in ("failed", "nan", "inf", "***", "0", "-3.4e-10"):
            with self.subTest(value=value):
                output = ngspice_output(0.30, extra=f"arc1 = {value}\n")
                self.assertRefused("is not a delay", check_sta_arc.read_delays, output, 2, "log")

    def test_error_line_fails(self):
        output = ngspice_output(0.30, 0.34, extra="Error: measure  arc1  (TRIG) : out of interval\n")
        self.assertRefused("ngspice reports 'Error: measure", check_sta_arc.read_delays, output, 2, "log")


class EndToEnd(Case):

    def setUp(self):
        super().setUp()
        self.liberty = self.write("arc.lib", LIBERTY)
        self.netlist = self.write("fa_1.spice", NETLIST)
        self.corners = self.write("sky130.lib.spice", CORNERS)
        self.work = self.folder / "work"
        program = self.write("bin/ngspice", NGSPICE.format(python=sys.executable))
        program.chmod(0o755)

    def arguments(self, report=REPORT):
        return ["--report", report, "--section", CARRY, "--instance", "bit1", "--from", "CIN",
                "--to", "COUT", "--liberty", self.liberty, "--netlist", self.netlist,
                "--models", self.corners, "--work", self.work]

    def run_main(self, output, status=0, report=REPORT):
        self.write("bin/output.txt", output)
        self.write("bin/status.txt", str(status))
        printed = io.StringIO()
        path = f"{self.folder / 'bin'}{os.pathsep}{os.environ['PATH']}"
        arguments = ["check_sta_arc.py", *map(str, self.arguments(report))]
        with mock.patch.object(sys, "argv", arguments), mock.patch.dict(os.environ, {"PATH": path}), \
             contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
            try:
                code = check_sta_arc.main()
            except SystemExit as exit:
                code = exit.code
        return code, printed.getvalue()

    def assertExit(self, result, status, *words):
        code, output = result
        self.assertEqual(code, status, output)
        for word in words:
            self.assertIn(str(word), output)

    # ---- bounds ---------------------------------------------------------------

    def test_within_bound_passes(self):
        for slower, difference in ((0.3406733394, "+9.9 %"), (0.4155382908, "-9.9 %")):
            with self.subTest(difference=difference):
                self.assertExit(self.run_main(ngspice_output(0.30, slower)), 0,
                                f"difference {difference}", "pass")

    def test_past_bound_fails(self):
        for slower, difference in ((0.3400544959, "+10.1 %"), (0.4164627364, "-10.1 %")):
            with self.subTest(difference=difference):
                self.assertExit(self.run_main(ngspice_output(0.30, slower)), 1,
                                f"difference {difference}", "FAIL")

    def test_slower_side_state_is_compared(self):
        self.assertExit(self.run_main(ngspice_output(0.3406733394, 0.30)), 0,
                        "ngspice 340.7 ps (A=0 B=1)")
        self.assertExit(self.run_main(ngspice_output(0.30, 0.3406733394)), 0,
                        "ngspice 340.7 ps (A=1 B=0)")

    def test_line_gives_arc_and_figures(self):
        code, output = self.run_main(ngspice_output(0.30, 0.3406733394))
        self.assertEqual(code, 0, output)
        self.assertEqual(output.splitlines(), [
            "sta arc      bit1 CIN rise to COUT rise   slew 0.4728 ns   load 15 fF   sta 374.4 ps   "
            "ngspice 340.7 ps (A=1 B=0)   difference +9.9 %   bound 10 %   pass"])

    # ---- deck -----------------------------------------------------------------

    def test_deck_holds_one_cell_per_side_state(self):
        self.assertExit(self.run_main(ngspice_output(0.30, 0.36)), 0)
        deck = (self.work / "arc.sp").read_text().splitlines()
        for line in (f'.lib "{self.corners.resolve()}" tt',
                     f'.include "{self.netlist.resolve()}"',
                     ".temp 25",
                     "Vsupply vdd 0 3.3",
                     "Vedge edge 0 pwl(0 0 1n 0 1.788n 3.3)",
                     "Vs0_a s0_a 0 0", "Vs0_b s0_b 0 3.3",
                     "Vs1_a s1_a 0 3.3", "Vs1_b s1_b 0 0",
                     "X0 s0_a s0_b edge 0 0 vdd vdd s0_cout s0_sum fa_1",
                     "X1 s1_a s1_b edge 0 0 vdd vdd s1_cout s1_sum fa_1",
                     "Cload0 s0_cout 0 0.015p", "Cload1 s1_cout 0 0.015p",
                     "meas tran arc0 trig v(edge) val=1.65 rise=1 targ v(s0_cout) val=1.65 rise=1",
                     "meas tran arc1 trig v(edge) val=1.65 rise=1 targ v(s1_cout) val=1.65 rise=1"):
            self.assertIn(line, deck)
        self.assertEqual((self.work / ".spiceinit").read_text(), "set num_threads=1\n")
        self.assertTrue((self.work / "arc.log").exists())

    # ---- failures -------------------------------------------------------------

    def test_failed_ngspice_fails(self):
        self.assertExit(self.run_main(ngspice_output(0.30, 0.34), status=1), 2, "exited with status 1")

    def test_ngspice_error_fails(self):
        output = ngspice_output(0.30, 0.34, extra="Error: measure  arc1  (TRIG) : out of interval\n")
        self.assertExit(self.run_main(output), 2, "ngspice reports")

    def test_missing_arc_fails(self):
        self.assertExit(self.run_main(ngspice_output(0.34)), 2, "arc1 is printed 0 times")

    def test_missing_report_fails(self):
        path = self.folder / "absent.rpt"
        self.assertExit(self.run_main(ngspice_output(0.30, 0.34), report=path), 2, path, "cannot be read")

    def test_script_exits_with_status(self):
        self.write("bin/status.txt", "0")
        environment = {**os.environ, "PATH": f"{self.folder / 'bin'}{os.pathsep}{os.environ['PATH']}"}
        for delays, status in (((0.30, 0.3406733394), 0), ((0.30, 0.3400544959), 1), ((0.30,), 2)):
            with self.subTest(status=status):
                self.write("bin/output.txt", ngspice_output(*delays))
                result = subprocess.run([sys.executable, str(SCRIPT), *map(str, self.arguments())],
                                        capture_output=True, text=True, cwd=ROOT, env=environment)
                self.assertEqual(result.returncode, status, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
