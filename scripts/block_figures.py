#!/usr/bin/env python3
# ==============================================================================
# block_figures.py   area, wire and via figures of a routed DEF
# ==============================================================================
# Exit status 1 means the DEF's totals disagree with the router's log, 2 that
# an input could not be read.

import argparse
import collections
import pathlib
import re
import sys

WIRE_BOUND = 0.01


class Failure(Exception):
    pass


# ---- LEF ----------------------------------------------------------------------

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise Failure(f"{path}: cannot be read ({error.strerror})")


def lef_layers(text):
    """Layer name to TYPE of a technology LEF."""
    layers = {}
    for name, body in re.findall(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, flags=re.M | re.S):
        match = re.search(r"^\s*TYPE\s+(\S+)\s*;", body, flags=re.M)
        if match:
            layers[name] = match[1]
    return layers


def lef_via_cuts(text, cut_layers):
    """Cut count of each fixed VIA of a LEF."""
    cuts = {}
    for name, body in re.findall(r"^\s*VIA\s+(\S+)[^\n]*$(.*?)^\s*END\s+\1\s*$", text, flags=re.M | re.S):
        count = 0
        layer = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1].rstrip(";")
            elif words[:1] == ["RECT"] and layer in cut_layers:
                count += 1
        cuts[name] = count
    return cuts


def lef_sizes(text, path):
    sizes = {}
    for kind, name, body in re.findall(r"^\s*(MACRO|SITE)\s+(\S+)\s*$(.*?)^\s*END\s+\2\s*$", text,
                                       flags=re.M | re.S):
        match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, flags=re.M)
        if not match:
            raise Failure(f"{path}: {kind.lower()} {name} has no SIZE")
        sizes[name] = (float(match[1]), float(match[2]))
    return sizes


# ---- DEF ----------------------------------------------------------------------

def section(text, name, path):
    match = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\s*$", text, flags=re.M | re.S)
    if not match:
        raise Failure(f"{path}: has no {name} section")
    return int(match[1]), match[2]


def statements(body):
    return [statement.strip() for statement in body.split(";") if statement.strip()]


def routes(statement, path):
    """Wire lengths by layer (dbu) and via names of one net statement."""
    tokens = re.findall(r"\(|\)|[^\s()]+", statement)
    lengths = collections.Counter()
    vias = []
    index = 0
    layer = None
    point = None
    while index < len(tokens):
        token = tokens[index]
        if token in ("ROUTED", "NEW", "FIXED", "COVER"):
            layer = tokens[index + 1]
            point = None
            index += 2
            # a special net's width follows its layer
            if index < len(tokens) and re.fullmatch(r"\d+", tokens[index]):
                index += 1
            continue
        if token == "+" and index + 1 < len(tokens) and tokens[index + 1] in ("SHAPE", "USE", "SOURCE"):
            index += 3
            continue
        if token == "(":
            try:
                end = tokens.index(")", index)
            except ValueError:
                raise Failure(f"{path}: a point is not closed")
            words = tokens[index + 1:end]
            if layer is None:
                # the net's connections, ahead of its wires
                index = end + 1
                continue
            if len(words) not in (2, 3):
                raise Failure(f"{path}: point ( {' '.join(words)} ) is not understood")
            if point is None and "*" in words[:2]:
                raise Failure(f"{path}: wire on {layer} starts at ( {' '.join(words)} ), with no point before")
            try:
                x = point[0] if words[0] == "*" else int(words[0])
                y = point[1] if words[1] == "*" else int(words[1])
            except ValueError:
                raise Failure(f"{path}: point ( {' '.join(words)} ) is not understood")
            if point is not None:
                if x != point[0] and y != point[1]:
                    raise Failure(f"{path}: diagonal wire to ( {x} {y} ) on {layer}")
                lengths[layer] += abs(x - point[0]) + abs(y - point[1])
            point = (x, y)
            index = end + 1
            continue
        if token == "RECT":
            # a patch of metal at the last point: no length
            try:
                index = tokens.index(")", index) + 1
            except ValueError:
                raise Failure(f"{path}: a RECT is not closed")
            continue
        if layer is not None and point is not None and re.fullmatch(r"[A-Za-z_][\w.]*", token):
            vias.append(token)
            index += 1
            continue
        if layer is None:
            index += 1
            continue
        raise Failure(f"{path}: '{token}' in a routed net is not understood")
    return lengths, vias


def figures(def_path, tech_lef, cell_lefs):
    text = read_text(def_path)
    tech = read_text(tech_lef)
    layers = lef_layers(tech)
    if not layers:
        raise Failure(f"{tech_lef}: has no LAYER")
    cut_layers = {name for name, kind in layers.items() if kind == "CUT"}
    cuts = lef_via_cuts(tech, cut_layers)
    sizes = {}
    for path in cell_lefs:
        sizes.update(lef_sizes(read_text(path), path))

    match = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, flags=re.M)
    if not match:
        raise Failure(f"{def_path}: has no UNITS DISTANCE MICRONS")
    dbu = int(match[1])
    match = re.search(r"^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;",
                      text, flags=re.M)
    if not match:
        raise Failure(f"{def_path}: has no rectangular DIEAREA")
    x0, y0, x1, y1 = map(int, match.groups())
    die_um2 = (x1 - x0) * (y1 - y0) / dbu ** 2

    # generated vias
    if re.search(r"^\s*VIAS\s", text, flags=re.M):
        _, body = section(text, "VIAS", def_path)
        for statement in statements(body):
            name = statement.split()[1]
            rowcol = re.search(r"\+\s*ROWCOL\s+(\d+)\s+(\d+)", statement)
            if rowcol:
                cuts[name] = int(rowcol[1]) * int(rowcol[2])
            elif re.search(r"\+\s*VIARULE\s", statement):
                # a generated via with no ROWCOL is one cut
                cuts[name] = 1
            else:
                cuts[name] = sum(1 for layer in re.findall(r"\+\s*RECT\s+(\S+)", statement)
                                 if layer in cut_layers)

    # rows
    core_um2 = 0.0
    rows = re.findall(r"^\s*ROW\s+\S+\s+(\S+)\s+-?\d+\s+-?\d+\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)",
                      text, flags=re.M)
    if not rows:
        raise Failure(f"{def_path}: has no ROW")
    for site, across, up, step_x, step_y in rows:
        if site not in sizes:
            raise Failure(f"{def_path}: site {site} has no size in the LEF files")
        width, height = sizes[site]
        core_um2 += int(across) * int(up) * width * height

    # cells
    count, body = section(text, "COMPONENTS", def_path)
    cells = collections.Counter()
    for statement in statements(body):
        words = statement.split()
        if len(words) < 3 or words[0] != "-":
            raise Failure(f"{def_path}: component '{statement[:40]}' is not understood")
        cells[words[2]] += 1
    if sum(cells.values()) != count:
        raise Failure(f"{def_path}: COMPONENTS says {count}, {sum(cells.values())} are listed")
    unknown = sorted(set(cells) - set(sizes))
    if unknown:
        raise Failure(f"{def_path}: no LEF size for {', '.join(unknown)}")
    cell_um2 = sum(cells[name] * sizes[name][0] * sizes[name][1] for name in cells)

    # wires and vias of signal nets, then of supply nets
    wires = {}
    for name in ("NETS", "SPECIALNETS"):
        lengths = collections.Counter()
        single = multiple = 0
        if re.search(rf"^\s*{name}\s", text, flags=re.M):
            _, body = section(text, name, def_path)
            for statement in statements(body):
                net_lengths, vias = routes(statement, def_path)
                lengths.update(net_lengths)
                for via in vias:
                    if via not in cuts:
                        raise Failure(f"{def_path}: via {via} is defined in neither the DEF nor {tech_lef}")
                    if cuts[via] == 1:
                        single += 1
                    else:
                        multiple += 1
        wires[name] = {"length_um": {layer: value / dbu for layer, value in sorted(lengths.items())},
                       "single": single, "multiple": multiple}

    return {"cells": dict(sorted(cells.items())), "cell_um2": cell_um2, "core_um2": core_um2,
            "die_um2": die_um2, "signal": wires["NETS"], "supply": wires["SPECIALNETS"]}


# ---- router log ---------------------------------------------------------------

def router_totals(path):
    """Wire length (um) and via count of the router's last summary."""
    text = read_text(path)
    lengths = re.findall(r"^Total wire length = (\d+) um\.$", text, flags=re.M)
    vias = re.findall(r"^Total number of vias = (\d+)\.$", text, flags=re.M)
    if not lengths or not vias:
        raise Failure(f"{path}: holds no router summary of wire length and vias")
    return float(lengths[-1]), int(vias[-1])


def agrees(result, router):
    length = sum(result["signal"]["length_um"].values())
    vias = result["signal"]["single"] + result["signal"]["multiple"]
    # the router prints whole micrometres
    length_ok = abs(length - router[0]) <= max(1.0, WIRE_BOUND * router[0])
    return length, vias, length_ok and vias == router[1]


# ---- command ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Area, wire and via figures of a routed DEF")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="site and cell LEF files")
    parser.add_argument("--router-log", required=True, help="log of the detailed route")
    arguments = parser.parse_args()

    try:
        result = figures(arguments.def_path, arguments.tech_lef, arguments.lef)
        router = router_totals(arguments.router_log)
    except Failure as error:
        print(f"block_figures.py: {error}", file=sys.stderr)
        return 2

    cells = ", ".join(f"{count} {name}" for name, count in result["cells"].items())
    print(f"cells                 {cells}")
    print(f"die area              {result['die_um2']:.2f} um2")
    print(f"core area             {result['core_um2']:.2f} um2")
    print(f"cell area             {result['cell_um2']:.2f} um2")
    print(f"utilisation           {100 * result['cell_um2'] / result['core_um2']:.1f} %")
    for kind in ("signal", "supply"):
        wires = result[kind]
        layers = ", ".join(f"{layer} {length:.1f}" for layer, length in wires["length_um"].items())
        print(f"{kind} wire (um)      {sum(wires['length_um'].values()):.1f} ({layers})")
        print(f"{kind} vias           {wires['single']} single-cut, {wires['multiple']} multi-cut")
    length, vias, passed = agrees(result, router)
    print(f"router's summary      {router[0]:.0f} um and {router[1]} vias against {length:.1f} um and "
          f"{vias} vias here   {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
