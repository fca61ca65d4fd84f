import pytest

from coincidencetiler import kits
from coincidencetiler.checks import mim as mim_check
from coincidencetiler.devices import mim
from coincidencetiler.primitives import cell
from coincidencetiler.primitives.logic import Cap, Fet, Pitches, pair
from coincidencetiler.record import placed_box
from coincidencetiler.writers import gds
from test_mirror import differences

KITS = ("sky130", "sg13g2")
PORTS = ["S_A", "S_B", "R_A", "R_B", "X", "VDD", "VSS"]


def other_side(net):
    return {"S_": "R_", "R_": "S_"}.get(net[:2], net[:2]) + net[2:]


def inverter(kit):
    l = kit.fet_l_min_um
    return [Fet("SN", "nfet", 1.0, l, "S_B", "S_A", "VSS"), Fet("SP", "pfet", 2.0, l, "S_B", "S_A", "VDD")]


def mixed(kit):
    """An inverter a side with a gate and a PMOS source on VSS, a coupling cap, a 1 pF cap to VSS and a cap
    from a shared net to VSS."""
    l = kit.fet_l_min_um
    fets = inverter(kit) + [Fet("SNV", "nfet", 1.0, l, "S_B", "VSS", "VSS"),
                            Fet("SPV", "pfet", 1.0, l, "S_A", "S_B", "VSS")]
    caps = [Cap("SC1", 20.0, "S_A", "S_B"), Cap("SC2", 1000.0, "S_A", "VSS"), Cap("SC3", 50.0, "X", "VSS")]
    return pair(kit, "ct_try_caps", PORTS, {}, fets, caps)


def smallest(kit):
    """The kit's smallest cap between the signal nets, to VSS either way round and onto a crossing net."""
    c = kit.smallest_mim_ff()
    caps = [Cap("SC1", c, "S_A", "S_B"), Cap("SC2", c, "S_B", "VSS"), Cap("SC3", c, "VSS", "X"),
            Cap("SC4", c, "S_B", "R_A")]
    return pair(kit, "ct_try_caps_small", PORTS, {}, inverter(kit), caps)


@pytest.fixture(scope="module", params=[(kit, build) for kit in KITS for build in (mixed, smallest)],
                ids=lambda param: f"{param[0]}-{param[1].__name__}")
def built(request):
    kit = kits.load(request.param[0])
    return kit, request.param[1](kit)


def plate_layers(kit):
    """The layers of each plate of a MIM: the top plate metal, and the bottom plate with its cuts and pad below."""
    below, bottom, top = kit.mim_metals
    return {"top": {top}, "bottom": {bottom, mim.down_cut(kit), below}}


def connected(record, net, start):
    """Every (layer, Box) of net that joins start through wires, via pads and MIM plates on the net."""
    kit = record.kit
    cuts = {cut: (low, high) for cut, low, high in kit.vias()}
    items = [(w.layer, w.box) for w in record.wires if w.net == net]
    for via in record.vias:
        if via.net == net:
            items += record.via_pads(via)
    for device in record.devices:
        if device.kind == "mim":
            shapes, _, _ = mim.layout(kit, device.params)
            for plate, layers in plate_layers(kit).items():
                if device.nets[plate] == net:
                    items += [(layer, placed_box(device, box)) for layer, box in shapes if layer in layers]

    def joins(first, second):
        (layer_a, a), (layer_b, b) = first, second
        if not (a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1):
            return False
        return layer_a == layer_b or layer_b in cuts.get(layer_a, ()) or layer_a in cuts.get(layer_b, ())

    found, frontier, rest = [start], [start], items
    while frontier:
        current = frontier.pop()
        joined = [item for item in rest if joins(current, item)]
        rest = [item for item in rest if not joins(current, item)]
        found += joined
        frontier += joined
    return found


def test_halves_mirror_and_each_reference_cap_is_the_mirror_image(built):
    kit, record = built
    assert differences(record) == []
    caps = {d.name: d for d in record.devices if d.kind == "mim"}
    signal = [d for d in caps.values() if d.half == "signal"]
    assert signal
    for device in signal:
        mirror = caps["R" + device.name[1:]]
        assert mirror.half == "reference" and mirror.mirror != device.mirror
        assert record.outline(mirror) == record.outline(device).mirrored(0)
        assert mirror.nets == {plate: other_side(net) for plate, net in device.nets.items()}
        assert mirror.params == device.params
    assert any(net.startswith("R_") for d in caps.values() if d.half == "reference" for net in d.nets.values())


def test_caps_sit_above_the_tracks_and_outside_the_band(built):
    kit, record = built
    width = Pitches(kit).track
    tracks = [w.box for w in record.wires if w.layer == "metal3" and w.box.height == width]
    assert len(tracks) >= 5
    for device in record.devices:
        if device.kind == "mim":
            outline = record.outline(device)
            assert outline.y0 > max(box.y1 for box in tracks)
            assert outline.x1 <= record.zone.x0 or outline.x0 >= record.zone.x1


def test_every_cap_plate_reaches_the_pin_of_its_net(built):
    kit, record = built
    _, bottom, top = kit.mim_metals
    pins = {pin.net: pin for pin in record.pins}
    for device in record.devices:
        if device.kind != "mim":
            continue
        shapes, _, _ = mim.layout(kit, device.params)
        for plate, metal in (("top", top), ("bottom", bottom)):
            net = device.nets[plate]
            box = placed_box(device, next(box for layer, box in shapes if layer == metal))
            reached = connected(record, net, (metal, box))
            pin = pins[net]
            assert any(layer == pin.layer and box.x0 <= pin.box.x1 and pin.box.x0 <= box.x1 and
                       box.y0 <= pin.box.y1 and pin.box.y0 <= box.y1 for layer, box in reached), \
                f"{device.name} {plate} on {net} does not reach its pin"


def test_smallest_and_one_picofarad_caps_keep_their_sides(built):
    kit, record = built
    sides = {d.params["w"] for d in record.devices if d.kind == "mim"}
    if record.cell == "ct_try_caps_small":
        assert sides == {kit.smallest_mim_side_um()}
    else:
        assert kit.mim_side_um(1000.0) in sides and kit.mim_side_um(1000.0) > 20


def vss_track(record):
    width = Pitches(record.kit).track
    return [w for w in record.wires if w.net == "VSS" and w.layer == "metal3" and w.box.height == width]


@pytest.mark.parametrize("kit", KITS)
def test_vss_track_is_drawn_only_when_needed(kit):
    kit = kits.load(kit)
    for name in ("ct_latch_pair", "ct_enable_pair", "ct_clock_gate_pair", "ct_arbiter"):
        record = cell(name).build(kit)
        assert vss_track(record) == []
        assert not any(w.net == "VSS" and w.layer == "metal2" for w in record.wires)
    ports = [net for net in PORTS if net != "X"]
    record = pair(kit, "ct_try", ports, {}, inverter(kit), [Cap("SC1", 20.0, "S_A", "S_B")])
    assert vss_track(record) == []

    for fets, caps in ((inverter(kit) + [Fet("SNV", "nfet", 1.0, kit.fet_l_min_um, "S_B", "VSS", "VSS")], ()),
                       (inverter(kit) + [Fet("SPV", "pfet", 1.0, kit.fet_l_min_um, "S_A", "S_B", "VSS")], ()),
                       (inverter(kit), (Cap("SC1", 20.0, "S_A", "VSS"),))):
        record = pair(kit, "ct_try", ports, {}, fets, caps)
        tracks = vss_track(record)
        assert len(tracks) == 1 and tracks[0].box.mirrored(0) == tracks[0].box
        feed = [w.box for w in record.wires if w.net == "VSS" and w.layer == "metal2" and w.half == ""]
        assert len(feed) == 1 and feed[0].mirrored(0) == feed[0]
        assert feed[0].y0 < 500 and feed[0].y1 > tracks[0].box.cy


@pytest.mark.parametrize("kit", KITS)
def test_sg13g2_mim_cuts_and_grid(tmp_path, kit):
    kit = kits.load(kit)
    for build in (mixed, smallest):
        record = build(kit)
        assert gds.off_grid(record) is None
        if kit.name == "sg13g2":
            path = tmp_path / f"{record.cell}.gds"
            gds.write(record, path)
            figures = mim_check.measure(kit, path, record.cell)
            assert figures.mims == sum(1 for d in record.devices if d.kind == "mim")
            assert mim_check.judge(kit, figures) == []


def test_cap_on_an_unknown_net_is_refused(sky130):
    with pytest.raises(ValueError, match="SC1 has its bottom on S_Q, which is neither a port nor"):
        pair(sky130, "ct_try", PORTS, {}, inverter(sky130), [Cap("SC1", 20.0, "S_A", "S_Q")])


def test_cap_on_a_crossing_net_without_its_partner_is_refused(sky130):
    ports = PORTS + ["S_Q", "R_Q"]
    with pytest.raises(ValueError, match="crossing net R_Q has no partner S_Q"):
        pair(sky130, "ct_try", ports, {}, inverter(sky130), [Cap("SC1", 20.0, "S_A", "R_Q")])


def test_cap_on_vss_without_nmos_is_refused(sky130):
    fets = [Fet("SP", "pfet", 1.0, 0.15, "S_B", "S_A", "VDD")]
    with pytest.raises(ValueError, match="SC1 has its top on VSS, which has no track"):
        pair(sky130, "ct_try", PORTS, {}, fets, [Cap("SC1", 20.0, "VSS", "S_A")])
