from coincidencetiler.geometry import Box
from coincidencetiler.primitives.common import at_most, merged, plate_clearance, positive
from coincidencetiler.record import Record, Zone

DEFAULTS = {"c_ff": 12.0, "units": 2}
LARGEST = {"c_ff": (200.0, " fF"), "units": (32, "")}
PORTS = ["S_TOP", "S_BOT", "R_TOP", "R_BOT"]
REFERENCE = {"S_TOP": "R_TOP", "S_BOT": "R_BOT"}


def build(kit, given=None):
    params = merged(DEFAULTS, given or {})
    positive(params, DEFAULTS)
    at_most(params, LARGEST)
    if params["units"] != int(params["units"]):
        raise ValueError(f"parameter units must be a whole number, not {params['units']:g}")
    units = int(params["units"])
    side = kit.mim_side_um(params["c_ff"])
    cap = {"w": side, "l": side}
    side_nm = round(side * 1000)
    record = Record("ct_mim_pair", kit, list(PORTS), params=params)

    # one column a side, the units paired row by row across the axis
    x1 = -plate_clearance(kit) - kit.nm("capm.3")
    pitch = side_nm + kit.nm("capm.2a")
    placed = [record.device(f"SC{i}", "mim", cap, {"top": "S_TOP", "bottom": "S_BOT"}, x1 - side_nm, i * pitch,
                            half="signal") for i in range(units)]
    for lower, upper in zip(placed, placed[1:]):
        below, above = record.outline(lower), record.outline(upper)
        record.wire("S_BOT", "met3", Box(below.x0, below.y1, below.x1, above.y0), "signal")

        # a strap narrower than a plate over 3 um would leave two met4.5a halo pieces closer than 0.4 um
        top_low, top_high = record.terminal(lower, "top"), record.terminal(upper, "top")
        record.wire("S_TOP", "met4", Box(top_low.x0, top_low.y1, top_low.x1, top_high.y0), "signal")
        bottom_low, bottom_high = record.terminal(lower, "bottom"), record.terminal(upper, "bottom")
        record.wire("S_BOT", "met2", Box(bottom_low.x0, bottom_low.y1, bottom_low.x1, bottom_high.y0), "signal")

    record.mirror_half(REFERENCE)
    top, bottom = record.terminal(placed[0], "top"), record.terminal(placed[0], "bottom")
    for net, layer, box in (("S_TOP", "met4", top), ("S_BOT", "met2", bottom)):
        record.pin(net, layer, box)
        record.pin(REFERENCE[net], layer, box.mirrored(0))
    record.zone = Zone(-plate_clearance(kit), plate_clearance(kit), ())
    return record
