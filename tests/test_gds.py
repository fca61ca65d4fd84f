import klayout.db as db
import pytest

from coincidencetiler import kits
from coincidencetiler.primitives import CELLS, cell
from coincidencetiler.writers import gds


def read(record, tmp_path):
    path = tmp_path / f"{record.cell}.gds"
    gds.write(record, path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(record.cell)


def region(layout, top, kit, name):
    return db.Region(top.shapes(layout.layer(*kit.layer(name)))).merged()


@pytest.mark.parametrize("kit", kits.names())
@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_port_is_labelled_on_its_pin(tmp_path, kit, name):
    kit = kits.load(kit)
    record = cell(name).build(kit)
    layout, top = read(record, tmp_path)
    texts = {kit.layer(f"{metal}.label"): metal for metal in kit.metals}
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.setdefault(shape.text.string, []).append(((info.layer, info.datatype), shape.text.trans.disp))
    assert sorted(labels) == sorted(record.ports)
    for net, places in labels.items():
        for layer, point in places:
            assert layer in texts, f"{net} is labelled on {layer}, which is no metal's text layer"
            pins = region(layout, top, kit, f"{texts[layer]}.pin")
            drawn = region(layout, top, kit, texts[layer])
            spot = db.Region(db.Box(point, point).enlarged(1, 1))
            assert not (pins & spot).is_empty(), f"{net} has no pin shape under its label"
            assert not (drawn & spot).is_empty(), f"{net} has no drawn metal under its label"


@pytest.mark.parametrize("kit, gate, side", [("sky130", (500, 1000), 2300), ("sg13g2", (500, 1000), 2775)])
def test_pump_pair_draws_its_devices(tmp_path, kit, gate, side):
    kit = kits.load(kit)
    layout, top = read(cell("ct_pump_pair").build(kit), tmp_path)
    gates = region(layout, top, kit, "diff") & region(layout, top, kit, "poly")
    assert gates.count() == 4
    assert sorted((box.width(), box.height()) for box in (g.bbox() for g in gates.each())) == [gate] * 4
    plates = region(layout, top, kit, "mim")
    assert sorted((p.bbox().width(), p.bbox().height()) for p in plates.each()) == [(side, side)] * 2
    assert top.bbox().center().x == 0


def test_sg13g2_implants_and_well(tmp_path):
    # sg13g2 marks p+ active with pSD alone: an nmos and an nwell tie stay uncovered, a pmos and a substrate tie are
    # covered, and a pmos sits with its tie inside the nwell
    kit = kits.load("sg13g2")
    for name, kind, count in (("ct_pump_pair", "nfet", 4), ("ct_pfet_pair", "pfet", 2)):
        layout, top = read(cell(name).build(kit), tmp_path)
        active, poly = region(layout, top, kit, "diff"), region(layout, top, kit, "poly")
        implant, well = region(layout, top, kit, "p_implant"), region(layout, top, kit, "nwell")
        gates = active & poly
        ties = active.not_interacting(gates)
        assert ties.count() == count
        if kind == "nfet":
            assert (gates & implant).is_empty() and well.is_empty()
            assert (ties - implant).is_empty()
        else:
            assert (gates - implant).is_empty() and (active - well).is_empty()
            assert (ties & implant).is_empty()
