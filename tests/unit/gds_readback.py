#!/usr/bin/env python3
# ==============================================================================
# gds_readback.py   GDS read through KLayout against a shape list
# ==============================================================================
# The list holds one line a shape, in nm:
#   box  LAYER DATATYPE X0 Y0 X1 Y1
#   text LAYER DATATYPE X Y STRING
# Exit status 2 means KLayout could not be loaded, which the test counts as a
# failure and never as a skip.

import collections
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"klayout.db cannot be imported by {sys.executable}: {error}")
    sys.exit(2)


def listed(path):
    found = collections.Counter()
    with open(path) as lines:
        for line in lines:
            words = line.split()
            if not words:
                continue
            if words[0] == "box" and len(words) == 7:
                found[("box", *map(int, words[1:]))] += 1
            elif words[0] == "text" and len(words) == 6:
                found[("text", *map(int, words[1:5]), words[5])] += 1
            else:
                raise SystemExit(f"{path}: unreadable line: {line.rstrip()}")
    return found


def read_back(path):
    layout = db.Layout()
    layout.read(path)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise SystemExit(f"{path}: database unit {layout.dbu} um, expected 0.001")

    found = collections.Counter()
    problems = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
                    box = shape.bbox()
                    found[("box", info.layer, info.datatype, box.left, box.bottom, box.right, box.top)] += 1
                elif shape.is_text():
                    text = shape.text
                    found[("text", info.layer, info.datatype, text.x, text.y, text.string)] += 1
                else:
                    problems.append(f"{cell.name}: {info.layer}/{info.datatype}: not a box or label: {shape}")
    return found, problems


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: gds_readback.py GDS LIST")
    expected = listed(sys.argv[2])
    actual, problems = read_back(sys.argv[1])

    for item in sorted((expected - actual).elements(), key=str):
        problems.append(f"drawn but not in the GDS: {' '.join(map(str, item))}")
    for item in sorted((actual - expected).elements(), key=str):
        problems.append(f"in the GDS but not drawn: {' '.join(map(str, item))}")

    for problem in problems:
        print(problem)
    print(f"{sum(expected.values())} listed, {sum(actual.values())} read back, {len(problems)} problems")
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
