#!/usr/bin/env python3
# ==============================================================================
# relaxed_drc.py    layouts through the drawn-value rule deck
# ==============================================================================

import argparse
import json
import os
import pathlib
import queue
import subprocess
import sys
import threading
import tomllib

try:
    import klayout.db as db
    import klayout.rdb as rdb
except ImportError as error:
    print(f"relaxed: klayout.rdb cannot be imported by {sys.executable}: {error}")
    sys.exit(2)

ROOT    = pathlib.Path(__file__).resolve().parents[1]
KLAYOUT = "klayout"


class Layout:
    def __init__(self, index, path):
        self.index = index
        self.path = path
        self.findings = []
        self.errors = []
        self.done = False


# ---- tables ------------------------------------------------------------------

def drawing_layers(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    drawing = table.get("drawing")
    if not isinstance(drawing, dict) or not drawing:
        raise ValueError("no [drawing] layers")
    for name, pair in drawing.items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(item, int) and not isinstance(item, bool) and item >= 0 for item in pair)):
            raise ValueError(f"layer {name} is not [layer, datatype]")
    return [tuple(pair) for pair in drawing.values()]


def rule_names(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    rows = table.get("rule")
    if not isinstance(rows, list) or not rows:
        raise ValueError("no [[rule]] rows")
    names = []
    for number, row in enumerate(rows, 1):
        name = row.get("name") if isinstance(row, dict) else None
        if not isinstance(name, str) or not name:
            raise ValueError(f"rule {number} has no name")
        names.append(name)
    return names


# ---- one layout --------------------------------------------------------------

def has_drawing(path, drawing):
    """whether any top cell holds a polygon, box or path on a drawing layer"""
    source = db.Layout()
    source.read(str(path))
    for layer, datatype in drawing:
        index = source.find_layer(layer, datatype)
        if index is None:
            continue
        for top in source.top_cells():
            shapes = top.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
            if not shapes.at_end():
                return True
    return False


def klayout_run(deck, layout, report):
    if report.exists():
        report.unlink()

    # KLayout reads a relative report path from the layout's folder, so both
    # paths are given whole.
    command = [KLAYOUT, "-b", "-r", str(deck),
               "-rd", f"input={pathlib.Path(layout.path).resolve()}", "-rd", f"report={report}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        layout.errors.append(f"{KLAYOUT} cannot be started: {error}")
        return False

    # KLayout reports a failed save of the report on stderr and still exits 0,
    # so any ERROR line counts as a failed run.
    messages = [line for line in result.stderr.splitlines() + result.stdout.splitlines()
                if line.startswith("ERROR")]
    if result.returncode != 0 or messages:
        detail = messages[0] if messages else (result.stderr.strip().splitlines() or ["no message"])[-1]
        layout.errors.append(f"KLayout exited with status {result.returncode}: {detail}")
        return False
    if not report.is_file():
        layout.errors.append(f"KLayout wrote no report {report}")
        return False
    return True


def read_report(layout, report, rules):
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as error:
        layout.errors.append(f"report {report} cannot be read: {error}")
        return

    categories = {}
    for category in database.each_category():
        categories[category.rdb_id()] = (category.name(), category.description)
    names = {name for name, _ in categories.values()}

    for rule in rules:
        if rule not in names:
            layout.errors.append(f"rule {rule} of the table is not a category of the report; "
                                 "the deck does not check it")
    for name in sorted(names):
        if name.split(" ")[0] not in rules:
            layout.errors.append(f"category {name!r} of the report is no rule of the table")

    for item in database.each_item():
        name, description = categories[item.category_id()]
        box, measured = None, []
        for value in item.each_value():
            shape = None
            if value.is_polygon():
                shape = value.polygon()
            elif value.is_edge_pair():
                shape = value.edge_pair()
                measured.append(shape.distance())
            elif value.is_box():
                shape = value.box()
            elif value.is_edge():
                shape = value.edge()
            elif value.is_path():
                shape = value.path()
            if shape is not None:
                box = shape.bbox() if box is None else box + shape.bbox()
        if box is None:
            layout.errors.append(f"finding of {name} in {report} has no shape")
            continue
        layout.findings.append({
            "layout": layout.path,
            "rule": name.split(" ")[0],
            "check": name,
            "box": [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)],
            "measured": min(measured) if measured else None,
            "description": description,
        })


def worker(number, work, deck, rules, drawing, pending):
    layers, table = drawing
    folder = work / f"worker{number}"
    while True:
        try:
            layout = pending.get_nowait()
        except queue.Empty:
            return
        report = folder / f"{layout.index:03d}_{pathlib.Path(layout.path).stem}.lyrdb"
        try:
            folder.mkdir(parents=True, exist_ok=True)
            if klayout_run(deck, layout, report):
                # A layout on other layers or datatypes gives an empty report, which
                # would pass.
                if has_drawing(layout.path, layers):
                    read_report(layout, report, rules)
                else:
                    layout.errors.append(f"no shape on any [drawing] layer of {table}, so nothing was checked")
        except Exception as error:
            layout.errors.append(f"run failed: {type(error).__name__}: {error}")
        layout.done = True


# ---- output ------------------------------------------------------------------

def display(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def finding_line(finding):
    x1, y1, x2, y2 = finding["box"]
    measured = ""
    if finding["measured"] is not None:
        measured = f", measured {finding['measured']:.3f} um"
    return (f"{finding['layout']}: {finding['check']} at ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um"
            f"{measured}: {finding['description']}")


def summary(layouts):
    broken = [layout for layout in layouts if layout.errors]
    failing = [layout for layout in layouts if layout.findings]
    count = sum(len(layout.findings) for layout in layouts)
    if broken:
        return (f"relaxed: ERROR, {len(broken)} of {len(layouts)} layouts could not be checked, "
                f"{count} findings in {len(failing)} layouts"), 2
    if failing:
        return f"relaxed: FAIL, {count} findings in {len(failing)} of {len(layouts)} layouts", 1
    return f"relaxed: PASS, {len(layouts)} layouts", 0


# ---- main --------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Runs the relaxed deck on layouts and lists its findings.")
    parser.add_argument("--deck", default=str(ROOT / "decks" / "relaxed.drc"))
    parser.add_argument("--rules", default=str(ROOT / "tech" / "rules.toml"))
    parser.add_argument("--layers", default=str(ROOT / "tech" / "layers.toml"))
    parser.add_argument("--report", help="text copy of the findings and the summary")
    parser.add_argument("--json", help="every finding as {layout, rule, check, box}")
    parser.add_argument("--work", default=str(ROOT / "build" / "relaxed_drc"))
    parser.add_argument("--jobs", type=int, help="parallel KLayout runs (default: cores, at most one a layout)")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()

    deck = pathlib.Path(arguments.deck).resolve()
    if not deck.is_file():
        print(f"relaxed: ERROR, no deck {arguments.deck}")
        return 2
    try:
        rules = rule_names(arguments.rules)
    except (OSError, tomllib.TOMLDecodeError, ValueError) as error:
        print(f"relaxed: ERROR, rule table {arguments.rules} cannot be read: {error}")
        return 2
    try:
        drawing = (drawing_layers(arguments.layers), display(arguments.layers))
    except (OSError, tomllib.TOMLDecodeError, ValueError) as error:
        print(f"relaxed: ERROR, layer table {arguments.layers} cannot be read: {error}")
        return 2
    missing = [path for path in arguments.gds if not pathlib.Path(path).is_file()]
    if missing:
        print(f"relaxed: ERROR, no layout {', '.join(missing)}")
        return 2
    if arguments.jobs is not None and arguments.jobs < 1:
        print(f"relaxed: ERROR, --jobs {arguments.jobs} is below 1")
        return 2

    layouts = [Layout(index, path) for index, path in enumerate(arguments.gds)]
    jobs = min(arguments.jobs or len(os.sched_getaffinity(0)), len(layouts))
    work = pathlib.Path(arguments.work).resolve()
    try:
        for stale in work.glob("worker*/*.lyrdb"):
            stale.unlink()
    except OSError as error:
        print(f"relaxed: ERROR, reports of an earlier run cannot be removed: {error}")
        return 2

    pending = queue.Queue()
    for layout in layouts:
        pending.put(layout)
    threads = [threading.Thread(target=worker, args=(number, work, deck, rules, drawing, pending))
               for number in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    lines = []
    for layout in layouts:
        if not layout.done:
            layout.errors.append("never run")
        lines += [finding_line(finding) for finding in layout.findings]
        lines += [f"{layout.path}: ERROR, {error}" for error in layout.errors]
    text, status = summary(layouts)
    lines.append(text)
    print("\n".join(lines))

    findings = [{key: finding[key] for key in ("layout", "rule", "check", "box")}
                for layout in layouts for finding in layout.findings]
    for path, text in ((arguments.report, "\n".join(lines) + "\n"),
                       (arguments.json, json.dumps(findings, indent=1) + "\n")):
        if not path:
            continue
        try:
            pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
            pathlib.Path(path).write_text(text)
        except OSError as error:
            print(f"relaxed: ERROR, {path} cannot be written: {error}")
            return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
