"""The project's own check of the nitride poly cut (npc) about each poly contact, measured on a built SKY130 GDS.

It measures the least enclosure of a poly contact (licon over poly) by npc against licon.15, and the least
spacing from npc to a gate (poly over diffusion) against npc.4. It stands in for sign-off's SKY130 DRC, whose
KLayout deck sky130A_mr.drc checks npc about a poly contact only inside areaid:core (licon.6) and holds no npc.4,
and whose Magic rules read no npc from a GDS.

A GDS that is missing, can't be read or holds other than one top cell of the cell's name is an error, never a pass.
"""
import sys
from dataclasses import dataclass, field

import klayout.db as db

from coincidencetiler.checks.gds import (CheckError, Outline, distance, least, main_for, place, polygons, read,
                                         run_cells)

TITLE, THING = "npc", "a poly contact"


@dataclass
class Figures:
    cell: str
    contacts: int = 0
    implants: int = 0
    gates: int = 0
    # (nm, where): the least figure and the place of its worst instance, or None where nothing was measured
    enclosure: tuple = None
    gate_space: tuple = None
    faults: list = field(default_factory=list)


def layers_of(kit):
    roles = ("poly_implant", "contact", "poly", "diff")
    for role in roles:
        if not kit.has_layer(role):
            raise CheckError(f"kit {kit.name} has no {role} layer")
    return {role: kit.layer(role) for role in roles}


def measure(kit, path, cell):
    """Figures of one built cell; raises CheckError where the GDS can't serve."""
    chosen = layers_of(kit)
    try:
        layout = read(path, cell)
        shapes = {role: db.Region(polygons(layout, layer)) for role, layer in chosen.items()}
    except CheckError as problem:
        raise CheckError(problem if str(problem).startswith(f"{cell}:") else f"{cell}: {problem}")
    contacts = list((shapes["contact"] & shapes["poly"]).each_merged())
    gates = list((shapes["poly"] & shapes["diff"]).each_merged())
    implants = list(shapes["poly_implant"].each_merged())
    figures = Figures(cell, contacts=len(contacts), implants=len(implants), gates=len(gates))

    try:
        outlines = [Outline(implant) for implant in implants]
        for contact in contacts:
            box = contact.bbox()
            if not contact.is_box():
                figures.faults.append(f"the poly contact at {place(box)} is not a rectangle")
                continue
            inside = [e for e in (outline.enclosure(box) for outline in outlines) if e is not None]
            if not inside:
                figures.faults.append(f"the poly contact at {place(box)} is not inside npc")
            else:
                figures.enclosure = least(figures.enclosure, max(inside), place(box))
        for implant in implants:
            for gate in gates:
                figures.gate_space = least(figures.gate_space, distance(implant, gate), place(implant.bbox()))
    except CheckError as problem:
        raise CheckError(f"{cell}: {problem}")
    return figures


def judge(kit, figures):
    """Every way in which the figures miss the kit data, as messages naming the kit's rule."""
    faults = list(figures.faults)
    rules = kit.rules
    enclosure, space = "poly_implant.contact_enclosure", "poly_implant.gate_space"
    if figures.enclosure is not None and figures.enclosure[0] < kit.nm(enclosure):
        faults.append(f"npc encloses the poly contact at {figures.enclosure[1]} by {figures.enclosure[0] / 1000:.4f} "
                      f"um; {rules[enclosure].name} asks {kit.rule(enclosure):g} um")
    if figures.gate_space is not None and figures.gate_space[0] < kit.nm(space):
        faults.append(f"npc at {figures.gate_space[1]} stands {figures.gate_space[0] / 1000:.4f} um from a gate; "
                      f"{rules[space].name} asks {kit.rule(space):g} um")
    return faults


def summary(figures):
    if not figures.contacts:
        return f"{figures.cell}: no poly contact, nothing to measure"

    def um(figure):
        return "none" if figure is None else f"{figure[0] / 1000:.4f}"
    return (f"{figures.cell}: {figures.contacts} poly contacts, least npc enclosure {um(figures.enclosure)} um; "
            f"{figures.implants} npc shapes, least spacing to one of {figures.gates} gates {um(figures.gate_space)} um")


def holds(figures):
    return figures.contacts


def run(config):
    """Lines of the report and the count of faults; raises CheckError where a cell can't be measured."""
    return run_cells(config, sys.modules[__name__])


def main(argv=None):
    return main_for(sys.modules[__name__], argv, "python -m coincidencetiler.checks.npc", "signoff/sky130.toml")


if __name__ == "__main__":
    sys.exit(main())
