from pathlib import Path

import klayout.db as db
import pytest

from coincidencetiler import kits
from coincidencetiler.checks import npc as check

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")

# one gate of 0.15 um on a 1 um diffusion, its poly contact above it, and npc 0.1 um about the contact and
# 0.09 um above the gate: both figures at their limit
DIFF = ("diff", (-500, 0, 650, 1000))
GATE = ("poly", (0, -130, 150, 1400))
CONTACT = ("contact", (-10, 1190, 160, 1360))
PAD = ("poly", (-60, 1110, 210, 1440))
IMPLANT = ("poly_implant", (-110, 1090, 260, 1460))
AT_LIMITS = [DIFF, GATE, CONTACT, PAD, IMPLANT]


def write(tmp_path, shapes, cell="cell", name="cell.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for role, box in shapes:
        top.shapes(layout.layer(*KIT.layer(role))).insert(db.Box(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def faults(tmp_path, shapes):
    return check.judge(KIT, check.measure(KIT, write(tmp_path, shapes), "cell"))


def moved(shape, dx=0, dy=0):
    role, (x0, y0, x1, y1) = shape
    return role, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def test_at_every_limit_passes(tmp_path):
    figures = check.measure(KIT, write(tmp_path, AT_LIMITS), "cell")
    assert check.judge(KIT, figures) == []
    assert (figures.contacts, figures.implants, figures.gates) == (1, 1, 1)
    assert figures.enclosure[0] == 100 and figures.gate_space[0] == 90


def test_the_kit_data_are_the_periphery_rules():
    assert KIT.rules["poly_implant.contact_enclosure"].name == "licon.15"
    assert KIT.nm("poly_implant.contact_enclosure") == 100
    assert KIT.rules["poly_implant.gate_space"].name == "npc.4"
    assert KIT.nm("poly_implant.gate_space") == 90


@pytest.mark.parametrize("implant, says", [
    (("poly_implant", (-105, 1090, 260, 1460)), "by 0.0950 um; licon.15 asks 0.1 um"),
    (("poly_implant", (-110, 1090, 260, 1455)), "by 0.0950 um; licon.15 asks 0.1 um"),
    (("poly_implant", (-110, 1085, 260, 1460)), "stands 0.0850 um from a gate; npc.4 asks 0.09 um"),
], ids=["enclosure_5nm_less_at_the_side", "enclosure_5nm_less_at_the_top", "gate_5nm_closer"])
def test_just_past_each_limit_fails(tmp_path, implant, says):
    found = faults(tmp_path, AT_LIMITS[:4] + [implant])
    assert len(found) == 1 and says in found[0], found


def test_gate_spacing_is_euclidean(tmp_path):
    # an npc off the gate's corner by 64 nm in x and y stands 90.5 nm off, and by 63 nm 89.1 nm off
    far = ("poly_implant", (150 + 64, 1000 + 64, 700, 1600))
    near = ("poly_implant", (150 + 63, 1000 + 63, 700, 1600))
    shapes = [DIFF, GATE, moved(CONTACT, dx=350), moved(PAD, dx=350)]
    assert faults(tmp_path, shapes + [far]) == []
    found = faults(tmp_path, shapes + [near])
    assert len(found) == 1 and "stands 0.0891 um from a gate; npc.4" in found[0], found


def pair(dx, enclosure, rise):
    """A gate and its contact, the contact raised by rise, with npc drawn the given enclosure about it."""
    role, (x0, y0, x1, y1) = moved(CONTACT, dx=dx, dy=rise)
    return [moved(DIFF, dx=dx), moved(GATE, dx=dx), (role, (x0, y0, x1, y1)), moved(PAD, dx=dx, dy=rise),
            ("poly_implant", (x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure))]


@pytest.mark.parametrize("order", [(100, 140), (140, 100)])
def test_least_enclosure_in_either_order(tmp_path, order):
    figures = check.measure(KIT, write(tmp_path, pair(0, order[0], 50) + pair(2000, order[1], 50)), "cell")
    assert figures.contacts == 2 and figures.enclosure[0] == 100
    nearest = moved(CONTACT, dy=50) if order[0] < order[1] else moved(CONTACT, dx=2000, dy=50)
    assert figures.enclosure[1] == check.place(db.Box(*nearest[1]))
    assert check.judge(KIT, figures) == []


@pytest.mark.parametrize("order", [(95, 140), (140, 95)])
def test_a_short_enclosure_fails_in_either_order(tmp_path, order):
    found = faults(tmp_path, pair(0, order[0], 50) + pair(2000, order[1], 50))
    assert len(found) == 1 and "by 0.0950 um; licon.15" in found[0], found


@pytest.mark.parametrize("order", [(0, 40), (40, 0)])
def test_least_gate_spacing_in_either_order(tmp_path, order):
    figures = check.measure(KIT, write(tmp_path, pair(0, 100, order[0]) + pair(2000, 100, order[1])), "cell")
    assert figures.gate_space[0] == 90 and check.judge(KIT, figures) == []
    nearest = IMPLANT if order[0] < order[1] else moved(IMPLANT, dx=2000)
    assert figures.gate_space[1] == check.place(db.Box(*nearest[1]))


@pytest.mark.parametrize("order", [(-5, 40), (40, -5)])
def test_a_near_gate_fails_in_either_order(tmp_path, order):
    found = faults(tmp_path, pair(0, 100, order[0]) + pair(2000, 100, order[1]))
    assert len(found) == 1 and "stands 0.0850 um from a gate; npc.4" in found[0], found


def test_a_poly_contact_without_npc_fails(tmp_path):
    found = faults(tmp_path, AT_LIMITS[:4] + [("poly_implant", (1000, 1090, 1370, 1460))])
    assert any("is not inside npc" in fault for fault in found), found
    found = faults(tmp_path, AT_LIMITS[:4])
    assert found == ["the poly contact at (0.075, 1.275) um is not inside npc"]


def test_a_diffusion_contact_is_not_a_poly_contact(tmp_path):
    figures = check.measure(KIT, write(tmp_path, [DIFF, GATE, ("contact", (-300, 400, -130, 570))]), "cell")
    assert figures.contacts == 0 and check.judge(KIT, figures) == []
    assert check.summary(figures) == "cell: no poly contact, nothing to measure"


def test_a_slanted_npc_is_an_error(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("cell")
    for role, box in AT_LIMITS[:4]:
        top.shapes(layout.layer(*KIT.layer(role))).insert(db.Box(*box))
    top.shapes(layout.layer(*KIT.layer("poly_implant"))).insert(
        db.Polygon([db.Point(-400, 1050), db.Point(600, 1050), db.Point(-400, 2050)]))
    layout.write(str(tmp_path / "cell.gds"))
    with pytest.raises(check.CheckError, match="cell: .*not Manhattan"):
        check.measure(KIT, tmp_path / "cell.gds", "cell")


def test_a_kit_without_npc_is_refused(tmp_path):
    with pytest.raises(check.CheckError, match="kit sg13g2 has no poly_implant layer"):
        check.measure(kits.load("sg13g2"), write(tmp_path, AT_LIMITS), "cell")


def built(cell):
    return ROOT / "build" / "sky130" / f"{cell}.gds"


def test_every_built_sky130_cell_keeps_the_kit_data(monkeypatch):
    # the Makefile's test target builds every cell first; a cell not built is an error here, not a skip
    monkeypatch.chdir(ROOT)
    lines, count = check.run("signoff/sky130.toml")
    assert count == 0, "\n".join(lines)


@pytest.mark.parametrize("cell, gate_space", [("ct_arbiter", 90), ("ct_pfet_pair_smallest", 135)])
def test_built_figures_by_hand_and_by_klayout(cell, gate_space):
    # by hand: npc is the contact grown by licon.15's 0.1 um. The lowest NMOS contact stands licon.14's 0.19 um
    # above its diffusion, which leaves 0.09 um (npc.4) under npc, and a PMOS contact 0.235 um (licon.9 with
    # psdm.5a), which leaves 0.135 um
    figures = check.measure(KIT, built(cell), cell)
    assert figures.enclosure[0] == 100 and figures.gate_space[0] == gate_space

    # and again from KLayout's own enclosure and separation checks, which flag nothing at the figure and
    # something 1 nm past it
    layout = db.Layout()
    layout.read(str(built(cell)))
    top = layout.top_cells()[0]

    def region(role):
        return db.Region(top.begin_shapes_rec(layout.find_layer(*KIT.layer(role)))).merged()
    implant, poly = region("poly_implant"), region("poly")
    contacts, gates = region("contact") & poly, poly & region("diff")
    assert implant.enclosing_check(contacts, 100).is_empty()
    assert not implant.enclosing_check(contacts, 101).is_empty()
    assert implant.separation_check(gates, gate_space).is_empty()
    assert not implant.separation_check(gates, gate_space + 1).is_empty()


def test_a_built_cell_with_npc_5nm_short_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(built("ct_arbiter")))
    top = layout.top_cells()[0]
    index = layout.find_layer(*KIT.layer("poly_implant"))
    boxes = [shape.bbox() for shape in top.shapes(index).each()]
    top.shapes(index).clear()
    for box in boxes:
        top.shapes(index).insert(box.enlarged(-5, 0))
    layout.write(str(tmp_path / "ct_arbiter.gds"))
    found = check.judge(KIT, check.measure(KIT, tmp_path / "ct_arbiter.gds", "ct_arbiter"))
    assert len(found) == 1 and "by 0.0950 um; licon.15 asks 0.1 um" in found[0], found
