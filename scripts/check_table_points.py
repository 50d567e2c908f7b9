#!/usr/bin/env python3
# ==============================================================================
# check_table_points.py   Liberty table points against ngspice
# ==============================================================================
# Exit status 1 means a figure differs from the Liberty by more than the bound
# or moves by more than the step bound when the time step is halved; 2 means
# an input could not be read or a run failed.

import argparse
import concurrent.futures
import itertools
import math
import os
import pathlib
import re
import sys

import sympy

from check_figures import (CORNER_LIBRARY, SUPPLY_NETS, capacitance_farads, find_cell, kit_file,
                           netlist_ports, ngspice_output, number, optional, process_corner,
                           spice_lines, table_axes, verdict)
from liberty_to_verilog import Failure, read_liberty, text, time_scale, translate

RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 2.0       # ps
STEP_BOUND     = 0.2       # ps, between a step and its half
STEP           = 1.0       # ps, the coarser of the two steps
FIRST_EDGE     = 0.2       # ns
LEVEL_BOUND    = 0.1       # of the supply, settled levels
KINDS          = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
STEPS          = ("a", "b")
OPPOSITE       = {"rise": "fall", "fall": "rise"}


# ---- points -------------------------------------------------------------------

class Point:
    """One cell at one slew and load, and the arcs of it to compare."""

    def __init__(self, cell, slew, load, arcs):
        self.cell = cell
        self.slew = slew
        self.load = load
        self.arcs = arcs          # (input, output) pairs

    def inputs(self):
        return sorted({source for source, _ in self.arcs})


def grid_index(axis, value, name, where):
    found = [index for index, point in enumerate(axis) if math.isclose(point, value, rel_tol=1e-9)]
    if not found:
        raise Failure(f"{where}: {name} {value:g} is not a point of the table "
                      f"({', '.join(f'{point:g}' for point in axis)})")
    return found[0]


def cell_pins(library, cell_name, path):
    cell = find_cell(library, cell_name, path)
    pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin") if pin.args}
    inputs = [name for name, pin in pins.items() if optional(pin, "direction") == "input"]
    outputs = [name for name, pin in pins.items() if optional(pin, "direction") == "output"]
    return pins, inputs, outputs


def arc_tables(library, cell_name, source, output, path):
    """The four tables of the arc, each as (slews, loads, rows) in ns and pF."""
    pins, inputs, outputs = cell_pins(library, cell_name, path)
    where = f"{path}: cell {cell_name}"
    if source not in inputs:
        raise Failure(f"{where}: {source} is not an input")
    if output not in outputs:
        raise Failure(f"{where}: {output} is not an output")
    timings = [timing for timing in pins[output].get_groups("timing")
               if optional(timing, "related_pin") == source]
    where = f"{where}, {source} to {output}"
    if len(timings) != 1:
        raise Failure(f"{where}: {len(timings)} timing groups, once is needed")
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")
                 if group.args}
    tables = {}
    for kind in KINDS:
        groups = timings[0].get_groups(kind)
        if len(groups) != 1:
            raise Failure(f"{where}: {len(groups)} {kind} tables, once is needed")
        tables[kind] = table_axes(templates, groups[0], f"{where}, {kind}")
    return tables


def every_point(library, path):
    points = []
    for cell in library.get_groups("cell"):
        cell_name = text(cell.args[0])
        _, _, outputs = cell_pins(library, cell_name, path)
        pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin") if pin.args}
        arcs = [(optional(timing, "related_pin"), output)
                for output in outputs for timing in pins[output].get_groups("timing")]
        if not arcs:
            continue

        # every point of every table; one that another table lacks stops the run
        grid = set()
        for source, output in arcs:
            for slews, loads, _ in arc_tables(library, cell_name, source, output, path).values():
                grid.update(itertools.product(slews, loads))
        for slew, load in sorted(grid):
            points.append(Point(cell_name, slew, load, arcs))
    if not points:
        raise Failure(f"{path}: holds no timing arc")
    return points


# ---- side states --------------------------------------------------------------

def switching_states(function, inputs, source, where):
    """Every state of the other inputs in which an edge at source moves the
    output, with the sense: 1 where it follows the input, -1 where it inverts."""
    expression = translate(function, inputs, where)
    others = [pin for pin in inputs if pin != source]
    states = []
    for levels in itertools.product([False, True], repeat=len(others)):
        state = dict(zip(others, levels))
        values = []
        for level in (False, True):
            known = {sympy.Symbol(pin): value for pin, value in state.items()}
            known[sympy.Symbol(source)] = level
            values.append(bool(expression.subs(known)))
        if values[0] != values[1]:
            states.append((state, 1 if values[1] else -1))
    return states


class Copy:
    """One copy of the cell in the deck: an input edge in one side state."""

    def __init__(self, index, source, edge, state, outputs):
        self.index   = index
        self.source  = source
        self.edge    = edge
        self.state   = state
        self.outputs = outputs    # output -> its edge

    def describe(self):
        levels = " ".join(f"{pin}={int(level)}" for pin, level in self.state.items())
        return f"{self.source} {self.edge}" + (f", {levels}" if levels else "")


def copies_of(point, functions, inputs, path):
    copies = []
    for source in point.inputs():
        wanted = [output for input_pin, output in point.arcs if input_pin == source]
        states = {}
        for output in wanted:
            where = f"{path}: cell {point.cell}, pin {output}"
            found = switching_states(functions[output], inputs, source, where)
            if not found:
                raise Failure(f"{where}: no state of the other inputs lets {source} move {output}")
            for state, sense in found:
                key = tuple(sorted(state.items()))
                states.setdefault(key, (state, {}))[1][output] = sense
        for state, senses in states.values():
            for edge in ("rise", "fall"):
                outputs = {output: edge if sense > 0 else OPPOSITE[edge] for output, sense in senses.items()}
                copies.append(Copy(len(copies), source, edge, state, outputs))
    return copies


# ---- deck ---------------------------------------------------------------------

def measure_name(what, copy, output, step):
    return f"{what}{copy.index}_{output.lower()}_{step}"


def stop_time(point):
    return FIRST_EDGE + point.slew / 0.6 + 2.0 + 100.0 * point.load


def deck_text(point, ports, copies, vdd, temperature, corner, models, netlist, step):
    ramp = point.slew / 0.6
    stop = stop_time(point)
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = [
        f"* {point.cell} at {corner}, slew {point.slew:g} ns, load {point.load:g} pF",
        f'.lib "{pathlib.Path(models).resolve()}" {corner}',
        f'.include "{pathlib.Path(netlist).resolve()}"',
        f".temp {temperature:g}",
        f"Vsupply vdd 0 {vdd:g}",
    ]

    # one copy an input edge and side state
    for copy in copies:
        start, end = (0, vdd) if copy.edge == "rise" else (vdd, 0)
        lines.append(f"* copy {copy.index}: {copy.describe()}")
        lines.append(f"Vin{copy.index} in{copy.index} 0 pwl(0 {start:g} {FIRST_EDGE:g}n {start:g} "
                     f"{FIRST_EDGE + ramp:g}n {end:g})")
        connections = []
        for port in ports:
            if port in SUPPLY_NETS:
                connections.append(SUPPLY_NETS[port])
            elif port == copy.source:
                connections.append(f"in{copy.index}")
            elif port in copy.state:
                connections.append("vdd" if copy.state[port] else "0")
            else:
                connections.append(f"o{copy.index}_{port.lower()}")
        lines.append(f"X{copy.index} {' '.join(connections)} {point.cell}")
        for port in ports:
            if port not in SUPPLY_NETS and port != copy.source and port not in copy.state:
                lines.append(f"C{copy.index}_{port.lower()} o{copy.index}_{port.lower()} 0 {point.load:g}p")

    # the same run at the step and at half of it; ngspice prints each measure
    lines.append(".control")
    names = []
    for label, maximum in zip(STEPS, (step, step / 2)):
        lines.append(f"tran {maximum:g}p {stop:g}n 0 {maximum:g}p")
        for copy in copies:
            source = f"v(in{copy.index})"
            for output, edge in copy.outputs.items():
                signal = f"v(o{copy.index}_{output.lower()})"
                before, after = (low, high) if edge == "rise" else (high, low)
                measures = {
                    "d": f"trig {source} val={half:g} {copy.edge}=1 targ {signal} val={half:g} {edge}=1",
                    "s": f"trig {signal} val={before:g} {edge}=1 targ {signal} val={after:g} {edge}=1",
                    "v": f"find {signal} at={FIRST_EDGE:g}n",
                    "w": f"find {signal} at={stop - 0.01:g}n",
                }
                for what, body in measures.items():
                    name = measure_name(what, copy, output, label)
                    lines.append(f"meas tran {name} {body}")
                    names.append(name)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# ---- results ------------------------------------------------------------------

def read_values(output, names, log):
    for line in output.splitlines():
        if re.search(r"\berror\b", line, flags=re.I):
            raise Failure(f"{log}: ngspice reports {line.strip()!r}")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)(?:\s+targ=\s*\S+\s+trig=\s*\S+)?\s*$",
                           output, flags=re.M)
        if len(found) != 1:
            raise Failure(f"{log}: {name} is printed {len(found)} times, once is needed")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise Failure(f"{log}: {name} = {found[0]} is not a number")
        values[name] = value
    return values


def slowest(figures):
    """The largest figure and its index, the slowest side state being the one
    that the Liberty table holds."""
    if not figures:
        raise Failure("no figure to compare")
    index = max(range(len(figures)), key=lambda k: figures[k])
    return figures[index], index


def figures_of(point, copies, values, vdd, where):
    """figures[(source, output, kind)][step] = (ps, copy), the slowest copy."""
    found = {}
    for copy in copies:
        for output, edge in copy.outputs.items():
            for step in STEPS:
                start = values[measure_name("v", copy, output, step)]
                end = values[measure_name("w", copy, output, step)]
                wanted = (0, vdd) if edge == "rise" else (vdd, 0)
                if abs(start - wanted[0]) > LEVEL_BOUND * vdd or abs(end - wanted[1]) > LEVEL_BOUND * vdd:
                    raise Failure(f"{where}: {output} of copy {copy.index} ({copy.describe()}) is at "
                                  f"{start:.2f} V before and {end:.2f} V after its edge, not settled "
                                  f"at the rails")
                for what, kind in (("d", f"cell_{edge}"), ("s", f"{edge}_transition")):
                    figure = values[measure_name(what, copy, output, step)] * 1e12
                    found.setdefault((copy.source, output, kind), {}).setdefault(step, []).append((figure, copy))
    figures = {}
    for key, steps in found.items():
        figures[key] = {}
        for step, pairs in steps.items():
            value, index = slowest([figure for figure, _ in pairs])
            figures[key][step] = (value, pairs[index][1])
    return figures


def allowed(simulated):
    return max(RELATIVE_BOUND * abs(simulated), ABSOLUTE_BOUND)


def judge(liberty, coarse, fine):
    """Difference to the finer run, and whether the step is converged and the
    Liberty within the bound; rounding must not move a figure at the bound."""
    converged = abs(coarse - fine) <= STEP_BOUND + 1e-9
    within = abs(liberty - fine) <= allowed(fine) + 1e-9
    return liberty - fine, converged, within


# ---- runs ---------------------------------------------------------------------

class Setting:
    def __init__(self, library, path, netlists, models, work, step):
        if time_scale(library, path) != 1.0 or capacitance_farads(library, path) != 1e-12:
            raise Failure(f"{path}: time_unit and capacitive_load_unit must be 1ns and 1pf")
        self.library     = library
        self.path        = path
        self.netlists    = pathlib.Path(netlists)
        self.vdd         = number(library, "nom_voltage", path)
        self.temperature = number(library, "nom_temperature", path)
        self.corner      = process_corner(library, path)
        self.corner_name = text(library.get_attributes("default_operating_conditions")[0])
        self.models      = kit_file(models, CORNER_LIBRARY)
        self.work        = pathlib.Path(work)
        self.step        = step
        sections = [[word.lower() for word in line.split()] for _, line in spice_lines(self.models)]
        if [".lib", self.corner] not in sections:
            raise Failure(f"{self.models}: has no section .lib {self.corner}")


def run_point(setting, number_of_point, point):
    """Simulates one point and returns a result line for every figure."""
    pins, inputs, outputs = cell_pins(setting.library, point.cell, setting.path)
    functions = {}
    for _, output in point.arcs:
        function = optional(pins[output], "function")
        if not function:
            raise Failure(f"{setting.path}: cell {point.cell}, pin {output} has no function")
        functions[output] = function
    netlist = setting.netlists / f"{point.cell}.spice"
    ports = netlist_ports(netlist, point.cell)
    for pin in [*inputs, *outputs]:
        if pin not in ports:
            raise Failure(f"{netlist}: {point.cell} has no port {pin}")
    others = [port for port in ports if port not in SUPPLY_NETS and port not in pins]
    if others:
        raise Failure(f"{netlist}: ports {', '.join(others)} of {point.cell} are neither supplies nor "
                      f"pins of the Liberty")

    copies = copies_of(point, functions, inputs, setting.path)
    deck, names = deck_text(point, ports, copies, setting.vdd, setting.temperature, setting.corner,
                            setting.models, netlist, setting.step)
    stem = f"{number_of_point:04d}_{point.cell}_{point.slew:g}_{point.load:g}"
    output, log = ngspice_output(deck, setting.work / stem, "points")
    values = read_values(output, names, log)
    figures = figures_of(point, copies, values, setting.vdd, log)

    results = []
    for source, output in point.arcs:
        tables = arc_tables(setting.library, point.cell, source, output, setting.path)
        for kind in KINDS:
            slews, loads, rows = tables[kind]
            where = f"{setting.path}: cell {point.cell}, {source} to {output}, {kind}"
            row = grid_index(slews, point.slew, "input slew", where)
            column = grid_index(loads, point.load, "load", where)
            if (source, output, kind) not in figures:
                raise Failure(f"{where}: the deck has no copy in which {source} gives this edge")
            (coarse, _), (fine, copy) = figures[(source, output, kind)]["a"], figures[(source, output, kind)]["b"]
            liberty = rows[row][column] * 1e3
            difference, converged, within = judge(liberty, coarse, fine)
            results.append(Result(point, source, output, kind, liberty, coarse, fine, copy, difference,
                                  converged, within, setting.step))
    return results


class Result:
    def __init__(self, point, source, output, kind, liberty, coarse, fine, copy, difference, converged,
                 within, step):
        self.point      = point
        self.source     = source
        self.output     = output
        self.kind       = kind
        self.liberty    = liberty
        self.coarse     = coarse
        self.fine       = fine
        self.copy       = copy
        self.difference = difference
        self.converged  = converged
        self.within     = within
        self.step       = step

    def passed(self):
        return self.converged and self.within

    def line(self):
        point = self.point
        return (f"table point  {point.cell} {self.source} to {self.output}   slew {point.slew:g} ns   "
                f"load {point.load:g} pF   {self.kind:<15}  liberty {self.liberty:9.2f} ps   "
                f"ngspice {self.fine:9.2f} ps ({self.copy.describe()})   difference {self.difference:+7.2f} ps   "
                f"allowed {allowed(self.fine):6.2f} ps   step {self.step:g} ps gives {self.coarse:.2f} ps"
                f"{'' if self.converged else ', not converged'}   {verdict(self.passed())}")


def check(arguments):
    library = read_liberty(arguments.liberty)
    setting = Setting(library, arguments.liberty, arguments.netlists, arguments.models, arguments.work,
                      arguments.step)
    if arguments.all:
        points = every_point(library, arguments.liberty)
    else:
        points = []
        for cell, source, output, slew, load in arguments.point:
            try:
                slew, load = float(slew), float(load)
            except ValueError:
                raise Failure(f"--point {cell} {source} {output} {slew} {load}: slew and load must be numbers")
            arc_tables(library, cell, source, output, arguments.liberty)
            points.append(Point(cell, slew, load, [(source, output)]))

    # longest runs first, results in the order of the points
    order = sorted(range(len(points)), key=lambda index: -stop_time(points[index]) * len(points[index].arcs))
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = {index: pool.submit(run_point, setting, index, points[index]) for index in order}
        try:
            results = [result for index in range(len(points)) for result in runs[index].result()]
        except BaseException:
            for run in runs.values():
                run.cancel()
            raise

    failed = [result for result in results if not result.passed()]
    for result in results:
        if arguments.failures_only and result.passed():
            continue
        print(result.line())
    print(f"closest to its bound: {closest(results).line()}")
    print(f"table points: {len(results) - len(failed)} of {len(results)} figures within "
          f"{RELATIVE_BOUND * 100:g} % or {ABSOLUTE_BOUND:g} ps at {setting.corner_name}, "
          f"{sum(not result.converged for result in results)} not converged   {verdict(not failed)}")
    return not failed


def closest(results):
    """The figure whose difference takes the largest share of its bound."""
    if not results:
        raise Failure("no figure was simulated")
    return max(results, key=lambda result: abs(result.difference) / allowed(result.fine))


def main():
    parser = argparse.ArgumentParser(description="Simulate points of a Liberty file's delay and "
                                                 "transition tables again with ngspice on the extracted "
                                                 "cells, at a time step and at half of it.")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--netlists", required=True, help="folder of extracted netlists, CELL.spice")
    which = parser.add_mutually_exclusive_group(required=True)
    which.add_argument("--point", nargs=5, action="append", metavar=("CELL", "FROM", "TO", "SLEW", "LOAD"),
                       help="an arc at an input slew (ns) and load (pF) of its tables")
    which.add_argument("--all", action="store_true", help="every point of every arc of the library")
    parser.add_argument("--models", help=f"corner library (default $PDK_ROOT/{CORNER_LIBRARY})")
    parser.add_argument("--step", type=float, default=STEP, help="the coarser maximum step in ps")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--failures-only", action="store_true", help="print only the figures that fail")
    parser.add_argument("--work", default="build/figures/table_points", help="folder for the decks and logs")
    arguments = parser.parse_args()
    if arguments.jobs < 1 or not arguments.step > 0:
        parser.error("--jobs and --step must be positive")

    try:
        passed = check(arguments)
    except Failure as error:
        print(f"check_table_points.py: {error}", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
