#!/usr/bin/env python3
# ==============================================================================
# make_relaxed.py   drawn-value DRC deck from the rule table
# ==============================================================================

import argparse
import decimal
import itertools
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "scripts"))
try:
    import rule_table
except ImportError as error:
    print(f"make_relaxed: rule_table.py cannot be imported from {ROOT / 'scripts'}: {error}", file=sys.stderr)
    sys.exit(1)

DBU      = decimal.Decimal("0.001")
DBU_AREA = DBU * DBU

KINDS    = {"width": 1, "size": 1, "area": 1, "spacing": 2, "enclosure": 2, "extension": 2, "length": 2}
FIELDS   = {"name", "kind", "layers", "kit", "margin"}
OPTIONAL = {"source", "sides", "sum_of", "magic", "klayout", "periphery"}
NAME     = re.compile(r"^[A-Za-z0-9_.+-]+$")
LAYER    = re.compile(r"^[a-z][a-z0-9_]*$")

# ---- derived layers ----------------------------------------------------------

DERIVED = {
    "ndiff":     (("diff", "nsdm"), "diff & nsdm"),
    "pdiff":     (("diff", "psdm"), "diff & psdm"),
    "ntap":      (("tap", "nsdm"), "tap & nsdm"),
    "ptap":      (("tap", "psdm"), "tap & psdm"),
    "gate":      (("poly", "diff"), "poly & diff"),
    "polylicon": (("licon", "poly", "diff"), "licon.overlapping(poly).not_overlapping(diff)"),
    "difflicon": (("licon", "diff"), "licon.overlapping(diff)"),
    "difftap":   (("diff", "tap"), "diff | tap"),
}

# pairs that a derived layer keeps apart by its own definition
DISJOINT = {frozenset(("polylicon", "diff"))}

# ---- shapes that must lie inside ---------------------------------------------
# Keyed by the (outer, inner) layers of an enclosure row. A licon that is on
# neither a tap nor a poly contact counts as a diffusion contact, so a cut on
# nothing at all is reported too.

INSIDE = {
    ("hvi", "difftap"):   (("difftap",), "difftap", "diff or tap"),
    ("nwell", "pdiff"):   (("pdiff",), "pdiff", "pdiff"),
    ("nwell", "ntap"):    (("ntap",), "ntap", "ntap"),
    ("hvntm", "ndiff"):   (("ndiff",), "ndiff", "ndiff"),
    ("diff", "licon"):    (("licon", "tap", "polylicon"), "licon - licon.overlapping(tap) - polylicon",
                           "licon on neither tap nor poly"),
    ("tap", "licon"):     (("licon", "tap"), "licon.overlapping(tap)", "licon on tap"),
    ("poly", "licon"):    (("polylicon",), "polylicon", "poly licon"),
    ("li1", "licon"):     (("licon",), "licon", "licon"),
    ("li1", "mcon"):      (("mcon",), "mcon", "mcon"),
    ("met1", "mcon"):     (("mcon",), "mcon", "mcon"),
    ("met1", "via"):      (("via",), "via", "via"),
    ("met2", "via"):      (("via",), "via", "via"),
    ("npc", "polylicon"): (("polylicon",), "polylicon", "poly licon"),
}

# Layer pairs whose overlap is a device. Their spacing is measured between the
# parts outside the device, and the corners where those parts meet at a gate
# are not findings.
DEVICE_PAIRS = {frozenset(("poly", "diff"))}

# ---- gate edges --------------------------------------------------------------
# An edge where poly and diff end together has neither layer past it, and goes
# to the layer whose own gate edges meet it at a corner: a poly end flush with
# the diffusion is an end, a diffusion ending at the poly side is a side. An
# edge that no gate edge meets at a corner counts for both.

GATE_EDGES = {
    "gate_corners": (("gate",), ["gate.corners(as_boxes)"]),
    "gate_flush":   (("gate", "diff", "poly"), ["gate.edges.outside_part(diff).outside_part(poly)"]),
    "gate_sides":   (("gate", "diff", "poly", "gate_flush", "gate_corners"),
                     ["gate.edges.inside_part(diff)",
                      "gate_flush.interacting(gate_corners.interacting(gate.edges.inside_part(poly)))",
                      "gate_flush.not_interacting(gate_corners.interacting(gate.edges.inside_part(diff)))"]),
    "gate_ends":    (("gate", "diff", "poly", "gate_flush", "gate_corners"),
                     ["gate.edges.inside_part(poly)",
                      "gate_flush.interacting(gate_corners.interacting(gate.edges.inside_part(diff)))",
                      "gate_flush.not_interacting(gate_corners.interacting(gate.edges.inside_part(poly)))"]),
}

# gate edges past which the first layer must go on, keyed by (outer, inner)
REACH = {("diff", "poly"): "gate_sides", ("poly", "diff"): "gate_ends"}


def reach(kind, layers):
    """gate edges that an extension row measures past, or a length row between"""
    outer, inner = layers if kind == "extension" else reversed(layers)
    return REACH.get((outer, inner))

# A gate corner inside diff is a poly end or bend over the diffusion, and one
# inside poly a diffusion end under the gate. Neither has the diffusion on two
# sides of the gate, so they go with the diffusion's extension row.
ENDS = {
    ("diff", "poly"): (("gate_corners", "diff", "poly"), "(gate_corners.inside(diff) | gate_corners.inside(poly))",
                       "poly ends over diff or diff ends under poly"),
}


class TableError(Exception):
    pass


# ---- table -------------------------------------------------------------------

def number(value):
    return format(decimal.Decimal(value).normalize(), "f")


def load_layers(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}")
    drawing = table.get("drawing")
    if not isinstance(drawing, dict) or not drawing:
        raise TableError(f"{path}: no [drawing] layers")
    for name, pair in drawing.items():
        if not LAYER.match(name) or name in DERIVED or name in GATE_EDGES:
            raise TableError(f"{path}: layer name {name!r} cannot be used")
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(item, int) and item >= 0 for item in pair)):
            raise TableError(f"{path}: layer {name} is not [layer, datatype]")
    return drawing


def check_rule(index, row, drawing, seen):
    if not isinstance(row, dict):
        raise TableError(f"rule {index + 1}: not a table")
    name = row.get("name")
    if not isinstance(name, str) or not NAME.match(name):
        raise TableError(f"rule {index + 1}: name {name!r} is missing or unusable")
    label = f"rule {name}"
    if name in seen:
        raise TableError(f"{label}: listed twice")
    missing = FIELDS - row.keys()
    if missing:
        raise TableError(f"{label}: no {', '.join(sorted(missing))}")
    unknown = row.keys() - FIELDS - OPTIONAL
    if unknown:
        raise TableError(f"{label}: unknown field {', '.join(sorted(unknown))}")

    kind = row["kind"]
    if not isinstance(kind, str) or kind not in KINDS:
        raise TableError(f"{label}: unknown kind {kind!r}")
    layers = row["layers"]
    if not isinstance(layers, list) or len(layers) != KINDS[kind]:
        raise TableError(f"{label}: kind {kind} takes {KINDS[kind]} layer(s), not {layers!r}")
    for layer in layers:
        if not isinstance(layer, str) or (layer not in drawing and layer not in DERIVED):
            raise TableError(f"{label}: unknown layer {layer!r}")
    if kind in ("extension", "length") and layers[0] == layers[1]:
        raise TableError(f"{label}: kind {kind} needs two different layers")
    if kind in ("extension", "length") and reach(kind, layers) is None:
        raise TableError(f"{label}: kind {kind} is only known on the gate layers diff and poly")
    reads = set(layers)
    if kind == "enclosure" and tuple(layers) in INSIDE:
        reads |= set(INSIDE[tuple(layers)][0])
    if kind in ("extension", "length"):
        reads.add(reach(kind, layers))
    if kind == "extension" and tuple(layers) in ENDS:
        reads |= set(ENDS[tuple(layers)][0])
    for layer in expand(reads):
        if layer not in DERIVED and layer not in GATE_EDGES and layer not in drawing:
            raise TableError(f"{label}: layer {layer} is not in the layer table")

    for field in ("kit", "margin"):
        if isinstance(row[field], bool) or not isinstance(row[field], (decimal.Decimal, int)):
            raise TableError(f"{label}: {field} is not a number")
        if row[field] < 0:
            raise TableError(f"{label}: {field} is negative")
    drawn = decimal.Decimal(row["kit"]) + decimal.Decimal(row["margin"])
    if drawn <= 0:
        raise TableError(f"{label}: drawn value {number(drawn)} is not above zero")
    grid = DBU_AREA if kind == "area" else DBU
    if drawn % grid:
        raise TableError(f"{label}: drawn value {number(drawn)} is off the {number(grid)} grid")

    sides = row.get("sides")
    if sides is not None and (kind != "enclosure" or sides != "opposite"):
        raise TableError(f"{label}: sides = {sides!r} is only known as \"opposite\" on an enclosure")
    return drawn


def load_rules(path, drawing):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle, parse_float=decimal.Decimal)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}")
    rows = table.get("rule")
    if not isinstance(rows, list) or not rows:
        raise TableError(f"{path}: no [[rule]] rows")
    own = {}
    for index, row in enumerate(rows):
        drawn = check_rule(index, row, drawing, own)
        own[row["name"]] = drawn

    # drawn values and sum_of rows as every other tool reads them
    try:
        table = rule_table.load(path)
    except rule_table.RuleTableError as error:
        raise TableError(str(error))
    rules = []
    for row in rows:
        name = row["name"]
        if row["kind"] == "area":
            drawn = rule_table.area_um2(table, name)
        else:
            drawn = decimal.Decimal(rule_table.drawn_nm(table, name)) * DBU
        note = f"(kit {number(row['kit'])} + margin {number(row['margin'])})"
        if drawn > own[name]:
            note = f"({' + '.join(row['sum_of'])}, above kit {number(row['kit'])} + margin {number(row['margin'])})"
        rules.append(dict(row, drawn=drawn, note=note))
    return rules


# ---- checks ------------------------------------------------------------------

def output(layer_expression, category, description):
    return f'{layer_expression}.output("{category}", "{description}")'


def checks(rule):
    """Ruby lines of one rule, and the layers they read. Distances are
    euclidian, as in the kit's KLayout deck, so a corner counts by its
    diagonal."""
    name, kind, layers = rule["name"], rule["kind"], rule["layers"]
    value = number(rule["drawn"])
    note = rule["note"]
    lines, needs = [], set(layers)

    def common(first, second):
        for derived, (_, expression) in DERIVED.items():
            if expression in (f"{first} & {second}", f"{second} & {first}"):
                needs.add(derived)
                return derived
        return f"({first} & {second})"

    if kind == "width":
        (layer,) = layers
        lines.append(output(f"{layer}.width({value}, euclidian)", name,
                            f"{layer} width below {value} um {note}"))

    elif kind == "size":
        (layer,) = layers
        lines.append(output(f"({layer} - {layer}.squares.with_bbox_width({value}))", name,
                            f"{layer} not a {value} um square {note}"))

    elif kind == "area":
        (layer,) = layers
        lines.append(output(f"{layer}.with_area(nil, {value})", name,
                            f"{layer} area below {value} um2 {note}"))

    elif kind == "spacing" and layers[0] == layers[1]:
        layer = layers[0]
        lines.append(output(f"{layer}.space({value}, euclidian)", name,
                            f"{layer} spacing below {value} um {note}"))

    elif kind == "spacing" and frozenset(layers) in DEVICE_PAIRS:
        first, second = layers
        lines.append(output(f"({first} - {second}).separation({second} - {first}, {value}, euclidian, "
                            f"without_touching_corners)", name,
                            f"{first} to {second} spacing below {value} um outside the device {note}"))
        lines.append(output(f"(({first} - {second}).sized(0.001) & ({second} - {first}).sized(0.001))"
                            f".not_interacting({common(first, second)})", f"{name} corner",
                            f"{first} touches {second} away from a device"))

    elif kind == "spacing":
        first, second = layers
        lines.append(output(f"{first}.separation({second}, {value}, euclidian)", name,
                            f"{first} to {second} spacing below {value} um {note}"))
        if frozenset(layers) not in DISJOINT:
            lines.append(output(common(first, second), f"{name} overlap",
                                f"{first} overlaps {second}"))

    elif kind == "enclosure" and rule.get("sides") == "opposite":
        outer, inner = layers
        lines.append(output(f"{inner}.overlapping({outer}).not_inside({outer}.sized(-{value}, 0))"
                            f".not_inside({outer}.sized(0, -{value}))", name,
                            f"{outer} enclosure of {inner} below {value} um on one side of "
                            f"each opposite pair {note}"))

    elif kind == "enclosure":
        outer, inner = layers
        lines.append(output(f"{outer}.enclosing({common(inner, outer)}, {value}, euclidian)", name,
                            f"{outer} enclosure of {inner} below {value} um {note}"))

    elif kind == "extension":
        outer, inner = layers
        edges = reach(kind, layers)
        needs.add(edges)
        lines.append(output(f"{edges}.extended_out({value}).not({outer})", name,
                            f"{outer} extension past {inner} below {value} um {note}"))
        if (outer, inner) in ENDS:
            reads, expression, text = ENDS[(outer, inner)]
            needs.update(reads)
            lines.append(output(expression, f"{name} end", text))

    elif kind == "length":
        across, under = layers
        edges = reach(kind, layers)
        needs.add(edges)
        lines.append(output(f"{edges}.width({value}, projection)", name,
                            f"{across} length over {under} below {value} um {note}"))

    return lines, needs


def outside_check(rule):
    outer, inner = rule["layers"]
    layers, expression, text = INSIDE[(outer, inner)]
    if not LAYER.match(expression):
        expression = f"({expression})"
    line = output(f"{expression}.not({outer})", f"{rule['name']} outside",
                  f"{text} not inside {outer}")
    return line, set(layers) | {outer}


def expand(names):
    """Every layer that the names read, derived ones before their users."""
    order = []

    def visit(name):
        if name in order:
            return
        for table in (DERIVED, GATE_EDGES):
            if name in table:
                for source in table[name][0]:
                    visit(source)
        order.append(name)

    for name in sorted(names):
        visit(name)
    return order


# ---- deck --------------------------------------------------------------------

def rule_lines(rules):
    lines, needs = [], set()
    inside_done = set()
    all_round = {tuple(rule["layers"]) for rule in rules
                       if rule["kind"] == "enclosure" and rule.get("sides") != "opposite"}

    for rule in rules:
        found, read = checks(rule)
        lines += found
        needs |= read

        pair = tuple(rule["layers"])
        if rule["kind"] != "enclosure" or pair not in INSIDE or pair in inside_done:
            continue
        if rule.get("sides") == "opposite" and pair in all_round:
            continue
        line, read = outside_check(rule)
        lines.append(line)
        needs |= read
        inside_done.add(pair)
    return lines, needs


def deck(rules, drawing, rules_path, layers_path):
    checks_text, needs = rule_lines(rules)
    order = expand(needs)
    width = max(len(name) for name in order if name not in GATE_EDGES)

    text = [
        "# " + "=" * 78,
        "# relaxed.drc       drawn-value rule deck of the avid_hv library",
        "# " + "=" * 78,
        f"# Generated by decks/make_relaxed.py from {rules_path} and {layers_path}.",
        "# Do not edit by hand. Every rule is checked at its drawn value, and each",
        "# category is named after its rule.",
        "",
        "if !$input || !$report",
        '  raise "relaxed.drc needs -rd input=GDS and -rd report=LYRDB"',
        "end",
        "$topcell ? source($input, $topcell) : source($input)",
        f'report("relaxed rules of {rules_path}", $report)',
        "flat",
        "verbose(false)",
        "",
        "# ---- layers " + "-" * 66,
        "",
    ]
    # Every input is merged once here, so that no check merges it again.
    for name, (layer, datatype) in drawing.items():
        if name in order:
            text.append(f"{name:<{width}} = polygons({layer}, {datatype}).merged")
    text += ["", "# ---- derived layers " + "-" * 58, ""]
    for name in DERIVED:
        if name in order:
            text.append(f"{name:<{width}} = {DERIVED[name][1]}")
    edges = [name for name in GATE_EDGES if name in order]
    if edges:
        text += ["", "# ---- gate edges " + "-" * 62, ""]
        width = max(len(name) for name in edges)
        for name in edges:
            text.append(f"{name:<{width}} = " + f" |\n{'':<{width}}   ".join(GATE_EDGES[name][1]))
    text += ["", "# ---- rules " + "-" * 67, ""]
    text += checks_text
    return "\n".join(text) + "\n"


def display(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def first_difference(old, new):
    """line number and the two texts of the first line that differs"""
    pairs = itertools.zip_longest(old.split("\n"), new.split("\n"))
    for number, (was, wanted) in enumerate(pairs, 1):
        if was != wanted:
            return number, was, wanted
    return None


def check(out, text):
    try:
        committed = out.read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"make_relaxed: deck {display(out)} cannot be read: {error}", file=sys.stderr)
        return 1
    difference = first_difference(committed, text)
    if difference is None:
        print(f"make_relaxed: {display(out)} is current")
        return 0
    number, was, wanted = difference
    print(f"make_relaxed: {display(out)} is stale from line {number}, which reads "
          f"{'the end of the file' if was is None else repr(was)} where the table gives "
          f"{'the end of the file' if wanted is None else repr(wanted)}; "
          f"run decks/make_relaxed.py and commit the deck", file=sys.stderr)
    return 1


def main():
    parser = argparse.ArgumentParser(description="Writes the KLayout deck of the drawn rule table.")
    parser.add_argument("--rules", default=str(ROOT / "tech" / "rules.toml"))
    parser.add_argument("--layers", default=str(ROOT / "tech" / "layers.toml"))
    parser.add_argument("--out", default=str(ROOT / "decks" / "relaxed.drc"))
    parser.add_argument("--check", action="store_true", help="compare the deck at --out and write nothing")
    arguments = parser.parse_args()

    try:
        drawing = load_layers(arguments.layers)
        rules = load_rules(arguments.rules, drawing)
    except TableError as error:
        print(f"make_relaxed: {error}; no deck {'checked' if arguments.check else 'written'}", file=sys.stderr)
        return 1

    text = deck(rules, drawing, display(arguments.rules), display(arguments.layers))
    out = pathlib.Path(arguments.out)
    if arguments.check:
        return check(out, text)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    print(f"make_relaxed: {len(rules)} rules written to {display(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
