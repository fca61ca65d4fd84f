"""The project's own check of the cuts around each MIM, measured on a built GDS against the kit data.

It measures what the MIM generator draws to: the least Euclidean spacing from a cut of the via below the bottom
plate (Via4 on SG13G2) to a MIM, which must keep the rule and the margin by which the strictest of the kit's tools
reads it (kit.drawn_nm); and the MIM's top contact cuts (Vmim on SG13G2): each a square of the contact size, their
least spacing, and their least enclosure by the MIM and by the top plate metal. It stands in for sign-off's SG13G2
DRC, whose KLayout decks hold neither MIM.i nor a size, spacing or enclosure rule of Vmim.

A GDS that is missing, can't be read or holds other than one top cell of the cell's name is an error, never a pass.
"""
import sys
from dataclasses import dataclass, field

from coincidencetiler.checks.gds import (CheckError, Outline, box_distance, distance, least, main_for, place, polygons,
                                         read, run_cells)
from coincidencetiler.devices.mim import down_cut

TITLE, THING = "MIM cuts", "a MIM"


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


def holds(figures):
    return figures.mims or figures.cuts


def run(config):
    """Lines of the report and the count of faults; raises CheckError where a cell can't be measured."""
    return run_cells(config, sys.modules[__name__])


def main(argv=None):
    return main_for(sys.modules[__name__], argv, "python -m coincidencetiler.checks.mim", "signoff/sg13g2.toml")


if __name__ == "__main__":
    sys.exit(main())
