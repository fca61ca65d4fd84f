"""The project's own check of the cuts around each MIM, measured on a built GDS against the kit data.

It measures what the MIM generator draws to: the least Euclidean spacing from a cut of the via below the bottom
plate (Via4 on SG13G2) to a MIM, which must keep the rule and the margin by which the strictest of the kit's tools
reads it (kit.drawn_nm); and the MIM's top contact cuts (Vmim on SG13G2): each a square of the contact size, their
least spacing, and their least enclosure by the MIM and by the top plate metal. It stands in for sign-off's SG13G2
DRC, whose KLayout decks hold neither MIM.i nor a size, spacing or enclosure rule of Vmim.

A GDS that is missing, can't be read or holds other than one top cell of the cell's name is an error, never a pass.
"""
import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from coincidencetiler import kits
from coincidencetiler.devices.mim import down_cut


class CheckError(Exception):
    pass


@dataclass
class Figures:
    cell: str
    mims: int = 0
    vias: int = 0
    cuts: int = 0
    # (nm, where): the least figure and the place of its worst instance, or None where nothing was measured
    via_space: tuple = None
    cut_sizes: set = field(default_factory=set)
    cut_space: tuple = None
    mim_enclosure: tuple = None
    top_enclosure: tuple = None
    faults: list = field(default_factory=list)


def layers_of(kit):
    """GDS layers of the via below the bottom plate, the MIM, its top contact and the top plate metal."""
    for role in ("mim", "mim_contact"):
        if not kit.has_layer(role):
            raise CheckError(f"kit {kit.name} has no {role} layer")
    via, top = down_cut(kit), kit.mim_metals[2]
    chosen = {"via": kit.layer(via), "mim": kit.layer("mim"), "cut": kit.layer("mim_contact"),
              "top": kit.layer(top)}
    for name, layer in kit.layers.items():
        if name != "mim_contact" and layer == chosen["cut"] and "." not in name:
            raise CheckError(f"kit {kit.name} draws the MIM's top contact on the layer of {name} {layer}, so its "
                             f"cuts can't be told apart from those of {name}")
    return chosen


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


def nearest_pair(boxes):
    """The least Euclidean distance between two of the boxes and the pair, or None for fewer than two.

    Neighbours in order of their corners give a bound; a grid of buckets that wide then finds every pair nearer."""
    if len(boxes) < 2:
        return None
    boxes = sorted(boxes, key=lambda b: (b.left, b.bottom, b.right, b.top))
    bound = min(box_distance(a, b) for a, b in zip(boxes, boxes[1:]))
    size = max(1, int(bound) + max(max(b.width(), b.height()) for b in boxes) + 1)
    buckets = {}
    for index, box in enumerate(boxes):
        buckets.setdefault((box.left // size, box.bottom // size), []).append(index)
    best = None
    for index, box in enumerate(boxes):
        kx, ky = box.left // size, box.bottom // size
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                for other in buckets.get((kx + dx, ky + dy), ()):
                    if other > index:
                        value = box_distance(box, boxes[other])
                        if best is None or value < best[0]:
                            best = (value, box, boxes[other])
    return best


def place(box):
    return f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um"


def least(current, value, where):
    return (value, where) if current is None or value < current[0] else current


def measure(kit, path, cell):
    """Figures of one built cell; raises CheckError where the GDS can't serve."""
    chosen = layers_of(kit)
    try:
        layout = read(path, cell)
        shapes = {name: polygons(layout, layer) for name, layer in chosen.items()}
    except CheckError as problem:
        raise CheckError(problem if str(problem).startswith(f"{cell}:") else f"{cell}: {problem}")
    figures = Figures(cell, mims=len(shapes["mim"]), vias=len(shapes["via"]), cuts=len(shapes["cut"]))
    for mim in shapes["mim"]:
        if not mim.is_box():
            figures.faults.append(f"the MIM at {place(mim.bbox())} is not a rectangle, which the generator draws")
    for via in shapes["via"]:
        for mim in shapes["mim"]:
            figures.via_space = least(figures.via_space, distance(via, mim), place(via.bbox()))
    mims = [Outline(mim) for mim in shapes["mim"]]
    tops = [Outline(top) for top in shapes["top"]]
    cuts = []
    for cut in shapes["cut"]:
        box = cut.bbox()
        if not cut.is_box():
            figures.faults.append(f"the top contact cut at {place(box)} is not a rectangle")
            continue
        figures.cut_sizes.add((box.width(), box.height()))
        cuts.append(box)
        for outlines, key, what in ((mims, "mim_enclosure", "a MIM"), (tops, "top_enclosure", "the top plate metal")):
            inside = [e for e in (outline.enclosure(box) for outline in outlines) if e is not None]
            if not inside:
                figures.faults.append(f"the top contact cut at {place(box)} is not inside {what}")
            else:
                setattr(figures, key, least(getattr(figures, key), max(inside), place(box)))
    pair = nearest_pair(cuts)
    if pair:
        figures.cut_space = (pair[0], f"{place(pair[1])} and {place(pair[2])}")
    return figures


def judge(kit, figures):
    """Every way in which the figures miss the kit data, as messages naming the kit's rule."""
    faults = list(figures.faults)
    rules = kit.rules
    via = down_cut(kit)

    def name(role):
        return rules[role].name

    space = kit.drawn_nm("mim.down_via_space")
    if figures.via_space is not None and figures.via_space[0] < space:
        margin = kit.read_margins.get("mim.down_via_space")
        reading = f", and {space / 1000:g} um with the {margin.about} ({margin.value * 1000:g} nm)" if margin else ""
        faults.append(f"{via} cut at {figures.via_space[1]} stands {figures.via_space[0] / 1000:.4f} um from a MIM; "
                      f"{name('mim.down_via_space')} asks {kit.rule('mim.down_via_space'):g} um{reading}")
    size = kit.nm("mim_contact.size")
    for w, h in sorted(figures.cut_sizes):
        if (w, h) != (size, size):
            faults.append(f"a top contact cut of {w / 1000:g} by {h / 1000:g} um; {name('mim_contact.size')} draws "
                          f"{size / 1000:g} um squares")
    for key, role, about in (("cut_space", "mim_contact.space", "apart"),
                             ("mim_enclosure", "mim.contact_enclosure", "inside the MIM"),
                             ("top_enclosure", "mim.top_enclosure", "inside the top plate metal")):
        figure = getattr(figures, key)
        if figure is not None and figure[0] < kit.nm(role):
            faults.append(f"top contact cuts at {figure[1]} stand {figure[0] / 1000:.4f} um {about}; {name(role)} "
                          f"asks {kit.nm(role) / 1000:g} um")
    if figures.cuts and not figures.mims:
        faults.append("top contact cuts without a MIM")
    return faults


def summary(figures):
    if not figures.mims and not figures.cuts:
        return f"{figures.cell}: no MIM and no top contact cut, nothing to measure"

    def um(figure):
        return "none" if figure is None else f"{figure[0] / 1000:.4f}"
    return (f"{figures.cell}: {figures.mims} MIMs, {figures.vias} via cuts, least via to MIM {um(figures.via_space)} "
            f"um; {figures.cuts} top contact cuts, least spacing {um(figures.cut_space)} um, least enclosure by the "
            f"MIM {um(figures.mim_enclosure)} um and by the top plate metal {um(figures.top_enclosure)} um")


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


def run(config):
    """Lines of the report and the count of faults; raises CheckError where a cell can't be measured."""
    kit, cells = configuration(config)
    lines, count, measured = [], 0, 0
    for cell, path in cells:
        figures = measure(kit, path, cell)
        lines.append(summary(figures))
        measured += bool(figures.mims or figures.cuts)
        for fault in judge(kit, figures):
            lines.append(f"  {cell}: {fault}")
            count += 1
    if not measured:
        raise CheckError(f"no cell of {config} holds a MIM, so nothing was measured")
    lines.append(f"MIM cuts: {count} faults on {len(cells)} cells of kit {kit.name}, {measured} of them with a MIM")
    return lines, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coincidencetiler.checks.mim", description=__doc__.splitlines()[0])
    parser.add_argument("config", help="sign-off configuration, such as signoff/sg13g2.toml")
    args = parser.parse_args(argv)
    try:
        lines, count = run(args.config)
    except (CheckError, kits.KitError) as problem:
        print(f"MIM cuts: error: {problem}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
