from coincidencetiler.devices import generator
from coincidencetiler.geometry import Box
from coincidencetiler.primitives.common import checked, shape
from coincidencetiler.record import Record, Zone

DEFAULTS = {"w": 1.0, "l": 0.5}
LARGEST = {"w": (10.0, " um"), "l": (4.0, " um")}
PORTS = ["S_D", "S_G", "S_S", "R_D", "R_G", "R_S", "B"]
REFERENCE = {"S_D": "R_D", "S_G": "R_G", "S_S": "R_S"}

RAIL = 500
TAP_OVERLAP = 60


def build(kit, given=None):
    params = checked(DEFAULTS, LARGEST, given)
    device = {"w": params["w"], "l": params["l"]}
    record = Record("ct_pfet_pair", kit, list(PORTS), params=params)

    # the two n-wells meet on the axis and merge into one
    shapes, terminals, _ = generator("pfet").layout(kit, device)
    well, diff = shape(shapes, "nwell"), shape(shapes, "diff")
    y0 = RAIL - TAP_OVERLAP - terminals["b"].y0
    x = -well.x1
    p = record.device("SMP", "pfet", device, {"d": "S_D", "g": "S_G", "s": "S_S", "b": "B"}, x, y0, half="signal")

    # body ties on one rail across the axis
    left = record.outline(p).x0
    rail = record.wire("B", "metal1", Box(left, 0, -left, RAIL))

    # each implant joined across the axis, since the two would otherwise stand closer than their spacing
    for layer, box in shapes:
        if layer.endswith("_implant"):
            placed = box.moved(x, y0)
            record.wire("", layer, Box(placed.x1, placed.y0, -placed.x1, placed.y1))

    record.mirror_half(REFERENCE)
    for name in "dgs":
        box = record.terminal(p, name)
        net = p.nets[name]
        record.pin(net, "metal1", box)
        record.pin(REFERENCE[net], "metal1", box.mirrored(0))
    record.pin("B", "metal1", Box(-250, rail.y0, 250, rail.y1))
    edge = diff.x1 + x
    record.zone = Zone(edge, -edge, ("B",))
    return record
