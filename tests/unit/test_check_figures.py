#!/usr/bin/env python3
# ==============================================================================
# test_check_figures.py   Liberty figure checks on small written inputs
# ==============================================================================
# Run from anywhere with: build/venv/bin/python tests/unit/test_check_figures.py
# The inputs are written to a temporary folder, and a stand-in for ngspice on
# PATH prints a chosen output, so neither the kit nor a built Liberty is needed.
#
# Hand figures of the inverter below, with eps0 = 8.8541878128e-12 F/m:
#
#   device  w x l (um)    epsrox  toxe (nm)  eps0 epsrox w l / toxe
#   nfet    0.75 x 0.5    3.9     11.60      1.1163 fF
#   pfet    1.50 x 0.5    3.9     11.75      2.2041 fF
#                                            3.3204 fF on pin A
#
# With the nfet at nf=3 and the pfet at m=2 the pin holds 7.7572 fF. A supply
# current of 6.88e-12 A at 3.3 V is 0.022704 nW.
#
# The load limit tables of nand2_1 run over 0.01, 0.02, 0.05 and 0.1 pF. With
# default_max_transition at 1.5 ns and a top slew row of 0.3, 0.6, 1.2 and
# 2.4 ns in every table, 0.05 pF is the largest load that stays within it. One
# table at 0.3, 1.6, 2.0 and 3.0 ns brings that down to 0.01 pF.

import contextlib
import io
import os
import pathlib
import string
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT   = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "check_figures.py"
sys.path.insert(0, str(SCRIPT.parent))

import check_figures  # noqa: E402

GATE_FF       = 3.3204
FINGERED_FF   = 7.7572
CURRENT       = 6.88e-12
SIMULATED_NW  = CURRENT * 3.3 * 1e9

LIBERTY = string.Template("""\
library ("figures") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit ($unit);
  nom_process : 1;
  nom_voltage : $vdd;
  nom_temperature : $temperature;
  operating_conditions ("tt_025C_3v30") { process : 1; voltage : 3.3; temperature : 25; }
  default_operating_conditions : "tt_025C_3v30";

  cell ("inv_1") {
    area : 5;
$states
    pin ("$pin") {
      direction : "input";
      capacitance : $capacitance;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
}
""")

CDL = """\
* inv_1: Y = !A
.subckt inv_1 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5
+ w=1.5 l=0.5
.ends
"""

# An esd device ahead of the core ones, and a second .model group on each,
# with other oxides that must not be read
MODELS = string.Template("""\
.subckt  sky130_fd_pr__esd_nfet_g5v0d10v5 d g s b mult=1
.model esd_model.1 nmos
+ level = 54 epsrox = 3.9 toxe = 5E-8
.ends sky130_fd_pr__esd_nfet_g5v0d10v5

.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w} nf = {nf}

.model nhv_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5
* + toxe = 9E-9
+ rgatemod = 0 epsrox = 3.9 $nfet_oxide
+ toxm = 1.16E-8 dtox = 0
.model nhv_model.2 nmos
+ level = 54 epsrox = 3.9 toxe = 2E-8
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
.model phv_model.1 pmos
+ level = 54 rgatemod = 0 epsrox = 3.9 toxe = 1.175E-8
.model phv_model.2 pmos
+ level = 54 epsrox = 3.9 toxe = 2E-8
.ends sky130_fd_pr__pfet_g5v0d10v5
""")

CORNERS = """\
.lib tt
.param corner = 0
.endl tt
"""

NETLIST = """\
* inv_1, with its ports in an order of its own
.subckt inv_1 VPWR Y A VGND VPB VNB
X0 VGND A Y VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X1 VPWR A Y VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends inv_1
"""

NGSPICE = """\
#!{python}
import pathlib, sys
folder = pathlib.Path(__file__).parent
sys.stdout.write((folder / "output.txt").read_text())
sys.exit(int((folder / "status.txt").read_text()))
"""


def ngspice_output(current=CURRENT, line=None):
    printed = line if line is not None else f"supply_current = {current:e}"
    return ("\nNote: No compatibility mode selected!\n\n\n"
            "Circuit: * leakage of inv_1 at tt, 25 c, 3.3 v\n\n"
            "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n"
            "No. of Data Rows : 1\n"
            f"{printed}\n"
            "Note: Simulation executed from .control section \n")


# ---- load limit tables --------------------------------------------------------

MAX_TRANSITION = 1.5
SLEWS          = (0.1, 0.5, 1.5)
LOADS          = (0.01, 0.02, 0.05, 0.1)
LOWER_ROWS     = ((0.2, 0.3, 0.6, 1.1), (0.25, 0.4, 0.8, 1.3))
TOP_ROW        = (0.3, 0.6, 1.2, 2.4)
TIGHT_ROW      = (0.3, 1.6, 2.0, 3.0)
TABLES         = (("A", "rise_transition"), ("A", "fall_transition"),
                  ("B", "rise_transition"), ("B", "fall_transition"))

LIMITS = string.Template("""\
library ("limits") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
$default
  lu_table_template ("slew_3x4") {
    variable_1 : $variable_1;
    variable_2 : $variable_2;
    index_1 ("$index_1");
    index_2 ("$index_2");
  }

  cell ("nand2_1") {
    area : 9.768;
    pin ("A") { direction : "input"; capacitance : 0.004; }
    pin ("B") { direction : "input"; capacitance : 0.004; }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
$written
$timing
    }
  }
}
""")


def joined(values):
    return ", ".join(map(str, values))


def limits_liberty(written=0.05, default=MAX_TRANSITION, tops=None, lower=LOWER_ROWS,
                   transposed=False, omit=()):
    # tops maps (related pin, table) to the row at the top slew
    tops = tops or {}
    groups = []
    for related in ("A", "B"):
        tables = []
        for kind in ("rise_transition", "fall_transition"):
            if (related, kind) in omit:
                continue
            rows = [*lower, tops.get((related, kind), TOP_ROW)]
            if transposed:
                rows = list(zip(*rows))
            values = ", \\\n                  ".join(f'"{joined(row)}"' for row in rows)
            tables.append(f'        {kind} ("slew_3x4") {{\n'
                          f'          values ({values});\n'
                          f'        }}')
        groups.append(f'      timing () {{\n        related_pin : "{related}";\n' +
                      "\n".join(tables) + "\n      }")
    axes = [("input_net_transition", SLEWS), ("total_output_net_capacitance", LOADS)]
    if transposed:
        axes.reverse()
    return LIMITS.substitute(
        default="" if default is None else f"  default_max_transition : {default};",
        written="" if written is None else f"      max_capacitance : {written};",
        variable_1=axes[0][0], variable_2=axes[1][0],
        index_1=joined(axes[0][1]), index_2=joined(axes[1][1]), timing="\n".join(groups))


# ==============================================================================
# Helpers
# ==============================================================================

class Folder:
    def __init__(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.temporary.name)

    def write(self, name, content):
        path = self.path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(content)
        return path

    def liberty(self, name="inv_1.lib", capacitance=GATE_FF * 1.3e-3, states=None, pin="A",
                unit='1, "pf"', vdd=3.3, temperature=25):
        states = {"!A": 0.0227, "A": 0.0109} if states is None else states
        groups = "\n".join(f'    leakage_power () {{ when : "{when}"; value : {value!r}; '
                           f'related_pg_pin : "VPWR"; }}' for when, value in states.items())
        return self.write(name, LIBERTY.substitute(capacitance=f"{capacitance:.9f}", states=groups,
                                                   pin=pin, unit=unit, vdd=vdd,
                                                   temperature=temperature))

    def models(self, nfet_oxide="toxe = 1.16E-8"):
        return self.write("models_fet.spice", MODELS.substitute(nfet_oxide=nfet_oxide))

    def ngspice(self, output, status=0):
        self.write("bin/output.txt", output)
        self.write("bin/status.txt", str(status))
        program = self.write("bin/ngspice", NGSPICE.format(python=sys.executable))
        program.chmod(0o755)


def run(*arguments, folder=None):
    output = io.StringIO()
    path = os.environ["PATH"]
    if folder is not None:
        path = f"{folder.path / 'bin'}{os.pathsep}{path}"
    with mock.patch.object(sys, "argv", ["check_figures.py", *map(str, arguments)]), \
         mock.patch.dict(os.environ, {"PATH": path}), \
         contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        try:
            code = check_figures.main()
        except SystemExit as exit:
            code = exit.code
    return code, output.getvalue()


def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = Folder()
        self.addCleanup(self.folder.temporary.cleanup)
        self.cdl = self.folder.write("inv_1.cdl", CDL)
        self.fet_models = self.folder.models()
        self.corners = self.folder.write("sky130.lib.spice", CORNERS)
        self.netlist = self.folder.write("inv_1.spice", NETLIST)
        self.work = self.folder.path / "work"

    def capacitance(self, liberty, cdl=None, models=None, pin="A"):
        return run("capacitance", "--liberty", liberty, "--cell", "inv_1", "--pin", pin,
                   "--cdl", cdl or self.cdl, "--models", models or self.fet_models)

    def leakage(self, liberty, output=None, status=0, when="!A"):
        self.folder.ngspice(ngspice_output() if output is None else output, status)
        return run("leakage", "--liberty", liberty, "--cell", "inv_1", "--when", when,
                   "--netlist", self.netlist, "--models", self.corners, "--work", self.work,
                   folder=self.folder)

    def assertExit(self, result, status, *words):
        code, output = result
        self.assertEqual(code, status, output)
        for word in words:
            self.assertIn(str(word), output)


# ==============================================================================
# Tests
# ==============================================================================

class Capacitance(Case):

    # ---- bounds ---------------------------------------------------------------

    def test_ratio_just_below_one_fails(self):
        self.assertExit(self.capacitance(self.folder.liberty(capacitance=GATE_FF * 0.99e-3)), 1,
                        "ratio 0.990", "FAIL")

    def test_ratio_just_above_one_passes(self):
        self.assertExit(self.capacitance(self.folder.liberty(capacitance=GATE_FF * 1.01e-3)), 0,
                        "ratio 1.010", "pass")

    def test_ratio_just_below_limit_passes(self):
        self.assertExit(self.capacitance(self.folder.liberty(capacitance=GATE_FF * 1.59e-3)), 0,
                        "ratio 1.590", "pass")

    def test_ratio_just_above_limit_fails(self):
        self.assertExit(self.capacitance(self.folder.liberty(capacitance=GATE_FF * 1.61e-3)), 1,
                        "ratio 1.610", "FAIL")

    def test_line_gives_both_figures_and_bounds(self):
        code, output = self.capacitance(self.folder.liberty(capacitance=0.00444))
        self.assertEqual(code, 0, output)
        self.assertIn("liberty 4.44 fF", output)
        self.assertIn(f"gate oxide {GATE_FF:.4g} fF", output)
        self.assertIn("bounds 1.00 to 1.60", output)
        self.assertEqual(len(output.splitlines()), 1)

    def test_femtofarad_unit_is_honoured(self):
        liberty = self.folder.liberty(capacitance=GATE_FF * 1.3, unit='1, "ff"')
        self.assertExit(self.capacitance(liberty), 0, "ratio 1.300")

    def test_script_exits_with_status(self):
        arguments = ["capacitance", "--cell", "inv_1", "--pin", "A", "--cdl", self.cdl,
                     "--models", self.fet_models, "--liberty"]
        self.assertExit(run_script(*arguments, self.folder.liberty(capacitance=0.00444)), 0, "pass")
        self.assertExit(run_script(*arguments, self.folder.liberty(capacitance=0.00544)), 1, "FAIL")
        self.assertExit(run_script(*arguments, self.folder.path / "absent.lib"), 2, "cannot be read")

    # ---- hand figures ---------------------------------------------------------

    def test_gate_capacitance_matches_hand_figure(self):
        ports, devices = check_figures.read_cdl(self.cdl, "inv_1")
        self.assertEqual(ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        oxide = check_figures.read_oxide(self.fet_models, {"sky130_fd_pr__nfet_g5v0d10v5",
                                                           "sky130_fd_pr__pfet_g5v0d10v5"})
        self.assertEqual(oxide["sky130_fd_pr__nfet_g5v0d10v5"], (3.9, 1.16e-8))
        self.assertEqual(oxide["sky130_fd_pr__pfet_g5v0d10v5"], (3.9, 1.175e-8))
        self.assertAlmostEqual(check_figures.gate_capacitance(devices, "A", oxide) * 1e15, GATE_FF,
                               places=4)

    def test_fingers_and_copies_are_honoured(self):
        cdl = self.folder.write("fingered.cdl", CDL.replace("w=0.75 l=0.5", "w=0.75 l=0.5 nf=3")
                                                   .replace("w=1.5 l=0.5", "w=1.5 l=0.5 m=2"))
        ports, devices = check_figures.read_cdl(cdl, "inv_1")
        oxide = check_figures.read_oxide(self.fet_models, {"sky130_fd_pr__nfet_g5v0d10v5",
                                                           "sky130_fd_pr__pfet_g5v0d10v5"})
        self.assertAlmostEqual(check_figures.gate_capacitance(devices, "A", oxide) * 1e15,
                               FINGERED_FF, places=4)
        self.assertExit(self.capacitance(self.folder.liberty(capacitance=FINGERED_FF * 1.3e-3), cdl),
                        0, "ratio 1.300")

    def test_scaled_lengths_are_read_in_metres(self):
        cdl = self.folder.write("scaled.cdl", CDL.replace("w=0.75 l=0.5", "w=750n l=0.5u"))
        ports, devices = check_figures.read_cdl(cdl, "inv_1")
        self.assertAlmostEqual(devices[0].width, 0.75)
        self.assertAlmostEqual(devices[0].length, 0.5)

    def test_comparison_bounds_are_inclusive(self):
        self.assertTrue(check_figures.compare_capacitance(1.0, 1.0)[1])
        self.assertTrue(check_figures.compare_capacitance(1.6, 1.0)[1])
        self.assertFalse(check_figures.compare_capacitance(1.61, 1.0)[1])
        self.assertFalse(check_figures.compare_capacitance(0.99, 1.0)[1])

    # ---- unreadable input -----------------------------------------------------

    def test_missing_liberty_fails(self):
        path = self.folder.path / "absent.lib"
        self.assertExit(self.capacitance(path), 2, path, "cannot be read")

    def test_garbled_liberty_fails(self):
        path = self.folder.write("garbled.lib", 'library ("figures") {\n  cell ("inv_1") {\n  pin (A\n')
        self.assertExit(self.capacitance(path), 2, path, "not readable as Liberty")

    def test_liberty_without_pin_fails(self):
        path = self.folder.liberty(pin="B")
        self.assertExit(self.capacitance(path), 2, path, "pin A 0 times")

    def test_unknown_capacitance_unit_fails(self):
        path = self.folder.liberty(unit='1, "nf"')
        self.assertExit(self.capacitance(path), 2, path, "capacitive_load_unit")

    def test_cdl_without_device_on_pin_fails(self):
        cdl = self.folder.write("tied.cdl", CDL.replace("Y A VGND", "Y VGND VGND")
                                               .replace("Y A VPWR", "Y VGND VPWR"))
        self.assertExit(self.capacitance(self.folder.liberty(), cdl), 2, cdl, "gate on A")

    def test_pin_that_is_no_port_fails(self):
        cdl = self.folder.write("inner.cdl", CDL.replace(" A VGND VNB VPB", " VGND VNB VPB"))
        self.assertExit(self.capacitance(self.folder.liberty(), cdl), 2, cdl, "not a port")

    def test_cdl_without_cell_fails(self):
        cdl = self.folder.write("other.cdl", CDL.replace("inv_1", "buf_1"))
        self.assertExit(self.capacitance(self.folder.liberty(), cdl), 2, cdl, "no subcircuit inv_1")

    def test_models_without_toxe_fail(self):
        models = self.folder.models(nfet_oxide="toxm = 1.16E-8")
        self.assertExit(self.capacitance(self.folder.liberty(), models=models), 2, models,
                        "has no toxe")

    def test_models_with_garbled_toxe_fail(self):
        models = self.folder.models(nfet_oxide="toxe = thin")
        self.assertExit(self.capacitance(self.folder.liberty(), models=models), 2, models,
                        "'thin' is not a number")

    def test_missing_models_fail(self):
        path = self.folder.path / "absent.spice"
        self.assertExit(self.capacitance(self.folder.liberty(), models=path), 2, path, "cannot be read")


class Leakage(Case):

    def off_by(self, fraction):
        return self.folder.liberty(states={"!A": SIMULATED_NW * (1 + fraction), "A": 0.0109})

    # ---- bounds ---------------------------------------------------------------

    def test_high_by_more_than_five_percent_fails(self):
        self.assertExit(self.leakage(self.off_by(0.051)), 1, "ratio 1.051", "FAIL")

    def test_high_by_less_than_five_percent_passes(self):
        self.assertExit(self.leakage(self.off_by(0.049)), 0, "ratio 1.049", "pass")

    def test_low_by_more_than_five_percent_fails(self):
        self.assertExit(self.leakage(self.off_by(-0.051)), 1, "ratio 0.949", "FAIL")

    def test_low_by_less_than_five_percent_passes(self):
        self.assertExit(self.leakage(self.off_by(-0.049)), 0, "ratio 0.951", "pass")

    def test_line_gives_both_figures_and_bounds(self):
        code, output = self.leakage(self.off_by(0))
        self.assertEqual(code, 0, output)
        self.assertIn(f"liberty {SIMULATED_NW:.4g} nW", output)
        self.assertIn(f"ngspice {SIMULATED_NW:.4g} nW", output)
        self.assertIn("bounds 0.95 to 1.05", output)
        self.assertEqual(len(output.splitlines()), 1)

    # ---- deck -----------------------------------------------------------------

    def test_deck_follows_port_order_and_nominal_figures(self):
        liberty = self.folder.liberty(vdd=3.0, temperature=100,
                                      states={"!A": CURRENT * 3.0e9, "A": 0.0109})
        self.assertExit(self.leakage(liberty), 0, "pass")
        deck = (self.work / "leakage.sp").read_text().splitlines()
        self.assertIn(f'.lib "{self.corners.resolve()}" tt', deck)
        self.assertIn(f'.include "{self.netlist.resolve()}"', deck)
        self.assertIn(".temp 100", deck)
        self.assertIn("Vsupply vdd 0 3", deck)
        self.assertIn("Vin_a in_a 0 0", deck)
        self.assertIn("X1 vdd out_y in_a 0 vdd 0 inv_1", deck)
        self.assertEqual((self.work / ".spiceinit").read_text(), "set num_threads=1\n")
        self.assertTrue((self.work / "leakage.log").exists())

    def test_high_input_gets_supply_level(self):
        liberty = self.folder.liberty(states={"!A": 0.0227, "A": SIMULATED_NW})
        self.assertExit(self.leakage(liberty, when="A"), 0, "pass")
        self.assertIn("Vin_a in_a 0 3.3", (self.work / "leakage.sp").read_text())

    def test_comparison_bounds(self):
        self.assertTrue(check_figures.compare_leakage(1.05, 1.0)[1])
        self.assertTrue(check_figures.compare_leakage(0.95, 1.0)[1])
        self.assertFalse(check_figures.compare_leakage(1.051, 1.0)[1])
        self.assertFalse(check_figures.compare_leakage(0.949, 1.0)[1])
        self.assertFalse(check_figures.compare_leakage(0.0227, 0.0)[1])

    # ---- ngspice output -------------------------------------------------------

    def test_current_is_read(self):
        self.assertEqual(check_figures.supply_current(ngspice_output(), "log"), 6.88e-12)

    def test_unreadable_current_line_fails(self):
        for line in ("supply_current = nan", "supply_current = 6.88e-12 A", "supply_current ="):
            with self.subTest(line=line):
                with self.assertRaisesRegex(check_figures.Failure, "cannot be read"):
                    check_figures.supply_current(ngspice_output(line=line), "log")
        self.assertExit(self.leakage(self.off_by(0), ngspice_output(line="supply_current = ***")), 2,
                        self.work / "leakage.log", "cannot be read")

    def test_missing_current_fails(self):
        self.assertExit(self.leakage(self.off_by(0), ngspice_output(line="")), 2,
                        "0 lines give supply_current")

    def test_error_line_fails(self):
        output = ngspice_output() + "Error: no such vector vsupply#branch\n"
        self.assertExit(self.leakage(self.off_by(0), output), 2, "Error: no such vector")

    def test_failed_ngspice_fails(self):
        self.assertExit(self.leakage(self.off_by(0), status=1), 2, "exited with status 1")

    # ---- unreadable input -----------------------------------------------------

    def test_missing_liberty_fails(self):
        path = self.folder.path / "absent.lib"
        self.assertExit(self.leakage(path), 2, path, "cannot be read")

    def test_garbled_liberty_fails(self):
        path = self.folder.write("garbled.lib", "library (figures) { nom_voltage : ; }\n")
        self.assertExit(self.leakage(path), 2, path)

    def test_liberty_without_state_fails(self):
        path = self.folder.liberty(states={"A": 0.0109})
        self.assertExit(self.leakage(path), 2, path, 'when "!A" 0 times')

    def test_liberty_without_voltage_fails(self):
        path = self.folder.write("novdd.lib", self.folder.liberty().read_text()
                                 .replace("nom_voltage : 3.3;", ""))
        self.assertExit(self.leakage(path), 2, path, "has no nom_voltage")

    def test_netlist_without_cell_fails(self):
        self.netlist.write_text(NETLIST.replace("inv_1", "buf_1"))
        self.assertExit(self.leakage(self.off_by(0)), 2, self.netlist, "subcircuit inv_1 0 times")

    def test_corner_library_without_corner_fails(self):
        self.corners.write_text(CORNERS.replace("tt", "ss"))
        self.assertExit(self.leakage(self.off_by(0)), 2, self.corners, ".lib tt")


class MaxCapacitance(Case):

    def limits(self, **changes):
        return self.folder.write("limits.lib", limits_liberty(**changes))

    def check(self, **changes):
        return run("max-capacitance", "--liberty", self.limits(**changes))

    # ---- bounds ---------------------------------------------------------------

    def test_written_value_from_tables_passes(self):
        code, output = self.check()
        self.assertEqual(code, 0, output)
        self.assertEqual(output.splitlines(),
                         ["max_capacitance  nand2_1 pin Y   liberty 0.05   from the tables 0.05   pass"])

    def test_transition_at_limit_passes(self):
        tops = {("A", "rise_transition"): (0.3, 0.6, MAX_TRANSITION, 2.4)}
        self.assertExit(self.check(tops=tops), 0, "from the tables 0.05", "pass")

    def test_transition_just_past_limit_takes_next_load_down(self):
        tops = {("A", "rise_transition"): (0.3, 0.6, MAX_TRANSITION + 1e-6, 2.4)}
        self.assertExit(self.check(tops=tops, written=0.02), 0, "from the tables 0.02", "pass")
        self.assertExit(self.check(tops=tops), 1, "liberty 0.05   from the tables 0.02", "FAIL")

    def test_load_limit_at_the_ends(self):
        load_limit = check_figures.load_limit
        self.assertEqual(load_limit([(0.3, 0.6, 1.5, 2.4)], LOADS, 1.5), 0.05)
        self.assertEqual(load_limit([(0.3, 0.6, 1.500001, 2.4)], LOADS, 1.5), 0.02)
        self.assertEqual(load_limit([(0.3, 0.6, 1.2, 1.5)], LOADS, 1.5), 0.1)
        self.assertIsNone(load_limit([(1.500001, 1.6, 2.0, 3.0)], LOADS, 1.5))

    # ---- tightest table -------------------------------------------------------

    def test_tightest_table_sets_the_limit(self):
        for table in TABLES:
            with self.subTest(table=table):
                self.assertExit(self.check(tops={table: TIGHT_ROW}, written=0.01), 0,
                                "from the tables 0.01", "pass")
                self.assertExit(self.check(tops={table: TIGHT_ROW}), 1,
                                "liberty 0.05   from the tables 0.01", "FAIL")

    def test_tighter_row_wins_in_either_order(self):
        self.assertEqual(check_figures.load_limit([TOP_ROW, TIGHT_ROW], LOADS, MAX_TRANSITION), 0.01)
        self.assertEqual(check_figures.load_limit([TIGHT_ROW, TOP_ROW], LOADS, MAX_TRANSITION), 0.01)

    def test_rise_and_fall_tighter_in_turn(self):
        rise_tight = {("A", "rise_transition"): TIGHT_ROW, ("A", "fall_transition"): (0.3, 0.6, 1.6, 2.4)}
        fall_tight = {("A", "rise_transition"): (0.3, 0.6, 1.6, 2.4), ("A", "fall_transition"): TIGHT_ROW}
        for tops in (rise_tight, fall_tight):
            with self.subTest(tops=tops):
                self.assertExit(self.check(tops=tops, written=0.01), 0, "from the tables 0.01", "pass")

    def test_rows_below_top_slew_are_not_read(self):
        lower = ((9.9, 9.9, 9.9, 9.9), (9.9, 9.9, 9.9, 9.9))
        self.assertExit(self.check(lower=lower), 0, "from the tables 0.05", "pass")

    def test_load_first_template_gives_same_limit(self):
        self.assertExit(self.check(transposed=True), 0, "from the tables 0.05", "pass")
        self.assertExit(self.check(transposed=True, tops={("B", "fall_transition"): TIGHT_ROW}), 1,
                        "from the tables 0.01", "FAIL")

    # ---- disagreement ---------------------------------------------------------

    def test_disagreeing_value_fails(self):
        for written in (0.1, 0.02):
            with self.subTest(written=written):
                path = self.limits(written=written)
                output = io.StringIO()
                with contextlib.redirect_stdout(output):
                    passed = check_figures.check_max_capacitance(mock.Mock(liberty=path))
                self.assertFalse(passed)
                self.assertIn(f"liberty {written:g}   from the tables 0.05   FAIL", output.getvalue())
                self.assertExit(run("max-capacitance", "--liberty", path), 1, "FAIL")

    # ---- unreadable input -----------------------------------------------------

    def test_missing_max_capacitance_fails(self):
        path = self.limits(written=None)
        self.assertExit(run("max-capacitance", "--liberty", path), 2, path, "pin Y: has no max_capacitance")

    def test_missing_default_max_transition_fails(self):
        path = self.limits(default=None)
        self.assertExit(run("max-capacitance", "--liberty", path), 2, path,
                        "has no default_max_transition")

    def test_top_slew_other_than_max_transition_fails(self):
        path = self.limits(default=2.0)
        self.assertExit(run("max-capacitance", "--liberty", path), 2, path,
                        "top slew 1.5 is not default_max_transition 2")

    def test_no_load_within_limit_fails(self):
        path = self.limits(tops={("B", "rise_transition"): (1.6, 2.0, 3.0, 4.0)})
        self.assertExit(run("max-capacitance", "--liberty", path), 2, path,
                        "no load keeps the transition within 1.5")

    def test_missing_transition_table_fails(self):
        path = self.limits(omit=[("B", "fall_transition")])
        self.assertExit(run("max-capacitance", "--liberty", path), 2, path,
                        "0 fall_transition tables in one timing group")

    def test_tables_over_other_loads_fail(self):
        text = limits_liberty()
        table = '        fall_transition ("slew_3x4") {\n'
        path = self.folder.write("loads.lib", text.replace(
            table, table + '          index_2 ("0.01, 0.02, 0.05, 0.2");\n', 1))
        self.assertExit(run("max-capacitance", "--liberty", path), 2, path,
                        "transition tables differ in their loads")

    def test_missing_liberty_fails(self):
        path = self.folder.path / "absent.lib"
        self.assertExit(run("max-capacitance", "--liberty", path), 2, path, "cannot be read")


if __name__ == "__main__":
    unittest.main(verbosity=2)
