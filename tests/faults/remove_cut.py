#!/usr/bin/env python3
# Deliberate test bug: removes one of the two licons of one diffusion contact
# in a built cell, for the cut-count checker to find.
# ==============================================================================
# remove_cut.py     one cut of a two-cut contact removed
# ==============================================================================
# The contact is the first diffusion contact, left to right and bottom to
# top, that holds exactly two licons. Its upper or right cut is removed. The
# layout keeps one cut there, so the kit's rules and LVS still pass.
import argparse
import sys

import klayout.db as db

parser = argparse.ArgumentParser(description="remove one cut of a two-cut contact")
parser.add_argument("gds", help="built cell, damaged in place unless --out is given")
parser.add_argument("--out", help="write the damaged copy here")
args = parser.parse_args()

layout = db.Layout()
try:
    layout.read(args.gds)
except RuntimeError as error:
    sys.exit(f"{args.gds}: {error}")
top = layout.top_cell()
if top is None:
    sys.exit(f"{args.gds}: no top cell")


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        sys.exit(f"{args.gds}: no shapes on {layer}/{datatype}")
    return db.Region(top.begin_shapes_rec(index))


diff, poly, li1 = region(65, 20).merged(), region(66, 20).merged(), region(67, 20).merged()
licon_layer = layout.find_layer(66, 44)

# ---- contacts on source and drain ---------------------------------------------
sources_drains = diff - poly
contacts = (sources_drains & li1).merged()
chosen = None
for contact in sorted(contacts.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
    cuts = [shape for shape in top.shapes(licon_layer).each()
            if contact.bbox().contains(shape.bbox().center()) and contact.inside(shape.bbox().center())]
    if len(cuts) == 2:
        chosen = (contact, cuts)
        break
if chosen is None:
    sys.exit(f"{args.gds}: no diffusion contact with exactly two licons")

# ---- damage -------------------------------------------------------------------
contact, cuts = chosen
removed = max(cuts, key=lambda shape: (shape.bbox().center().y, shape.bbox().center().x))
box = removed.bbox()
top.shapes(licon_layer).erase(removed)
layout.write(args.out or args.gds)
print(f"{args.out or args.gds}: licon at x = {box.left / 1000:.3f}, y = {box.bottom / 1000:.3f} um removed, "
      f"one of two in the contact at x = {contact.bbox().center().x / 1000:.3f}, "
      f"y = {contact.bbox().center().y / 1000:.3f} um")
