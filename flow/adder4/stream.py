#!/usr/bin/env python3
# ==============================================================================
# stream.py         GDS of the routed block from its DEF and cell layouts
# ==============================================================================
# Run with the Python that has KLayout's module ($PYTHON_EXE). Exit status 1
# means a file was missing or unreadable, a placed cell had no layout, or the
# die area did not come through as one box on the boundary layer.

import argparse
import pathlib
import sys
import tomllib

try:
    import klayout.db as db
except ImportError as error:
    print(f"stream: klayout.db cannot be imported by {sys.executable}: {error}")
    sys.exit(1)

ROUTING = ["li1", "met1", "met2", "met3", "met4", "met5"]
CUTS    = ["mcon", "via", "via2", "via3", "via4"]


class StreamError(Exception):
    pass


# ---- layer map ------------------------------------------------------------------

def read_layers(layers_toml):
    try:
        return tomllib.loads(pathlib.Path(layers_toml).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StreamError(f"{layers_toml}: {error}")


def layer_number(layers, layers_toml, group, name):
    try:
        layer, datatype = layers[group][name]
    except (KeyError, TypeError, ValueError):
        raise StreamError(f"{layers_toml}: no [layer, datatype] for {group}.{name}")
    if not all(isinstance(value, int) and value >= 0 for value in (layer, datatype)):
        raise StreamError(f"{layers_toml}: {group}.{name} is not two whole numbers")
    return layer, datatype


def layer_map(layers_toml):
    """LEF/DEF layer map text from the kit's numbers in tech/layers.toml."""
    layers = read_layers(layers_toml)

    def number(group, name):
        return "{} {}".format(*layer_number(layers, layers_toml, group, name))

    lines = [f"# written by flow/adder4/stream.py from {layers_toml}"]
    lines.append(f"DIEAREA ALL                  {number('drawing', 'boundary')}")
    for name in ROUTING:
        lines.append(f"{name:6s} NET,SPNET,VIA         {number('drawing', name)}")
        lines.append(f"{name:6s} PIN                   {number('pin', name)}")
        lines.append(f"NAME   {name + '/PIN':21s} {number('label', name)}")
    for name in CUTS:
        lines.append(f"{name:6s} NET,SPNET,VIA         {number('drawing', name)}")
    return "\n".join(lines) + "\n"


# ---- stream -----------------------------------------------------------------------

def stream(def_path, lefs, cell_gds, map_path, out, outline):
    for path in [def_path, *lefs, *cell_gds]:
        if not pathlib.Path(path).is_file():
            raise StreamError(f"{path}: no such file")

    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [str(pathlib.Path(p).resolve()) for p in lefs]
    config.map_file = str(pathlib.Path(map_path).resolve())
    config.macro_layout_files = [str(pathlib.Path(p).resolve()) for p in cell_gds]
    config.macro_resolution_mode = 2
    config.produce_labels = True
    config.produce_pins = True
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path}: {len(tops)} top cells after reading")
    top = tops[0]

    # A macro with no layout would come out as an empty cell.
    empty = sorted({layout.cell(inst.cell_index).name for inst in top.each_inst()
                    if layout.cell(inst.cell_index).bbox().empty()})
    if empty:
        raise StreamError(f"no layout for {', '.join(empty)} in {', '.join(map(str, cell_gds))}")

    # The reader drops the die area, with only a warning, where the map has no line for it.
    index = layout.find_layer(*outline)
    shapes = [] if index is None else list(top.shapes(index).each())
    if len(shapes) != 1 or not shapes[0].is_box():
        raise StreamError(f"{def_path}: {len(shapes)} shapes on the outline layer {outline[0]}/{outline[1]},"
                          " expected one box")

    layout.write(str(out))
    return top.name, sum(1 for _ in top.each_inst()), shapes[0].box


def main():
    parser = argparse.ArgumentParser(description="GDS of a routed block")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first, then site and cells")
    parser.add_argument("--gds", nargs="+", required=True, help="layouts of the cells")
    parser.add_argument("--layers", default="tech/layers.toml")
    parser.add_argument("--map", required=True, help="layer map to write")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    try:
        pathlib.Path(args.map).write_text(layer_map(args.layers))
        outline = layer_number(read_layers(args.layers), args.layers, "drawing", "boundary")
        name, count, box = stream(args.def_path, args.lef, args.gds, args.map, args.out, outline)
    except (StreamError, RuntimeError) as error:
        print(f"stream: {error}")
        return 1
    print(f"stream: {args.out}, top cell {name} with {count} instances, outline {box} on {outline[0]}/{outline[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
