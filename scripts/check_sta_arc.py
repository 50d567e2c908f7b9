#!/usr/bin/env python3
# ==============================================================================
# check_sta_arc.py   one cell arc of an OpenSTA report against ngspice
# ==============================================================================
# Exit status 1 means the delays differ by more than the bound, 2 that an
# input could not be read or a run failed.

import argparse
import itertools
import math
import pathlib
import re
import sys

import sympy

from check_figures import (CORNER_LIBRARY, SUPPLY_NETS, capacitance_farads, find_cell, kit_file,
                           netlist_ports, ngspice_output, number, optional, process_corner,
                           spice_lines, verdict)
from liberty_to_verilog import Failure, read_liberty, text, time_scale, translate

BOUND   = 0.10
EDGES   = {"^": "rise", "v": "fall"}
PIN_ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,4})([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
ANY_PIN = re.compile(r"\s[\^v]\s+\S+\s+\(\S+\)\s*$")


# ---- report -------------------------------------------------------------------

class Row:
    def __init__(self, numbers, edge, pin, cell):
        self.edge = edge
        self.pin  = pin
        self.cell = cell
        # A driving pin's row carries the net's capacitance in front.
        if len(numbers) == 4:
            self.cap, self.slew, self.delay, self.time = numbers
        elif len(numbers) == 3:
            self.cap = None
            self.slew, self.delay, self.time = numbers
        else:
            raise ValueError(numbers)


def report_section(path, title):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"{path}: cannot be read ({error.strerror})")
    starts = [index for index, line in enumerate(lines) if line.strip() == f"==== {title}"]
    if len(starts) != 1:
        raise Failure(f'{path}: holds the section "==== {title}" {len(starts)} times, not once')
    section = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("===="):
            break
        section.append(line)
    return section


def pin_rows(section, path):
    rows = {}
    for line in section:
        match = PIN_ROW.match(line)
        if not match:
            if ANY_PIN.search(line):
                raise Failure(f"{path}: row {line.strip()!r} is not understood")
            continue
        try:
            numbers = [float(word) for word in match[1].split()]
            row = Row(numbers, match[2], match[3], match[4])
        except ValueError:
            raise Failure(f"{path}: row {line.strip()!r} is not understood")
        if row.pin in rows:
            raise Failure(f"{path}: pin {row.pin} appears twice in one path")
        rows[row.pin] = row
    if not rows:
        raise Failure(f"{path}: the section holds no pin of a path")
    return rows


def arc_from_report(path, title, instance, from_pin, to_pin):
    rows = pin_rows(report_section(path, title), path)
    missing = [f"{instance}/{pin}" for pin in (from_pin, to_pin) if f"{instance}/{pin}" not in rows]
    if missing:
        raise Failure(f'{path}: the path of "{title}" does not pass {", ".join(missing)}')
    start, end = rows[f"{instance}/{from_pin}"], rows[f"{instance}/{to_pin}"]
    if start.cell != end.cell:
        raise Failure(f"{path}: {instance} is given as {start.cell} and {end.cell}")
    if end.cap is None:
        raise Failure(f"{path}: the row of {instance}/{to_pin} gives no load capacitance")
    return {"cell": end.cell, "slew": start.slew, "load": end.cap, "delay": end.delay,
            "input_edge": EDGES[start.edge], "output_edge": EDGES[end.edge]}


# ---- side states --------------------------------------------------------------

def cell_function(library, cell_name, output, path):
    cell = find_cell(library, cell_name, path)
    pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin") if pin.args}
    if optional(pins.get(output, cell), "direction") != "output":
        raise Failure(f"{path}: {output} is not an output of {cell_name}")
    function = optional(pins[output], "function")
    if not function:
        raise Failure(f"{path}: output {output} of {cell_name} has no function")
    inputs = [name for name, pin in pins.items() if optional(pin, "direction") == "input"]
    return function, inputs


def side_states(function, inputs, from_pin, input_edge, output_edge, where):
    """States of the other inputs in which the edge at from_pin gives the
    output edge that the report names."""
    expression = translate(function, inputs, where)
    others = [pin for pin in inputs if pin != from_pin]
    wanted = 1 if input_edge == output_edge else -1
    states = []
    for levels in itertools.product([False, True], repeat=len(others)):
        state = dict(zip(others, levels))
        values = []
        for level in (False, True):
            known = {sympy.Symbol(pin): value for pin, value in state.items()}
            known[sympy.Symbol(from_pin)] = level
            values.append(bool(expression.subs(known)))
        sense = 0 if values[0] == values[1] else (1 if values[1] else -1)
        if sense == wanted:
            states.append(state)
    if not states:
        raise Failure(f"{where}: no state of {', '.join(others)} gives a {output_edge} output "
                      f"for a {input_edge} input")
    return states


def slowest(delays):
    """The largest delay and its index; the Liberty table holds the slowest
    side state, so that is the one compared."""
    if not delays:
        raise Failure("no delay to compare")
    index = max(range(len(delays)), key=lambda k: delays[k])
    return delays[index], index


def compare(reported, simulated):
    difference = (reported - simulated) / simulated
    # rounding of the quotient must not move a difference of exactly the bound
    return difference, abs(difference) <= BOUND + 1e-12


# ---- ngspice ------------------------------------------------------------------

def deck_text(cell, ports, output, from_pin, states, arc, vdd, temperature, corner, models, netlist):
    ramp = arc["slew"] / 0.6
    start = 1.0
    stop = start + ramp + 10.0 + 200.0 * arc["load"]
    low, high = (0, vdd) if arc["input_edge"] == "rise" else (vdd, 0)
    half = vdd / 2
    lines = [
        f"* {cell} {from_pin} to {output} at {corner}, slew {arc['slew']:g} ns, load {arc['load']:g} pF",
        f'.lib "{pathlib.Path(models).resolve()}" {corner}',
        f'.include "{pathlib.Path(netlist).resolve()}"',
        f".temp {temperature:g}",
        f"Vsupply vdd 0 {vdd:g}",
        f"Vedge edge 0 pwl(0 {low:g} {start:g}n {low:g} {start + ramp:g}n {high:g})",
    ]
    for index, state in enumerate(states):
        connections = []
        for port in ports:
            if port in SUPPLY_NETS:
                connections.append(SUPPLY_NETS[port])
            elif port == from_pin:
                connections.append("edge")
            elif port in state:
                node = f"s{index}_{port.lower()}"
                lines.append(f"V{node} {node} 0 {vdd if state[port] else 0:g}")
                connections.append(node)
            else:
                connections.append(f"s{index}_{port.lower()}")
        lines.append(f"X{index} {' '.join(connections)} {cell}")
        lines.append(f"Cload{index} s{index}_{output.lower()} 0 {arc['load']:g}p")
    lines += [".control", f"tran 2p {stop:g}n"]
    for index in range(len(states)):
        lines.append(f"meas tran arc{index} trig v(edge) val={half:g} {arc['input_edge']}=1 "
                     f"targ v(s{index}_{output.lower()}) val={half:g} {arc['output_edge']}=1")
        lines.append(f"print arc{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_delays(output, count, log):
    for line in output.splitlines():
        if re.search(r"\berror\b", line, flags=re.I):
            raise Failure(f"{log}: ngspice reports {line.strip()!r}")
    delays = []
    for index in range(count):
        found = re.findall(rf"^\s*arc{index}\s*=\s*(\S+)\s*$", output, flags=re.M)
        if len(found) != 1:
            raise Failure(f"{log}: arc{index} is printed {len(found)} times, once is needed")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise Failure(f"{log}: arc{index} = {found[0]} is not a delay")
        delays.append(value * 1e9)
    return delays


def run(deck, count, work):
    output, log = ngspice_output(deck, work, "arc")
    return read_delays(output, count, log)


# ---- command ------------------------------------------------------------------

def check(arguments):
    arc = arc_from_report(arguments.report, arguments.section, arguments.instance,
                          arguments.from_pin, arguments.to_pin)

    library = read_liberty(arguments.liberty)
    path = arguments.liberty
    function, inputs = cell_function(library, arc["cell"], arguments.to_pin, path)
    if arguments.from_pin not in inputs:
        raise Failure(f"{path}: {arguments.from_pin} is not an input of {arc['cell']}")
    where = f"{path}: cell {arc['cell']}, pin {arguments.to_pin}"
    states = side_states(function, inputs, arguments.from_pin, arc["input_edge"], arc["output_edge"], where)

    # the report's figures are in the Liberty's units, which the deck takes as ns and pF
    if time_scale(library, path) != 1.0 or capacitance_farads(library, path) != 1e-12:
        raise Failure(f"{path}: time_unit and capacitive_load_unit must be 1ns and 1pf")
    vdd = number(library, "nom_voltage", path)
    temperature = number(library, "nom_temperature", path)
    corner = process_corner(library, path)
    models = kit_file(arguments.models, CORNER_LIBRARY)
    sections = [[word.lower() for word in line.split()] for _, line in spice_lines(models)]
    if [".lib", corner] not in sections:
        raise Failure(f"{models}: has no section .lib {corner}")
    ports = netlist_ports(arguments.netlist, arc["cell"])
    for pin in [*inputs, arguments.to_pin]:
        if pin not in ports:
            raise Failure(f"{arguments.netlist}: {arc['cell']} has no port {pin}")

    deck = deck_text(arc["cell"], ports, arguments.to_pin, arguments.from_pin, states, arc, vdd,
                     temperature, corner, models, arguments.netlist)
    delays = run(deck, len(states), arguments.work)
    simulated, index = slowest(delays)
    difference, passed = compare(arc["delay"], simulated)

    state = " ".join(f"{pin}={int(level)}" for pin, level in states[index].items())
    print(f"sta arc      {arguments.instance} {arguments.from_pin} {arc['input_edge']} to "
          f"{arguments.to_pin} {arc['output_edge']}   slew {arc['slew']:.4g} ns   load "
          f"{arc['load'] * 1e3:.4g} fF   sta {arc['delay'] * 1e3:.1f} ps   ngspice "
          f"{simulated * 1e3:.1f} ps ({state})   difference {difference * 100:+.1f} %   "
          f"bound {BOUND * 100:.0f} %   {verdict(passed)}")
    return passed


def main():
    parser = argparse.ArgumentParser(description="Check one cell arc of an OpenSTA path report "
                                                 "against ngspice on the extracted cell.")
    parser.add_argument("--report", required=True, help="OpenSTA output with ==== section titles")
    parser.add_argument("--section", required=True, help='section title, as in "cin to cout at ..."')
    parser.add_argument("--instance", required=True)
    parser.add_argument("--from", dest="from_pin", required=True)
    parser.add_argument("--to", dest="to_pin", required=True)
    parser.add_argument("--liberty", required=True, help="the Liberty that the report was timed with")
    parser.add_argument("--netlist", required=True, help="extracted netlist holding the cell")
    parser.add_argument("--models", help=f"corner library (default $PDK_ROOT/{CORNER_LIBRARY})")
    parser.add_argument("--work", default="build/figures/sta_arc", help="folder for the deck and log")
    arguments = parser.parse_args()

    try:
        passed = check(arguments)
    except Failure as error:
        print(f"check_sta_arc.py: {error}", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
