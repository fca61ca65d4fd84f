"""Reading a built GDS for the project's own layout checks, and running one check over a configuration's cells."""
import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from coincidencetiler import kits


class CheckError(Exception):
    pass


def read(path, cell):
    """The one top cell of a GDS file, which must be named cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{cell}: {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise CheckError(f"{cell}: {path} can't be read: {str(problem).splitlines()[0]}")
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise CheckError(f"{cell}: {path} holds the top cells {tops or 'none'}, not one cell {cell}")
    return layout


def polygons(layout, layer):
    """The merged polygons of one GDS layer, flattened, in database units of 1 nm."""
    if abs(layout.dbu - 0.001) > 1e-12:
        raise CheckError(f"database unit {layout.dbu:g} um, not 0.001")
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(layout.top_cells()[0].begin_shapes_rec(index))
    return list(region.each_merged())


def edges(polygon):
    found = []
    for edge in polygon.each_edge():
        if edge.p1.x != edge.p2.x and edge.p1.y != edge.p2.y:
            raise CheckError(f"edge {edge} is not Manhattan")
        found.append(edge)
    return found


def gap(a0, a1, b0, b1):
    return max(0, b0 - a1, a0 - b1)


def box_distance(a, b):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    return math.hypot(gap(a.left, a.right, b.left, b.right), gap(a.bottom, a.top, b.bottom, b.top))


def distance(a, b):
    """Least Euclidean distance between two Manhattan polygons, 0 where they touch or overlap."""
    if a.is_box() and b.is_box():
        return box_distance(a.bbox(), b.bbox())
    if not (db.Region(a) & db.Region(b)).is_empty():
        return 0.0
    return min(box_distance(db.Box(e.p1, e.p2), db.Box(f.p1, f.p2)) for e in edges(a) for f in edges(b))


class Outline:
    """A Manhattan polygon with its bounding box and edges, for repeated enclosure measurements."""

    def __init__(self, polygon):
        self.polygon, self.box, self.is_box = polygon, polygon.bbox(), polygon.is_box()
        self.edges = [db.Box(e.p1, e.p2) for e in edges(polygon)]

    def enclosure(self, cut):
        """How far a box stands inside the polygon on its nearest side, or None where it is not inside."""
        if not self.box.contains(cut.p1) or not self.box.contains(cut.p2):
            return None
        if self.is_box:
            return min(cut.left - self.box.left, cut.bottom - self.box.bottom, self.box.right - cut.right,
                       self.box.top - cut.top)
        if not (db.Region(cut) - db.Region(self.polygon)).is_empty():
            return None
        return min(max(gap(cut.left, cut.right, seg.left, seg.right), gap(cut.bottom, cut.top, seg.bottom, seg.top))
                   for seg in self.edges)


def place(box):
    return f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um"


def least(current, value, where):
    return (value, where) if current is None or value < current[0] else current


def configuration(path):
    """The kit and the (cell, GDS path) pairs of a sign-off configuration, with its included files."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as problem:
        raise CheckError(f"can't read the configuration {path}: {problem.strerror}")
    except tomllib.TOMLDecodeError as problem:
        raise CheckError(f"the configuration {path} is not valid TOML: {problem}")
    signoff_kit = table.get("kit")
    for included in [table["include"]] if isinstance(table.get("include"), str) else table.get("include", []):
        try:
            signoff_kit = signoff_kit or tomllib.loads(Path(included).read_text()).get("kit")
        except (OSError, tomllib.TOMLDecodeError) as problem:
            raise CheckError(f"can't read {included}, which {path} includes: {problem}")
    names = [n for n in kits.names() if kits.load(n).signoff_kit == signoff_kit]
    if not names:
        raise CheckError(f"{path} names the kit {signoff_kit!r}, which coincidencetiler does not know")
    library = table.get("library", {})
    cells, pattern = library.get("cells"), library.get("layout")
    if not cells or not pattern or "{cell}" not in pattern:
        raise CheckError(f"{path} lists no [library] cells with a layout pattern holding {{cell}}")
    return kits.load(names[0]), [(cell, Path(pattern.format(cell=cell))) for cell in cells]


def run_cells(config, check):
    """Lines of the report and the count of faults of one check (a module with measure, judge, summary, holds,
    TITLE and THING) over every cell of a configuration; raises CheckError where a cell can't be measured."""
    kit, cells = configuration(config)
    lines, count, measured = [], 0, 0
    for cell, path in cells:
        figures = check.measure(kit, path, cell)
        lines.append(check.summary(figures))
        measured += bool(check.holds(figures))
        for fault in check.judge(kit, figures):
            lines.append(f"  {cell}: {fault}")
            count += 1
    if not measured:
        raise CheckError(f"no cell of {config} holds {check.THING}, so nothing was measured")
    lines.append(f"{check.TITLE}: {count} faults on {len(cells)} cells of kit {kit.name}, {measured} of them with "
                 f"{check.THING}")
    return lines, count


def main_for(check, argv, prog, example):
    """Exit status of a check run on the command line: 0 clean, 1 with faults, 2 where it can't run."""
    parser = argparse.ArgumentParser(prog=prog, description=check.__doc__.splitlines()[0])
    parser.add_argument("config", help=f"sign-off configuration, such as {example}")
    args = parser.parse_args(argv)
    try:
        lines, count = run_cells(args.config, check)
    except (CheckError, kits.KitError) as problem:
        print(f"{check.TITLE}: error: {problem}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if count else 0
