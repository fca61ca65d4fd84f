import klayout.db as db
import pytest

from coincidencetiler.writers import gds


def read(record, tmp_path):
    path = tmp_path / f"{record.cell}.gds"
    gds.write(record, path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(record.cell)


@pytest.mark.parametrize("name", ["pump_pair", "mim_pair"])
def test_every_port_is_labelled_on_its_pin(request, tmp_path, name):
    record = request.getfixturevalue(name)
    layout, top = read(record, tmp_path)
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.setdefault(shape.text.string, []).append((info.layer, info.datatype, shape.text.trans.disp))
    assert sorted(labels) == sorted(record.ports)
    for net, places in labels.items():
        for number, purpose, point in places:
            assert purpose == 5
            pins = db.Region(top.shapes(layout.layer(number, 16)))
            drawn = db.Region(top.shapes(layout.layer(number, 20)))
            spot = db.Region(db.Box(point, point).enlarged(1, 1))
            assert not (pins & spot).is_empty(), f"{net} has no pin shape under its label"
            assert not (drawn & spot).is_empty(), f"{net} has no drawn metal under its label"


def test_pump_pair_draws_its_devices(pump_pair, tmp_path):
    layout, top = read(pump_pair, tmp_path)

    def region(layer):
        return db.Region(top.shapes(layout.layer(layer, 20 if layer != 89 else 44))).merged()

    gates = region(65) & region(66)
    assert gates.count() == 4
    assert sorted((box.width(), box.height()) for box in (g.bbox() for g in gates.each())) == [(500, 1000)] * 4
    plates = region(89)
    assert sorted((p.bbox().width(), p.bbox().height()) for p in plates.each()) == [(2300, 2300)] * 2
    assert top.bbox().center().x == 0

