import random
from pathlib import Path

import klayout.db as db
import pytest

from coincidencetiler import kits
from coincidencetiler.checks import gds
from coincidencetiler.checks import mim as check

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sg13g2")
MIM = (0, 0, 2000, 2000)
TOP = (-60, -60, 2060, 2060)


def via_at(space, y=900):
    """A Via4 cut whose right edge stands space nm left of the MIM."""
    return ("via4", (-space - 190, y, -space, y + 190))


def cut_at(x, y, size=420):
    return ("mim_contact", (x, y, x + size, y + size))


# one MIM with two Vmim cuts 0.42 um apart, 0.36 um inside the MIM and 0.42 um inside TopMetal1, and a Via4
# cut 0.815 um from the MIM: every figure at its limit
AT_LIMITS = [("mim", MIM), ("metal6", TOP), cut_at(360, 360), cut_at(1200, 360), via_at(815)]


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


def replaced(shapes, index, shape):
    return shapes[:index] + [shape] + shapes[index + 1:]


def test_at_every_limit_passes(tmp_path):
    figures = check.measure(KIT, write(tmp_path, AT_LIMITS), "cell")
    assert check.judge(KIT, figures) == []
    assert (figures.mims, figures.vias, figures.cuts) == (1, 1, 2)
    assert figures.via_space[0] == 815
    assert figures.cut_sizes == {(420, 420)}
    assert figures.cut_space[0] == 420
    assert figures.mim_enclosure[0] == 360
    assert figures.top_enclosure[0] == 420


def test_the_drawn_spacing_is_the_rule_and_magics_margin():
    assert KIT.nm("mim.down_via_space") == 810
    assert KIT.drawn_nm("mim.down_via_space") == 815


@pytest.mark.parametrize("index, shape, says", [
    (4, via_at(810), "MIM.i asks 0.81 um, and 0.815 um"),
    (3, cut_at(1200, 360, size=425), "TV1.a"),
    (3, cut_at(1200, 360, size=415), "TV1.a"),
    (3, cut_at(1195, 360), "TV1.b"),
    (0, ("mim", (5, 0, 2000, 2000)), "MIM.d"),
    (1, ("metal6", (-55, -60, 2060, 2060)), "TV1.d"),
], ids=["via_5nm_closer", "cut_5nm_wider", "cut_5nm_narrower", "cuts_5nm_closer", "mim_enclosure_5nm_less",
        "top_enclosure_5nm_less"])
def test_just_past_each_limit_fails(tmp_path, index, shape, says):
    found = faults(tmp_path, replaced(AT_LIMITS, index, shape))
    assert len(found) == 1 and says in found[0], found


def test_via_spacing_is_euclidean(tmp_path):
    # a cut off the MIM's corner by 576 nm in x and y stands 814.6 nm off, and by 577 nm 816.0 nm off
    near = ("via4", (-576 - 190, -576 - 190, -576, -576))
    far = ("via4", (-577 - 190, -577 - 190, -577, -577))
    found = faults(tmp_path, replaced(AT_LIMITS, 4, near))
    assert len(found) == 1 and "0.8146 um from a MIM" in found[0]
    assert faults(tmp_path, replaced(AT_LIMITS, 4, far)) == []


@pytest.mark.parametrize("order", [(815, 900), (900, 815)])
def test_least_via_spacing_in_either_order(tmp_path, order):
    shapes = AT_LIMITS[:4] + [via_at(order[0], 300), via_at(order[1], 1500)]
    figures = check.measure(KIT, write(tmp_path, shapes), "cell")
    assert figures.via_space[0] == 815 and check.judge(KIT, figures) == []


@pytest.mark.parametrize("order", [(810, 900), (900, 810)])
def test_a_near_via_fails_in_either_order(tmp_path, order):
    found = faults(tmp_path, AT_LIMITS[:4] + [via_at(order[0], 300), via_at(order[1], 1500)])
    assert len(found) == 1 and "0.8100 um from a MIM" in found[0]


@pytest.mark.parametrize("order", [(360, 400), (400, 360)])
def test_least_enclosures_in_either_order(tmp_path, order):
    # in a MIM 3 um wide the lower cut stands order[0] inside its bottom edge, the upper order[1] inside its top
    # edge, and both stand further from the sides
    lower, upper = cut_at(1000, order[0]), cut_at(2000, 2000 - 420 - order[1])
    shapes = [("mim", (0, 0, 3000, 2000)), ("metal6", (-60, -60, 3060, 2060)), lower, upper, via_at(815)]
    figures = check.measure(KIT, write(tmp_path, shapes), "cell")
    assert figures.mim_enclosure[0] == 360 and figures.top_enclosure[0] == 420
    nearest = lower if order[0] < order[1] else upper
    assert figures.mim_enclosure[1] == check.place(db.Box(*nearest[1]))
    assert check.judge(KIT, figures) == []


@pytest.mark.parametrize("order", [(420, 500), (500, 420)])
def test_least_cut_spacing_in_either_order(tmp_path, order):
    second = 360 + 420 + order[0]
    third = second + 420 + order[1]
    shapes = [("mim", (0, 0, third + 420 + 360, 2000)), ("metal6", (-60, -60, third + 840, 2060)),
              cut_at(360, 360), cut_at(second, 360), cut_at(third, 360), via_at(815)]
    figures = check.measure(KIT, write(tmp_path, shapes), "cell")
    assert figures.cut_space[0] == 420 and check.judge(KIT, figures) == []


def test_nearest_pair_is_every_pairs_least():
    draw = random.Random(20261222)
    for _ in range(50):
        boxes = []
        for _ in range(draw.randint(2, 40)):
            x, y = draw.randrange(0, 20000, 5), draw.randrange(0, 20000, 5)
            boxes.append(db.Box(x, y, x + draw.choice((190, 420, 1000)), y + draw.choice((190, 420))))
        every = min(check.box_distance(a, b) for i, a in enumerate(boxes) for b in boxes[i + 1:])
        assert check.nearest_pair(boxes)[0] == every
        assert check.nearest_pair(list(reversed(boxes)))[0] == every


def test_a_cut_off_its_mim_or_its_top_plate_fails(tmp_path):
    found = faults(tmp_path, AT_LIMITS + [cut_at(3000, 360)])
    assert any("not inside a MIM" in fault for fault in found)
    assert any("not inside the top plate metal" in fault for fault in found)
    assert "top contact cuts without a MIM" in faults(tmp_path, [("metal6", TOP), cut_at(360, 360)])


def test_a_cell_without_a_mim_says_so(tmp_path):
    figures = check.measure(KIT, write(tmp_path, [("metal1", (0, 0, 500, 500))]), "cell")
    assert check.judge(KIT, figures) == []
    assert check.summary(figures) == "cell: no MIM and no top contact cut, nothing to measure"


def test_a_slanted_mim_is_an_error(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("cell")
    top.shapes(layout.layer(*KIT.layer("mim"))).insert(db.Polygon([db.Point(0, 0), db.Point(2000, 0),
                                                                   db.Point(0, 2000)]))
    top.shapes(layout.layer(*KIT.layer("via4"))).insert(db.Box(-1005, 900, -815, 1090))
    layout.write(str(tmp_path / "cell.gds"))
    with pytest.raises(check.CheckError, match="not Manhattan"):
        check.measure(KIT, tmp_path / "cell.gds", "cell")


def test_a_kit_whose_mim_contact_is_a_via_is_refused(tmp_path):
    with pytest.raises(check.CheckError, match="on the layer of via3"):
        check.measure(kits.load("sky130"), write(tmp_path, AT_LIMITS), "cell")


def built(cell):
    return ROOT / "build" / "sg13g2" / f"{cell}.gds"


def test_every_built_sg13g2_cell_keeps_the_kit_data(monkeypatch):
    # the Makefile's test target builds every cell first; a cell not built is an error here, not a skip
    monkeypatch.chdir(ROOT)
    lines, count = check.run("signoff/sg13g2.toml")
    assert count == 0, "\n".join(lines)
    _, cells = gds.configuration("signoff/sg13g2.toml")
    for cell, path in cells:
        figures = check.measure(KIT, path, cell)
        if figures.mims:
            # by hand: the tab is 2 (0.815 - 0.6) + 0.19 = 0.62 um wide and its via column is centred in it, so
            # every cut stands 0.6 um (MIM.c) plus (0.62 - 0.19) / 2 = 0.215 um from the MIM
            assert figures.via_space[0] == 600 + (620 - 190) // 2, cell


def test_the_smallest_mims_enclosures_by_hand():
    # a 1.145 um MIM holds one 0.42 um cut, placed (1.145 - 0.42) / 2 = 0.3625 um in and snapped down to
    # 0.36 um; TopMetal1 is drawn 1.64 um wide (TM1.a), 0.25 um past the MIM on each side after the snap up to
    # an even grid, so it encloses the cut by 0.36 + 0.25 = 0.61 um
    figures = check.measure(KIT, built("ct_mim_pair_smallest"), "ct_mim_pair_smallest")
    assert figures.mim_enclosure[0] == 360 and figures.top_enclosure[0] == 610
    assert figures.cuts == 2 and figures.mims == 2


def test_a_built_cell_moved_5nm_closer_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(built("ct_mim_pair")))
    top = layout.top_cells()[0]
    mims = [p.bbox() for p in db.Region(top.begin_shapes_rec(layout.find_layer(*KIT.layer("mim")))).each_merged()]
    vias = top.shapes(layout.find_layer(*KIT.layer("via4")))
    moved = []
    for shape in vias.each():
        box = shape.bbox()
        nearest = min(mims, key=lambda mim: check.box_distance(mim, box))
        moved.append(box.moved(5 if nearest.center().x > box.center().x else -5, 0))
    vias.clear()
    for box in moved:
        vias.insert(box)
    layout.write(str(tmp_path / "ct_mim_pair.gds"))
    found = check.judge(KIT, check.measure(KIT, tmp_path / "ct_mim_pair.gds", "ct_mim_pair"))
    assert len(found) == 1 and "stands 0.8100 um from a MIM; MIM.i" in found[0], found
