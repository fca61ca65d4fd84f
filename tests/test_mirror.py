from collections import Counter
from dataclasses import replace

import klayout.db as db
import pytest

from coincidencetiler import kits
from coincidencetiler.geometry import Box
from coincidencetiler.primitives import cell
from coincidencetiler.writers import gds


def crossing(item):
    """A wire or via of a net of one side that is drawn for neither half: the crossover of the zone."""
    return item.half == "" and item.net[:2] in ("S_", "R_")


def outside_crossover(record):
    return replace(record, wires=[w for w in record.wires if not crossing(w)],
                   vias=[v for v in record.vias if not crossing(v)])


def drawn_halves(record):
    """Drawn shapes of each side of the axis outside the crossover, the left side mirrored, as counters of
    (layer, box)."""
    left, right = Counter(), Counter()
    for layer, box in gds.shapes(outside_crossover(record)):
        if box.x1 <= record.axis:
            left[(layer, box.mirrored(record.axis))] += 1
        elif box.x0 >= record.axis:
            right[(layer, box)] += 1
        else:
            assert box.mirrored(record.axis) == box, f"{layer} {box} straddles the axis unevenly"
    return left, right


def differences(record):
    found = []
    signal = {d.name[1:]: d for d in record.devices if d.half == "signal"}
    reference = {d.name[1:]: d for d in record.devices if d.half == "reference"}
    if set(signal) != set(reference):
        found.append(f"devices {sorted(set(signal) ^ set(reference))} have no partner")
    for key in set(signal) & set(reference):
        s, r = signal[key], reference[key]
        if (r.x, r.y, r.mirror) != (2 * record.axis - s.x, s.y, not s.mirror):
            found.append(f"{r.name} is not the mirror image of {s.name}")
        if r.params != s.params or r.kind != s.kind:
            found.append(f"{r.name} differs from {s.name} in kind or size")
        if r.nets != {t: {"S_": "R_", "R_": "S_"}.get(n[:2], n[:2]) + n[2:] for t, n in s.nets.items()}:
            found.append(f"{r.name} is not wired as {s.name}")
    left, right = drawn_halves(record)
    if left != right:
        found.append(f"{sum((left - right).values()) + sum((right - left).values())} drawn shapes have no mirror image")
    return found


def test_pump_pair_halves_mirror(pump_pair):
    assert [d.half for d in pump_pair.devices].count("signal") == 3
    assert differences(pump_pair) == []


def test_mim_pair_halves_mirror(mim_pair):
    assert differences(mim_pair) == []


def test_moved_reference_device_is_found(sky130, pump_pair):
    record = replace(pump_pair, devices=list(pump_pair.devices))
    index = next(i for i, d in enumerate(record.devices) if d.name == "RMR")
    record.devices[index] = replace(record.devices[index], x=record.devices[index].x + 5)
    found = differences(record)
    assert any("RMR is not the mirror image" in line for line in found)
    assert any("drawn shapes have no mirror image" in line for line in found)


def test_moved_reference_wire_is_found(pump_pair):
    record = replace(pump_pair, wires=list(pump_pair.wires))
    index = next(i for i, w in enumerate(record.wires) if w.half == "reference")
    wire = record.wires[index]
    record.wires[index] = replace(wire, box=wire.box.moved(0, 5))
    assert differences(record) == ["2 drawn shapes have no mirror image"]


def test_only_shared_nets_cross_the_axis(pump_pair):
    zone = pump_pair.zone
    assert zone.nets == ("RST", "VSS")
    for wire in pump_pair.wires:
        if wire.box.x0 < pump_pair.axis < wire.box.x1:
            assert wire.net in zone.nets
    for device in pump_pair.devices:
        outline = pump_pair.outline(device)
        assert outline.x1 <= zone.x0 or outline.x0 >= zone.x1 or device.half == ""


def test_box_mirror():
    assert Box(-30, 0, -10, 5).mirrored(0) == Box(10, 0, 30, 5)
    with pytest.raises(ValueError):
        Box(0, 0, 0, 5)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_pfet_pair_shares_one_well_across_the_axis(kit):
    record = cell("ct_pfet_pair").build(kits.load(kit))
    assert differences(record) == []
    crossing = {(wire.net, wire.layer) for wire in record.wires if wire.box.x0 < record.axis < wire.box.x1}
    assert {net for net, layer in crossing if not layer.endswith("_implant")} == {"B"}
    assert all(net == "" for net, layer in crossing if layer.endswith("_implant"))
    wells = db.Region()
    for layer, box in gds.shapes(record):
        if layer == "nwell":
            wells.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    assert wells.merged().count() == 1
