#!/usr/bin/env python3
# Deliberate test bug: swaps the A1 and B1 pin labels of aoi21_1 in the
# built GDS, so that the layout's A1 sits on the net of the schematic's B1.
# ==============================================================================
# aoi21_pin_swap.py   A1 and B1 of aoi21_1 swapped in the built layout
# ==============================================================================
import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/cells/aoi21_1.gds"
layout = db.Layout()
layout.read(path)
swap = {"A1": "B1", "B1": "A1"}
swapped = 0
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            if text.string in swap:
                text.string = swap[text.string]
                shape.text = text
                swapped += 1
if swapped != 2:
    sys.exit(f"{path}: found {swapped} labels A1 or B1, expected 2")
layout.write(path)
print(f"{path}: labels A1 and B1 swapped")
