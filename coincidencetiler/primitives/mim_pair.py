from coincidencetiler.devices import mim
from coincidencetiler.geometry import Box
from coincidencetiler.primitives.common import checked, plate_clearance
from coincidencetiler.record import Record, Zone

DEFAULTS = {"c_ff": 12.0, "units": 2}
LARGEST = {"c_ff": (200.0, " fF"), "units": (32, "")}
PORTS = ["S_TOP", "S_BOT", "R_TOP", "R_BOT"]
REFERENCE = {"S_TOP": "R_TOP", "S_BOT": "R_BOT"}


def build(kit, given=None):
    params = checked(DEFAULTS, LARGEST, given)
    if params["units"] != int(params["units"]):
        raise ValueError(f"parameter units must be a whole number, not {params['units']:g}")
    units = int(params["units"])
    side = kit.mim_side_um(params["c_ff"])
    cap = {"w": side, "l": side}
    side_nm = round(side * 1000)
    record = Record("ct_mim_pair", kit, list(PORTS), params=params)

    # one column a side, the units paired row by row across the axis
    below, bottom, top = kit.mim_metals
    x1 = -plate_clearance(kit) - kit.nm("mim.bottom_enclosure")

    # plates far enough apart that the vias of two tabs keep their spacing
    via = mim.down_cut(kit)
    apart = max(0, kit.nm(f"{via}.space") - 2 * kit.nm(f"{via}.above_end"))
    pitch = side_nm + max(kit.nm("mim.space"), 2 * kit.nm("mim.bottom_enclosure") + apart)
    placed = [record.device(f"SC{i}", "mim", cap, {"top": "S_TOP", "bottom": "S_BOT"}, x1 - side_nm, i * pitch,
                            half="signal") for i in range(units)]
    # pieces that already overlap, where a plate's enclosure exceeds half the MIM spacing, need no join
    def join(net, layer, low, high):
        if high.y0 > low.y1:
            record.wire(net, layer, Box(low.x0, low.y1, low.x1, high.y0), "signal")

    for lower, upper in zip(placed, placed[1:]):
        join("S_BOT", bottom, record.outline(lower), record.outline(upper))

        # a strap narrower than a plate over 3 um would leave two pieces of sky130's met4.5a halo closer than 0.4 um
        join("S_TOP", top, record.terminal(lower, "top"), record.terminal(upper, "top"))
        join("S_BOT", below, record.terminal(lower, "bottom"), record.terminal(upper, "bottom"))

    record.mirror_half(REFERENCE)
    top_plate, bottom_plate = record.terminal(placed[0], "top"), record.terminal(placed[0], "bottom")
    for net, layer, box in (("S_TOP", top, top_plate), ("S_BOT", below, bottom_plate)):
        record.pin(net, layer, box)
        record.pin(REFERENCE[net], layer, box.mirrored(0))
    record.zone = Zone(-plate_clearance(kit), plate_clearance(kit), ())
    return record
