#!/usr/bin/env python3
# Deliberate test bug: cuts the select node of one of fa_1's muxes in the
# built GDS, by removing the licons that tie one CIN gate column to li1.
# ==============================================================================
# fa1_select_cut.py   CIN of one fa_1 mux cut in the built layout
# ==============================================================================
# The column cut is the leftmost CIN column whose gates sit beside no rail
# contact, so it belongs to a mux and not to the CIN inverter.
import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/cells/fa_1.gds"
layout = db.Layout()
layout.read(path)
top = layout.top_cell()


def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.find_layer(layer, datatype))).merged()


poly, licon, li1 = region(66, 20), db.Region(top.begin_shapes_rec(layout.find_layer(66, 44))), region(67, 20)
mcon, met1, diff = region(67, 44), region(68, 20), region(65, 20)
height = top.bbox().height()

# ---- CIN net ----------------------------------------------------------------
start = None
for shape in top.shapes(layout.find_layer(67, 5)).each(db.Shapes.STexts):
    if shape.text.string == "CIN":
        start = db.Point(shape.text.x, shape.text.y)
if start is None:
    sys.exit(f"{path}: no CIN label on li1")


def touching(pieces, by):
    return db.Region([p for p in pieces.each() if not (db.Region(p) & by).is_empty()])


net_li1 = db.Region([p for p in li1.each() if p.inside(start) or p.bbox().contains(start)])
net_met1 = db.Region()
while True:
    grown_met1 = touching(met1, net_li1 & mcon)
    grown_li1 = net_li1 + touching(li1, grown_met1 & mcon)
    grown_li1.merge()
    if grown_li1.area() == net_li1.area() and grown_met1.area() == net_met1.area():
        break
    net_li1, net_met1 = grown_li1, grown_met1
columns = touching(poly, net_li1 & licon)

# ---- a mux column -----------------------------------------------------------
rails = db.Region([p for p in li1.each() if p.bbox().bottom <= 0 or p.bbox().top >= height])
sources_drains = (diff - poly).merged()
chosen = None
for column in sorted(columns.each(), key=lambda p: p.bbox().left):
    gates = db.Region(column) & diff
    beside = touching(sources_drains, gates.sized(5))
    if (beside & licon & rails).is_empty():
        chosen = column
        break
if chosen is None:
    sys.exit(f"{path}: no CIN column of a mux found")

# ---- cut --------------------------------------------------------------------
cut = 0
licon_layer = layout.find_layer(66, 44)
for shape in list(top.shapes(licon_layer).each()):
    if not (db.Region(shape.polygon) & db.Region(chosen)).is_empty():
        top.shapes(licon_layer).erase(shape)
        cut += 1
if cut == 0:
    sys.exit(f"{path}: the chosen CIN column holds no licon")
layout.write(path)
box = chosen.bbox()
print(f"{path}: {cut} licons removed from the CIN column at x = {box.left / 1000:.3f} um")
