#!/usr/bin/env python3
# ==============================================================================
# liberty_to_verilog.py   Verilog models from Liberty
# ==============================================================================

import argparse
import decimal
import pathlib
import re
import sys
import tomllib

try:
    import sympy
    from liberty.boolean_functions import parse_boolean_function
    from liberty.parser import parse_liberty
    from liberty.types import EscapedString
except ImportError as error:
    sys.exit(f"{sys.argv[0]}: liberty-parser cannot be imported by {sys.executable} ({error})")

SCRIPT     = "scripts/liberty_to_verilog.py"
SUPPLIES   = ("VGND", "VNB", "VPB", "VPWR")
AXES       = ("input_net_transition", "total_output_net_capacitance")
POINTS     = 7
MIDDLE     = 4
TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}


class Failure(Exception):
    pass


# ---- Liberty access -----------------------------------------------------------

def text(value):
    if isinstance(value, EscapedString):
        return value.value
    return None if value is None else str(value)


def attribute(group, name, where):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise Failure(f"{where}: {name} is given {len(values)} times")
    return text(values[0]) if values else None


def read_liberty(path):
    try:
        data = pathlib.Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise Failure(f"{path}: cannot be read ({error.strerror})")

    # The parser counts lines from 0, so one is added for the message.
    try:
        library = parse_liberty(data)
    except Exception as error:
        if hasattr(error, "line_num"):
            detail = f"line {error.line_num + 1}: {error.e!r}"
        else:
            detail = str(error)
        raise Failure(f"{path}: is not readable as Liberty ({detail})")

    if library.group_name != "library":
        raise Failure(f"{path}: top group is {library.group_name}, not library")
    return library


def time_scale(library, path):
    unit = attribute(library, "time_unit", path)
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", unit or "")
    if not match:
        raise Failure(f"{path}: time_unit {unit!r} is not understood")
    return float(match[1]) * TIME_UNITS[match[2]]


def numbers(items, where):
    found = []
    for item in items if isinstance(items, list) else [items]:
        for word in text(item).split(","):
            try:
                found.append(float(word))
            except ValueError:
                raise Failure(f"{where}: {word.strip()!r} is not a number")
    return found


# ---- delay tables -------------------------------------------------------------

def middle_entry(templates, timing, kind, where):
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise Failure(f"{where}: {len(tables)} {kind} tables, one is needed")
    table = tables[0]

    name = text(table.args[0]) if table.args else None
    template = templates.get(name)
    if template is None:
        raise Failure(f"{where}: {kind} uses template {name}, which is not a "
                      f"lu_table_template of the library, so it has no entry "
                      f"({MIDDLE}, {MIDDLE})")
    axes = (attribute(template, "variable_1", where), attribute(template, "variable_2", where))
    if sorted(axes) != sorted(AXES):
        raise Failure(f"{where}: {kind} template {name} runs over {axes[0]} and "
                      f"{axes[1]}, not {AXES[0]} and {AXES[1]}")

    shape = []
    for axis in ("index_1", "index_2"):
        points = table.get_attributes(axis) or template.get_attributes(axis)
        shape.append(len(numbers(points[0], f"{where}: {kind} {axis}")) if points else 0)
    values = table.get_attributes("values")
    if len(values) > 1:
        raise Failure(f"{where}: {kind} values are given {len(values)} times")
    rows = [numbers(row, f"{where}: {kind} values") for row in (values[0] if values else [])]
    if shape != [POINTS, POINTS] or len(rows) != POINTS or any(len(row) != POINTS for row in rows):
        size = f"{len(rows)} x {max((len(row) for row in rows), default=0)}"
        raise Failure(f"{where}: {kind} is a {shape[0]} x {shape[1]} table with "
                      f"{size} values, so it lacks the middle entry "
                      f"({MIDDLE}, {MIDDLE}) of a {POINTS} x {POINTS} table")
    return rows[MIDDLE - 1][MIDDLE - 1]


# ---- cells --------------------------------------------------------------------

class Model:
    def __init__(self, name):
        self.name       = name
        self.directions = {}
        self.supplies   = []
        self.functions  = {}
        self.arcs       = {}
        self.merged     = False


def describe(library, path, delays):
    scale = time_scale(library, path) if delays else None
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")
                 if group.args}
    models = {}

    for cell in library.get_groups("cell"):
        model = Model(text(cell.args[0]))
        where = f"{path}: cell {model.name}"
        if model.name in models:
            raise Failure(f"{where}: defined twice")
        for kind in ("bus", "bundle"):
            if cell.get_groups(kind):
                raise Failure(f"{where}: {kind} pins cannot be modelled")

        model.supplies = [text(pin.args[0]) for pin in cell.get_groups("pg_pin")]
        pins = cell.get_groups("pin")
        for pin in pins:
            name = text(pin.args[0])
            direction = attribute(pin, "direction", f"{where}, pin {name}")
            if direction not in ("input", "output", "inout"):
                raise Failure(f"{where}, pin {name}: direction {direction} cannot be modelled")
            model.directions[name] = direction
        inputs = {name for name, direction in model.directions.items() if direction != "output"}

        for pin in pins:
            name = text(pin.args[0])
            if model.directions[name] != "output":
                continue
            function = attribute(pin, "function", f"{where}, pin {name}")
            if function is None:
                raise Failure(f"{where}, pin {name}: output has no function")
            model.functions[name] = translate(function, inputs, f"{where}, pin {name}")

            for timing in pin.get_groups("timing"):
                related = (attribute(timing, "related_pin", f"{where}, pin {name}") or "").split()
                arc = f"{where}, arc {' '.join(related) or '(no related_pin)'} to {name}"
                if not related or not set(related) <= inputs:
                    raise Failure(f"{arc}: related_pin is not an input of the cell")
                timing_type = attribute(timing, "timing_type", arc) or "combinational"
                if timing_type != "combinational":
                    raise Failure(f"{arc}: timing_type {timing_type} cannot be written as a module path")

                rise = fall = None
                if delays:
                    rise = scale * middle_entry(templates, timing, "cell_rise", arc)
                    fall = scale * middle_entry(templates, timing, "cell_fall", arc)

                # Several timing groups on one pin pair (a positive and a
                # negative unate arc, or arcs under when conditions) become one
                # module path, so the larger entry of each edge is kept.
                for source in related:
                    key = (source, name)
                    if key in model.arcs and delays:
                        model.merged = True
                        rise = max(rise, model.arcs[key][0])
                        fall = max(fall, model.arcs[key][1])
                    model.arcs[key] = (rise, fall)

        models[model.name] = model
    return models


# ---- functions ----------------------------------------------------------------

def translate(function, inputs, where):
    try:
        expression = parse_boolean_function(function)
    except Exception as error:
        reason = str(error).strip().splitlines()[0]
        raise Failure(f'{where}: function "{function}" cannot be translated ({reason})')

    unknown = sorted(symbol.name for symbol in expression.free_symbols if symbol.name not in inputs)
    if unknown:
        raise Failure(f'{where}: function "{function}" names pins that are not inputs '
                      f'of the cell ({", ".join(unknown)})')
    return expression


def verilog(expression):
    if expression is sympy.true:
        return "1'b1"
    if expression is sympy.false:
        return "1'b0"
    if isinstance(expression, sympy.Symbol):
        return expression.name
    if isinstance(expression, sympy.Not):
        return "~" + operand(expression.args[0])
    for kind, symbol in ((sympy.And, "&"), (sympy.Or, "|"), (sympy.Xor, "^")):
        if isinstance(expression, kind):
            return f" {symbol} ".join(operand(argument) for argument in expression.args)
    raise Failure(f"{expression} has no Verilog operator")


def operand(expression):
    written = verilog(expression)
    if isinstance(expression, (sympy.Symbol, sympy.Not)) or expression in (sympy.true, sympy.false):
        return written
    return f"({written})"


def equivalent(first, second):
    return not sympy.satisfiable(sympy.Xor(first, second))


# ---- Verilog ------------------------------------------------------------------

def delay(value):
    return format(decimal.Decimal(repr(round(value, 12))), "f")


def module(model, ports, liberty_path):
    lines = [
        "// " + "=" * 78,
        f"// {model.name + '.v':<17} Verilog model of {model.name}",
        "// " + "=" * 78,
        f"// Generated by {SCRIPT} from",
        f"// {liberty_path}, do not edit.",
        f"// Path delays are cell_rise and cell_fall at index {MIDDLE} of {POINTS} on both",
        f"// {AXES[0]} and {AXES[1]}, in ns.",
    ]
    if model.merged:
        lines.append("// Where one pin pair has several timing groups, the larger entry of each")
        lines.append("// edge is given.")
    lines += ["", "`timescale 1ns/1ps", "`default_nettype none", "", "`celldefine",
              f"module {model.name} ({', '.join(ports)});"]

    for port in ports:
        direction = model.directions.get(port, "inout")
        lines.append(f"    {direction:<6} wire {port};")

    outputs = [port for port in ports if port in model.functions]
    if outputs:
        width = max(len(port) for port in outputs)
        lines.append("")
        for port in outputs:
            lines.append(f"    assign {port:<{width}} = {verilog(model.functions[port])};")

    order = {port: index for index, port in enumerate(ports)}
    paths = sorted(model.arcs, key=lambda key: (order[key[1]], order[key[0]]))
    if paths:
        width = max(len(f"({source} => {target})") for source, target in paths)
        lines += ["", "    specify"]
        for source, target in paths:
            rise, fall = model.arcs[(source, target)]
            path = f"({source} => {target})"
            lines.append(f"        {path:<{width}} = ({delay(rise)}, {delay(fall)});")
        lines.append("    endspecify")

    lines += ["endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
    return "\n".join(lines)


# ---- ports from the cell files ------------------------------------------------

def cell_ports(cells, model, liberty_path):
    path = cells / f"{model.name}.cell"
    try:
        with open(path, "rb") as source:
            pins = tomllib.load(source).get("pins")
    except FileNotFoundError:
        raise Failure(f"{path}: missing, but {liberty_path} holds cell {model.name}")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{path}: {error}")

    if not isinstance(pins, list) or not all(isinstance(pin, str) for pin in pins):
        raise Failure(f"{path}: pins is not a list of names")
    if len(set(pins)) != len(pins):
        raise Failure(f"{path}: pins repeats a name")

    wanted = set(model.directions) | set(model.supplies) | set(SUPPLIES)
    missing = sorted(wanted - set(pins))
    extra = sorted(set(pins) - wanted)
    if missing or extra:
        detail = []
        if missing:
            detail.append(f"lacks {', '.join(missing)}")
        if extra:
            detail.append(f"has {', '.join(extra)}, which {liberty_path} does not")
        raise Failure(f"{path}: pins {' and '.join(detail)}")
    return pins


# ---- corners ------------------------------------------------------------------

def compare(reference, reference_path, models, path):
    if set(models) != set(reference):
        difference = sorted(set(models) ^ set(reference))
        raise Failure(f"{path}: cells differ from {reference_path} ({', '.join(difference)})")
    for name, model in models.items():
        other = reference[name]
        where = f"{path}: cell {name}"
        if model.directions != other.directions:
            raise Failure(f"{where}: pins differ from {reference_path}")
        for pin, function in model.functions.items():
            if not equivalent(function, other.functions[pin]):
                raise Failure(f"{where}: function of {pin} differs from {reference_path}")
        if set(model.arcs) != set(other.arcs):
            raise Failure(f"{where}: timing arcs differ from {reference_path}")


# ---- main ---------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write a Verilog model of every Liberty cell.")
    parser.add_argument("--cells", required=True, type=pathlib.Path, help="folder of CELL.cell files")
    parser.add_argument("--out", required=True, type=pathlib.Path, help="folder for CELL.v")
    parser.add_argument("liberty", nargs="+", help="Liberty files, the first gives the delays")
    arguments = parser.parse_args()

    try:
        reference_path = arguments.liberty[0]
        reference = describe(read_liberty(reference_path), reference_path, delays=True)
        for path in arguments.liberty[1:]:
            compare(reference, reference_path, describe(read_liberty(path), path, delays=False), path)

        texts = {}
        for name, model in reference.items():
            ports = cell_ports(arguments.cells, model, reference_path)
            texts[name] = module(model, ports, reference_path)
    except Failure as error:
        sys.exit(f"liberty_to_verilog.py: {error}")

    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        for name, content in texts.items():
            (arguments.out / f"{name}.v").write_text(content)
    except OSError as error:
        sys.exit(f"liberty_to_verilog.py: {error.filename}: cannot be written ({error.strerror})")
    print(f"liberty_to_verilog.py: {len(texts)} models in {arguments.out}")


if __name__ == "__main__":
    main()
