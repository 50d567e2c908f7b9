#!/usr/bin/env python3
# ==============================================================================
# check_specify.py   specify delays against the Liberty tables
# ==============================================================================

import argparse
import math
import pathlib
import re
import sys

from liberty_to_verilog import AXES, MIDDLE, POINTS, Failure, attribute, read_liberty, text, time_scale

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PATH   = re.compile(rf"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*({NUMBER})\s*,\s*({NUMBER})\s*\)")


# ---- expected delays ----------------------------------------------------------
# The entry is looked up here rather than through the generator, so an
# indexing fault in one is not repeated in the other.

def entry(table, where):
    values = table.get_attributes("values")
    rows = []
    for row in values[0] if values else []:
        try:
            rows.append([float(word) for word in text(row).split(",")])
        except ValueError:
            raise Failure(f"{where}: values row {text(row)!r} is not a list of numbers")
    if len(rows) != POINTS or any(len(row) != POINTS for row in rows):
        raise Failure(f"{where}: values are not {POINTS} x {POINTS}, so entry "
                      f"({MIDDLE}, {MIDDLE}) is not the middle one")
    return rows[MIDDLE - 1][MIDDLE - 1]


def expected_paths(library, path):
    scale = time_scale(library, path)
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")
                 if group.args}
    cells = {}

    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        paths = cells.setdefault(name, {})
        for pin in cell.get_groups("pin"):
            target = text(pin.args[0])
            for timing in pin.get_groups("timing"):
                sources = (attribute(timing, "related_pin", f"{path}: cell {name}") or "").split()
                where = f"{path}: cell {name}, arc {' '.join(sources)} to {target}"
                delays = []
                for kind in ("cell_rise", "cell_fall"):
                    tables = timing.get_groups(kind)
                    if len(tables) != 1:
                        raise Failure(f"{where}: {len(tables)} {kind} tables, one is needed")
                    template = templates.get(text(tables[0].args[0]) if tables[0].args else None)
                    if template is None or {attribute(template, "variable_1", where),
                                            attribute(template, "variable_2", where)} != set(AXES):
                        raise Failure(f"{where}: {kind} is not a table over {AXES[0]} and {AXES[1]}")
                    delays.append(scale * entry(tables[0], f"{where}: {kind}"))

                # One module path stands for every timing group of its pin
                # pair, with the larger entry of each edge.
                for source in sources:
                    earlier = paths.get((source, target), delays)
                    paths[(source, target)] = [max(delays[0], earlier[0]), max(delays[1], earlier[1])]
    return cells


# ---- written delays -----------------------------------------------------------

def written_paths(path, name, liberty_path):
    try:
        source = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise Failure(f"{path}: missing, but {liberty_path} holds cell {name}")
    except OSError as error:
        raise Failure(f"{path}: cannot be read ({error.strerror})")

    source = re.sub(r"//[^\n]*|/\*.*?\*/", " ", source, flags=re.S)
    body = re.search(rf"\bmodule\s+{re.escape(name)}\s*\((.*?)\bendmodule\b", source, flags=re.S)
    if not body:
        raise Failure(f"{path}: holds no complete module {name}")

    blocks = re.findall(r"\bspecify\b(.*?)\bendspecify\b", body[1], flags=re.S)
    if len(blocks) > 1 or body[1].count("specify") != 2 * len(blocks):
        raise Failure(f"{path}: specify block of {name} is not closed exactly once")

    paths = {}
    for statement in blocks[0].split(";")[:-1] if blocks else []:
        match = PATH.fullmatch(statement.strip())
        if not match:
            raise Failure(f"{path}: unreadable specify statement {statement.strip()!r}")
        key = (match[1], match[2])
        if key in paths:
            raise Failure(f"{path}: path ({key[0]} => {key[1]}) is given twice")
        paths[key] = [float(match[3]), float(match[4])]
    if blocks and blocks[0].split(";")[-1].strip():
        raise Failure(f"{path}: specify block of {name} ends without a semicolon")
    return paths


# ---- main ---------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Check specify delays against a Liberty file.")
    parser.add_argument("--verilog", required=True, type=pathlib.Path, help="folder of CELL.v")
    parser.add_argument("liberty", help="Liberty file the models were written from")
    arguments = parser.parse_args()

    faults = []
    count = 0
    try:
        cells = expected_paths(read_liberty(arguments.liberty), arguments.liberty)
        for name, expected in cells.items():
            path = arguments.verilog / f"{name}.v"
            written = written_paths(path, name, arguments.liberty)
            for key in sorted(set(expected) | set(written)):
                arc = f"{path}: ({key[0]} => {key[1]})"
                if key not in written:
                    faults.append(f"{arc} is missing")
                elif key not in expected:
                    faults.append(f"{arc} is not a timing arc of {arguments.liberty}")
                else:
                    count += 1
                    for edge, found, wanted in zip(("rise", "fall"), written[key], expected[key]):
                        if not math.isclose(found, wanted, rel_tol=1e-9, abs_tol=1e-12):
                            faults.append(f"{arc} {edge} is {found} ns, the Liberty entry is {wanted} ns")
    except Failure as error:
        sys.exit(f"check_specify.py: {error}")

    for fault in faults:
        print(f"check_specify.py: {fault}")
    if faults:
        sys.exit(f"check_specify.py: {len(faults)} faults in {arguments.verilog}")
    print(f"check_specify.py: {count} paths in {len(cells)} cells match {arguments.liberty}")


if __name__ == "__main__":
    main()
