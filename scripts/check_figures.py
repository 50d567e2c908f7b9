#!/usr/bin/env python3
# ==============================================================================
# check_figures.py   Liberty figures against second calculations
# ==============================================================================

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

from liberty_to_verilog import Failure, numbers, read_liberty, text

EPSILON_0         = 8.8541878128e-12
CAPACITANCE_RANGE = (1.0, 1.6)
LEAKAGE_RANGE     = (0.95, 1.05)
KIT_PREFIX        = "sky130_fd_pr__"
FET_MODELS        = "sky130A/libs.tech/combined/continuous/models_fet.spice"
CORNER_LIBRARY    = "sky130A/libs.tech/combined/sky130.lib.spice"
CURRENT_VECTOR    = "supply_current"

SUPPLY_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
SCALES      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
               "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FARADS      = {"ff": 1e-15, "pf": 1e-12}
NANOWATTS   = {"pw": 1e-3, "nw": 1.0, "uw": 1e3, "mw": 1e6, "w": 1e9}


# ---- numbers ------------------------------------------------------------------

def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                         word.strip().lower())
    if not match:
        raise ValueError(f"{word!r} is not a number")
    value = float(match[1])
    return value * SCALES[match[2]] if match[2] else value


def length_um(word):
    # CDL lengths are in um when bare; with a scale suffix they are in metres,
    # so 0.75u and 750n both give 0.75 um.
    value = spice_number(word)
    return value if re.fullmatch(r"[-+.\de]+", word.strip().lower()) else value * 1e6


def spice_lines(path):
    try:
        raw = pathlib.Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise Failure(f"{path}: cannot be read ({error.strerror})")

    lines = []
    for number, line in enumerate(raw, 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Failure(f"{path}: line {number}: continuation with no line before it")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    return lines


# ---- Liberty ------------------------------------------------------------------

def attribute(group, name, where):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise Failure(f"{where}: {name} is given {len(values)} times")
    if not values:
        raise Failure(f"{where}: has no {name}")
    return values[0]


def number(group, name, where):
    value = attribute(group, name, where)
    try:
        return float(text(value))
    except ValueError:
        raise Failure(f"{where}: {name} {text(value)!r} is not a number")


def find_cell(library, name, path):
    cells = [cell for cell in library.get_groups("cell") if cell.args and text(cell.args[0]) == name]
    if len(cells) != 1:
        raise Failure(f"{path}: holds cell {name} {len(cells)} times, not once")
    return cells[0]


def capacitance_farads(library, path):
    unit = attribute(library, "capacitive_load_unit", path)
    try:
        scale, name = float(text(unit[0])), text(unit[1]).lower()
        return scale * FARADS[name]
    except (TypeError, ValueError, IndexError, KeyError):
        raise Failure(f"{path}: capacitive_load_unit {unit!r} is not understood")


def leakage_nanowatts(library, path):
    unit = text(attribute(library, "leakage_power_unit", path))
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([pnum]?w)\s*", unit.lower())
    if not match:
        raise Failure(f"{path}: leakage_power_unit {unit!r} is not understood")
    return float(match[1]) * NANOWATTS[match[2]]


def pin_capacitance(library, cell_name, pin_name, path):
    cell = find_cell(library, cell_name, path)
    pins = [pin for pin in cell.get_groups("pin") if pin.args and text(pin.args[0]) == pin_name]
    if len(pins) != 1:
        raise Failure(f"{path}: cell {cell_name} has pin {pin_name} {len(pins)} times, not once")
    where = f"{path}: cell {cell_name}, pin {pin_name}"
    return number(pins[0], "capacitance", where) * capacitance_farads(library, path)


def optional(group, name):
    values = group.get_attributes(name)
    return text(values[0]) if len(values) == 1 else None


def state_text(when):
    return re.sub(r"\s+", "", when or "")


def leakage_power(library, cell_name, when, path):
    cell = find_cell(library, cell_name, path)
    groups = [group for group in cell.get_groups("leakage_power")
              if state_text(optional(group, "when")) == state_text(when)]
    if len(groups) != 1:
        raise Failure(f'{path}: cell {cell_name} has leakage_power when "{when}" {len(groups)} times, '
                      f'not once')
    where = f'{path}: cell {cell_name}, leakage_power when "{when}"'
    return number(groups[0], "value", where) * leakage_nanowatts(library, path)


def outputs(library, cell_name, path):
    cell = find_cell(library, cell_name, path)
    return {text(pin.args[0]) for pin in cell.get_groups("pin")
            if pin.args and optional(pin, "direction") == "output"}


def process_corner(library, path):
    # avid names its corners process_temperature_voltage, as in tt_025C_3v30.
    name = text(attribute(library, "default_operating_conditions", path))
    match = re.fullmatch(r"([a-z]+)_\w+", name or "")
    if not match:
        raise Failure(f"{path}: default_operating_conditions {name!r} does not begin with a "
                      f"process corner")
    return match[1]


# ---- gate capacitance ---------------------------------------------------------

class Device:
    def __init__(self, name, gate, model, width, length, fingers, copies):
        self.name    = name
        self.gate    = gate
        self.model   = model
        self.width   = width
        self.length  = length
        self.fingers = fingers
        self.copies  = copies

    def area_um2(self):
        # avid draws nf fingers that are each w wide, unlike BSIM, whose w
        # spans all fingers.
        return self.width * self.length * self.fingers * self.copies


def read_cdl(path, cell):
    devices, ports, inside = [], None, False
    for number, line in spice_lines(path):
        words = line.split()
        head = words[0].lower()
        where = f"{path}: line {number}"

        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                if ports is not None:
                    raise Failure(f"{where}: subcircuit {cell} is defined twice")
                ports = words[2:]
            continue
        if not inside:
            continue
        if head == ".ends":
            inside = False
            continue
        if head[0] not in "mx":
            raise Failure(f"{where}: element {words[0]} is not a FET")

        # name, drain, gate, source, body, model
        if len(words) < 6:
            raise Failure(f"{where}: {words[0]} needs drain, gate, source, body and model")
        parameters = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise Failure(f"{where}: {word!r} is not key=value")
            parameters[key.lower()] = value
        if "w" not in parameters or "l" not in parameters:
            raise Failure(f"{where}: {words[0]} needs w and l")

        # size and multipliers
        try:
            width = length_um(parameters["w"])
            length = length_um(parameters["l"])
            fingers = spice_number(parameters.get("nf", "1"))
            copies = spice_number(parameters.get("m", parameters.get("mult", "1")))
        except ValueError as error:
            raise Failure(f"{where}: {words[0]}: {error}")
        if not (width > 0 and length > 0):
            raise Failure(f"{where}: w and l of {words[0]} must be positive")
        if fingers < 1 or fingers != int(fingers) or copies < 1 or copies != int(copies):
            raise Failure(f"{where}: nf and m of {words[0]} must be whole numbers, 1 or more")
        devices.append(Device(words[0], words[2], words[5], width, length, int(fingers), int(copies)))

    if ports is None:
        raise Failure(f"{path}: holds no subcircuit {cell}")
    if inside:
        raise Failure(f"{path}: subcircuit {cell} has no .ends")
    return ports, devices


def kit_model(name):
    # avid takes nfet_g5v0d10v5 for the kit's full name.
    lower = name.lower()
    return lower if lower.startswith(KIT_PREFIX) else KIT_PREFIX + lower


def read_oxide(path, models):
    # subcircuits of the devices
    lines = spice_lines(path)
    starts = {}
    for index, (number, line) in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in models:
            starts.setdefault(words[1].lower(), index)

    oxide = {}
    for model in sorted(models):
        if model not in starts:
            raise Failure(f"{path}: holds no subcircuit {model}")
        # first .model group
        for number, line in lines[starts[model] + 1:]:
            head = line.split()[0].lower()
            if head in (".model", ".ends"):
                break
        else:
            head = None
        if head != ".model":
            raise Failure(f"{path}: subcircuit {model} has no .model")

        where = f"{path}: line {number}, first .model of {model}"
        # oxide parameters
        values = {key.lower(): value for key, value in
                  re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line)}
        found = []
        for key in ("epsrox", "toxe"):
            if key not in values:
                raise Failure(f"{where}: has no {key}")
            try:
                found.append(spice_number(values[key]))
            except ValueError:
                raise Failure(f"{where}: {key} {values[key]!r} is not a number")
            if not found[-1] > 0:
                raise Failure(f"{where}: {key} {values[key]} is not positive")
        oxide[model] = tuple(found)
    return oxide


def gate_capacitance(devices, pin, oxide):
    total = 0.0
    for device in devices:
        if device.gate == pin:
            epsrox, toxe = oxide[kit_model(device.model)]
            total += device.area_um2() * 1e-12 * EPSILON_0 * epsrox / toxe
    return total


def compare_capacitance(liberty, intrinsic):
    ratio = liberty / intrinsic
    return ratio, CAPACITANCE_RANGE[0] <= ratio <= CAPACITANCE_RANGE[1]


# ---- leakage ------------------------------------------------------------------

def parse_state(when, path):
    levels = {}
    for literal in re.split(r"[&*]|\s+", when.strip()):
        if not literal:
            continue
        match = re.fullmatch(r"(!?)(\w+)", literal)
        if not match or match[2] in levels:
            raise Failure(f'{path}: when "{when}" is not a product of pin levels')
        levels[match[2]] = not match[1]
    if not levels:
        raise Failure(f'{path}: when "{when}" names no pin')
    return levels


def netlist_ports(path, cell):
    found = []
    for number, line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            found.append(words[2:])
    if len(found) != 1:
        raise Failure(f"{path}: holds subcircuit {cell} {len(found)} times, not once")
    return found[0]


def deck_text(cell, ports, levels, open_pins, vdd, temperature, corner, library, netlist):
    # sources and ports
    connections = []
    sources = [f"Vsupply vdd 0 {vdd:g}"]
    for port in ports:
        if port in SUPPLY_NETS:
            connections.append(SUPPLY_NETS[port])
        elif port in levels:
            node = f"in_{port.lower()}"
            sources.append(f"Vin_{port.lower()} {node} 0 {vdd if levels[port] else 0:g}")
            connections.append(node)
        elif port in open_pins:
            connections.append(f"out_{port.lower()}")
        else:
            raise Failure(f"{netlist}: port {port} of {cell} is neither a supply, an output nor "
                          f"given a level")

    # Each input has a source of its own, so the supply current excludes gate
    # current, as in avid's characterisation deck.
    return "\n".join([
        f"* leakage of {cell} at {corner}, {temperature:g} C, {vdd:g} V",
        f'.lib "{pathlib.Path(library).resolve()}" {corner}',
        f'.include "{pathlib.Path(netlist).resolve()}"',
        f".temp {temperature:g}",
        "",
        *sources,
        f"X1 {' '.join(connections)} {cell}",
        "",
        ".control",
        "op",
        f"let {CURRENT_VECTOR} = -i(vsupply)",
        f"print {CURRENT_VECTOR}",
        ".endc",
        ".end",
        "",
    ])


def supply_current(output, log):
    for line in output.splitlines():
        if re.search(r"\berror\b", line, flags=re.I):
            raise Failure(f"{log}: ngspice reports {line.strip()!r}")

    lines = [line for line in output.splitlines() if line.strip().lower().startswith(CURRENT_VECTOR)]
    if len(lines) != 1:
        raise Failure(f"{log}: {len(lines)} lines give {CURRENT_VECTOR}, one is needed")
    match = re.fullmatch(rf"\s*{CURRENT_VECTOR}\s*=\s*(\S+)\s*", lines[0], flags=re.I)
    try:
        current = float(match[1]) if match else math.nan
    except ValueError:
        current = math.nan
    if not math.isfinite(current):
        raise Failure(f"{log}: {lines[0].strip()!r} cannot be read as a current")
    return current


def ngspice_output(deck, work, stem):
    """Runs STEM.sp in its own folder with one thread, and returns what
    ngspice printed and the path of the log that holds it."""
    work = pathlib.Path(work)
    log = work / f"{stem}.log"
    try:
        work.mkdir(parents=True, exist_ok=True)
        (work / ".spiceinit").write_text("set num_threads=1\n")
        (work / f"{stem}.sp").write_text(deck)
    except OSError as error:
        raise Failure(f"{error.filename}: cannot be written ({error.strerror})")

    try:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=work, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise Failure("ngspice: not found on PATH")
    output = result.stdout + result.stderr
    try:
        log.write_text(output)
    except OSError as error:
        raise Failure(f"{log}: cannot be written ({error.strerror})")
    if result.returncode != 0:
        raise Failure(f"{log}: ngspice exited with status {result.returncode}")
    return output, log


def run_ngspice(deck, work):
    return supply_current(*ngspice_output(deck, work, "leakage"))


def compare_leakage(liberty, simulated):
    ratio = liberty / simulated if simulated else math.inf
    return ratio, LEAKAGE_RANGE[0] <= ratio <= LEAKAGE_RANGE[1]


# ---- load limits ----------------------------------------------------------------
# max_capacitance is recomputed from the transition tables: the largest load
# up to which every arc's rise and fall transition at the slowest input slew
# stays within default_max_transition.

def table_axes(templates, table, where):
    name = text(table.args[0]) if table.args else None
    template = templates.get(name)
    if template is None:
        raise Failure(f"{where}: template {name} is not a lu_table_template of the library")
    axes = {}
    for index in ("index_1", "index_2"):
        variable = optional(template, "variable_" + index[-1])
        points = table.get_attributes(index) or template.get_attributes(index)
        if not points:
            raise Failure(f"{where}: has no {index}")
        axes[variable] = numbers(points[0], f"{where}: {index}")
    if set(axes) != {"input_net_transition", "total_output_net_capacitance"}:
        raise Failure(f"{where}: runs over {', '.join(map(str, axes))}, not input slew and load")
    values = table.get_attributes("values")
    if len(values) != 1:
        raise Failure(f"{where}: values are given {len(values)} times, once is needed")
    rows = [numbers(row, f"{where}: values") for row in values[0]]
    first = optional(template, "variable_1")
    slews, loads = axes["input_net_transition"], axes["total_output_net_capacitance"]
    expected = (len(slews), len(loads)) if first == "input_net_transition" else (len(loads), len(slews))
    if len(rows) != expected[0] or any(len(row) != expected[1] for row in rows):
        raise Failure(f"{where}: values do not fill a {expected[0]} x {expected[1]} table")
    if first != "input_net_transition":
        rows = [list(column) for column in zip(*rows)]
    return slews, loads, rows


def load_limit(transitions, loads, limit):
    """Largest load up to which every row of transitions stays within limit,
    or None when the first load already exceeds it."""
    best = None
    for index, load in enumerate(loads):
        if any(row[index] > limit for row in transitions):
            break
        best = load
    return best


def max_capacitance_pins(library, path):
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")
                 if group.args}
    limit = number(library, "default_max_transition", path)
    checked = []
    for cell in library.get_groups("cell"):
        cell_name = text(cell.args[0])
        for pin in cell.get_groups("pin"):
            if optional(pin, "direction") != "output":
                continue
            where = f"{path}: cell {cell_name}, pin {text(pin.args[0])}"
            written = number(pin, "max_capacitance", where)
            transitions, loads = [], None
            for timing in pin.get_groups("timing"):
                for kind in ("rise_transition", "fall_transition"):
                    tables = timing.get_groups(kind)
                    if len(tables) != 1:
                        raise Failure(f"{where}: {len(tables)} {kind} tables in one timing group")
                    slews, table_loads, rows = table_axes(templates, tables[0], f"{where}, {kind}")
                    if slews[-1] != limit:
                        raise Failure(f"{where}, {kind}: top slew {slews[-1]:g} is not "
                                      f"default_max_transition {limit:g}")
                    if loads is not None and table_loads != loads:
                        raise Failure(f"{where}: transition tables differ in their loads")
                    loads = table_loads
                    transitions.append(rows[-1])
            if not transitions:
                raise Failure(f"{where}: output has no transition table")
            computed = load_limit(transitions, loads, limit)
            if computed is None:
                raise Failure(f"{where}: no load keeps the transition within {limit:g}")
            checked.append((cell_name, text(pin.args[0]), written, computed))
    if not checked:
        raise Failure(f"{path}: holds no output pin")
    return checked


# ---- commands -----------------------------------------------------------------

def kit_file(given, relative):
    if given:
        return pathlib.Path(given)
    if not os.environ.get("PDK_ROOT"):
        raise Failure(f"PDK_ROOT is not set, so {relative} cannot be found; give --models")
    return pathlib.Path(os.environ["PDK_ROOT"]) / relative


def verdict(passed):
    return "pass" if passed else "FAIL"


def check_capacitance(arguments):
    # Liberty figure
    library = read_liberty(arguments.liberty)
    liberty = pin_capacitance(library, arguments.cell, arguments.pin, arguments.liberty)

    # gate oxide of the pin
    ports, devices = read_cdl(arguments.cdl, arguments.cell)
    if arguments.pin not in ports:
        raise Failure(f"{arguments.cdl}: {arguments.pin} is not a port of {arguments.cell}")
    on_pin = [device for device in devices if device.gate == arguments.pin]
    if not on_pin:
        raise Failure(f"{arguments.cdl}: no device of {arguments.cell} has its gate on {arguments.pin}")

    models = kit_file(arguments.models, FET_MODELS)
    oxide = read_oxide(models, {kit_model(device.model) for device in on_pin})
    intrinsic = gate_capacitance(on_pin, arguments.pin, oxide)

    ratio, passed = compare_capacitance(liberty, intrinsic)
    print(f"capacitance  {arguments.cell} pin {arguments.pin}   liberty {liberty * 1e15:.4g} fF   "
          f"gate oxide {intrinsic * 1e15:.4g} fF   ratio {ratio:.3f}   "
          f"bounds {CAPACITANCE_RANGE[0]:.2f} to {CAPACITANCE_RANGE[1]:.2f}   {verdict(passed)}")
    return passed


def check_leakage(arguments):
    # Liberty figures
    path = arguments.liberty
    library = read_liberty(path)
    liberty = leakage_power(library, arguments.cell, arguments.when, path)
    vdd = number(library, "nom_voltage", path)
    temperature = number(library, "nom_temperature", path)
    corner = process_corner(library, path)
    levels = parse_state(arguments.when, path)
    open_pins = outputs(library, arguments.cell, path)

    # corner library
    models = kit_file(arguments.models, CORNER_LIBRARY)
    sections = [line.split() for number, line in spice_lines(models)]
    if [".lib", corner] not in [[word.lower() for word in words] for words in sections]:
        raise Failure(f"{models}: has no section .lib {corner}")

    # operating point
    ports = netlist_ports(arguments.netlist, arguments.cell)
    missing = sorted(set(levels) - set(ports))
    if missing:
        raise Failure(f'{arguments.netlist}: {arguments.cell} has no port {", ".join(missing)} of when '
                      f'"{arguments.when}"')
    deck = deck_text(arguments.cell, ports, levels, open_pins, vdd, temperature, corner, models,
                     arguments.netlist)
    simulated = run_ngspice(deck, arguments.work) * vdd * 1e9

    ratio, passed = compare_leakage(liberty, simulated)
    print(f"leakage      {arguments.cell} when {arguments.when}   liberty {liberty:.4g} nW   "
          f"ngspice {simulated:.4g} nW   ratio {ratio:.3f}   "
          f"bounds {LEAKAGE_RANGE[0]:.2f} to {LEAKAGE_RANGE[1]:.2f}   {verdict(passed)}")
    return passed


def check_max_capacitance(arguments):
    library = read_liberty(arguments.liberty)
    passed = True
    for cell, pin, written, computed in max_capacitance_pins(library, arguments.liberty):
        # both come from the printed tables, so they must be equal to print precision
        equal = math.isclose(written, computed, rel_tol=1e-6)
        passed = passed and equal
        print(f"max_capacitance  {cell} pin {pin}   liberty {written:g}   from the tables {computed:g}   "
              f"{verdict(equal)}")
    return passed


def main():
    parser = argparse.ArgumentParser(description="Check Liberty figures of a cell against a second "
                                                 "calculation.")
    commands = parser.add_subparsers(dest="command", required=True)

    capacitance = commands.add_parser("capacitance", help="pin capacitance against the gate oxide")
    capacitance.add_argument("--liberty", required=True)
    capacitance.add_argument("--cell", required=True)
    capacitance.add_argument("--pin", required=True)
    capacitance.add_argument("--cdl", required=True, help="schematic holding .subckt CELL")
    capacitance.add_argument("--models", help=f"FET models (default $PDK_ROOT/{FET_MODELS})")

    leakage = commands.add_parser("leakage", help="leakage power against an ngspice operating point")
    leakage.add_argument("--liberty", required=True)
    leakage.add_argument("--cell", required=True)
    leakage.add_argument("--when", required=True, help='input state, as in "!A"')
    leakage.add_argument("--netlist", required=True, help="extracted netlist holding .subckt CELL")
    leakage.add_argument("--models", help=f"corner library (default $PDK_ROOT/{CORNER_LIBRARY})")
    leakage.add_argument("--work", default="build/figures", help="folder for the deck and log")

    max_capacitance = commands.add_parser("max-capacitance",
                                          help="each output's max_capacitance against its transition tables")
    max_capacitance.add_argument("--liberty", required=True)
    arguments = parser.parse_args()

    checks = {"capacitance": check_capacitance, "leakage": check_leakage,
              "max-capacitance": check_max_capacitance}
    try:
        passed = checks[arguments.command](arguments)
    except Failure as error:
        print(f"check_figures.py: {error}", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
