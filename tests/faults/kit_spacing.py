#!/usr/bin/env python3
# Deliberate test bug: moves the li1 gate pad of one pin in a built cell
# sideways, so that its spacing to the next li1 is exactly the kit's li.3.
# ==============================================================================
# kit_spacing.py    one li1 spacing moved to the kit rule
# ==============================================================================
# The pad moves with its pin shape and label, by the rule's margin, towards
# the nearest li1 that stands at the drawn spacing beside it. Its licons stay,
# so the pad's enclosure of them on the far side drops by the same margin to
# the kit value, and the kit's rules and LVS still pass.
import argparse
import decimal
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import rule_table  # noqa: E402

parser = argparse.ArgumentParser(description="move one li1 pad to the kit spacing")
parser.add_argument("gds", help="built cell, damaged in place unless --out is given")
parser.add_argument("--pin", default="A", help="label of the pad to move")
parser.add_argument("--rules", default=str(ROOT / "tech/rules.toml"))
parser.add_argument("--out", help="write the damaged copy here")
args = parser.parse_args()

try:
    rules = rule_table.load(args.rules)
    if "li.3" not in rules:
        raise rule_table.RuleTableError(f"{args.rules}: no rule li.3")
    drawn = rule_table.drawn_nm(rules, "li.3")
except rule_table.RuleTableError as error:
    sys.exit(str(error))
except UnicodeDecodeError as error:
    sys.exit(f"{args.rules}: {error}")
kit = int((decimal.Decimal(rules["li.3"]["kit"]) * 1000).to_integral_value())

layout = db.Layout()
try:
    layout.read(args.gds)
except RuntimeError as error:
    sys.exit(f"{args.gds}: {error}")
top = layout.top_cell()
if top is None:
    sys.exit(f"{args.gds}: no top cell")
li1_layer, pin_layer, label_layer = (layout.find_layer(*pair) for pair in ((67, 20), (67, 16), (67, 5)))
li1 = db.Region(top.begin_shapes_rec(li1_layer)).merged()

# ---- pad of the pin -------------------------------------------------------------
labels = [shape for shape in top.shapes(label_layer).each(db.Shapes.STexts) if shape.text.string == args.pin]
if len(labels) != 1:
    sys.exit(f"{args.gds}: {len(labels)} li1 labels {args.pin}, where one is needed")
spot = db.Point(labels[0].text.x, labels[0].text.y)
pads = [polygon for polygon in li1.each() if polygon.inside(spot)]
if len(pads) != 1:
    sys.exit(f"{args.gds}: label {args.pin} lies on no li1")
pad = pads[0]

# ---- neighbour at the drawn spacing -------------------------------------------------
move = None
for pair in db.Region(pad).separation_check(li1 - db.Region(pad), drawn + 1).each():
    first, second = pair.first, pair.second
    if pair.distance() != drawn or first.dx() != 0 or second.dx() != 0:
        continue
    step = drawn - kit
    move = db.Vector(step if second.p1.x > first.p1.x else -step, 0)
    break
if move is None:
    sys.exit(f"{args.gds}: the {args.pin} pad has no li1 neighbour at {drawn / 1000:.3f} um beside it")

# ---- damage -------------------------------------------------------------------
moved = 0
for layer in (li1_layer, pin_layer, label_layer):
    for shape in list(top.shapes(layer).each()):
        inside = shape.text_pos if shape.is_text() else shape.bbox().center()
        if shape.is_text() and shape.text.string != args.pin:
            continue
        if pad.inside(inside) and (shape.is_text() or shape.bbox().inside(pad.bbox())):
            shape.transform(db.Trans(move))
            moved += 1

after = db.Region(top.begin_shapes_rec(li1_layer)).merged()
narrowest = min((pair.distance() for pair in after.space_check(drawn).each()), default=None)
if narrowest != kit:
    sys.exit(f"{args.gds}: after the move the least li1 spacing is {narrowest}, not the kit's {kit} nm")
layout.write(args.out or args.gds)
print(f"{args.out or args.gds}: {args.pin} pad at x = {pad.bbox().left / 1000:.3f} um moved "
      f"{move.x / 1000:+.3f} um ({moved} shapes); li.3 spacing now {kit / 1000:.3f} um, the kit value")
