from coincidencetiler.devices import generator, mim
from coincidencetiler.geometry import Box, snap, snap_up
from coincidencetiler.primitives.common import checked, plate_clearance, shape
from coincidencetiler.record import Record, Via, Zone

DEFAULTS = {"diode_w": 1.0, "diode_l": 0.5, "switch_w": 1.0, "switch_l": 0.5, "c_ff": 12.0}
LARGEST = {"diode_w": (10.0, " um"), "diode_l": (4.0, " um"), "switch_w": (10.0, " um"), "switch_l": (4.0, " um"),
           "c_ff": (200.0, " fF")}
PORTS = ["S_IN", "S_OUT", "S_PHI", "R_IN", "R_OUT", "R_PHI", "RST", "VSS"]
REFERENCE = {"S_IN": "R_IN", "S_OUT": "R_OUT", "S_PHI": "R_PHI"}

DIFF_TO_AXIS = 350
DIFF_GAP = 700
RAIL = 500
TAP_OVERLAP = 60
WIRE = 300
RESET_LINE = 200
STACK_CLEARANCE = 300


def build(kit, given=None):
    params = checked(DEFAULTS, LARGEST, given)
    diode = {"w": params["diode_w"], "l": params["diode_l"]}
    switch = {"w": params["switch_w"], "l": params["switch_l"]}
    side = kit.mim_side_um(params["c_ff"])
    cap = {"w": side, "l": side}
    record = Record("ct_pump_pair", kit, list(PORTS), params=params)

    nfet = generator("nfet")
    diode_shapes, diode_terms, _ = nfet.layout(kit, diode)
    switch_shapes, switch_terms, _ = nfet.layout(kit, switch)
    diode_diff, switch_diff = shape(diode_shapes, "diff"), shape(switch_shapes, "diff")
    below, _, top_metal = kit.mim_metals

    # devices: the switch beside the axis, mirrored so that its source faces the diode's
    y0 = RAIL - TAP_OVERLAP - min(diode_terms["b"].y0, switch_terms["b"].y0)
    x_switch = -DIFF_TO_AXIS + switch_diff.x0
    x_diode = (x_switch - switch_diff.x1) - DIFF_GAP - diode_diff.x1

    # move both devices out from the axis where node k's via stack would come too near its mirror image
    # or could not land on the capacitor's top plate
    stack_x = snap((diode_terms["s"].x1 + x_diode - switch_terms["s"].x1 + x_switch) // 2, kit.grid)
    pad = record.stack_pad_half("metal1", top_metal)
    inner = -plate_clearance(kit) - kit.nm("mim.bottom_enclosure")
    needed = -inner + pad - mim.top_overhang(kit, round(side * 1000))
    for cut in record.stack_cuts("metal1", top_metal):
        for layer, box in record.via_pads(Via("", cut, 0, 0))[1:]:
            needed = max(needed, box.x1 + snap_up(kit.nm(f"{layer}.space"), 2 * kit.grid) // 2)
    shift = max(0, snap_up(needed + stack_x, kit.grid))
    x_switch, x_diode, stack_x = x_switch - shift, x_diode - shift, stack_x - shift

    d = record.device("SMD", "nfet", diode, {"d": "S_IN", "g": "S_IN", "s": "S_OUT", "b": "VSS"},
                      x_diode, y0, half="signal")
    s = record.device("SMR", "nfet", switch, {"d": "S_IN", "g": "RST", "s": "S_OUT", "b": "VSS"},
                      x_switch, y0, mirror=True, half="signal")
    diode_d, diode_g, diode_s = (record.terminal(d, t) for t in "dgs")
    switch_d, switch_g, switch_s = (record.terminal(s, t) for t in "dgs")

    # diode gate to its drain
    record.wire("S_IN", "metal1", Box(diode_d.x0, diode_d.y1 - 100, diode_d.x1, diode_g.y1), "signal")
    record.wire("S_IN", "metal1", Box(diode_d.x0, diode_g.y0, diode_g.x1, diode_g.y1), "signal")

    # node k-1 on metal2 across both drains
    via_pad = record.pad_half("via1", "metal2")
    bar_y = snap(y0 + round(min(diode["w"], switch["w"]) * 500), kit.grid)
    record.via("S_IN", "via1", diode_d.cx, bar_y, "signal")
    record.via("S_IN", "via1", switch_d.cx, bar_y, "signal")
    in_bar = record.wire("S_IN", "metal2", Box(diode_d.cx - via_pad, bar_y - via_pad, switch_d.cx + via_pad,
                                               bar_y + via_pad), "signal")

    # node k on metal1 across both sources, laid over each strip so that no joint is narrower than the wire
    out_bar = record.wire("S_OUT", "metal1", Box(diode_s.x0, bar_y - WIRE // 2, switch_s.x1, bar_y + WIRE // 2),
                          "signal")

    # reset gate up to the shared metal2 line
    record.via("RST", "via1", switch_g.cx, switch_g.cy, "signal")
    reset = record.wire("RST", "metal2", Box(switch_g.cx - via_pad, switch_g.cy - RESET_LINE // 2,
                                             -(switch_g.cx - via_pad), switch_g.cy + RESET_LINE // 2))

    # node k up to the pump capacitor's top plate
    top = max(record.outline(d).y1, record.outline(s).y1, reset.y1)
    stack_y = snap(top + STACK_CLEARANCE + pad, kit.grid)
    record.wire("S_OUT", "metal1", Box(stack_x - WIRE // 2, out_bar.y0, stack_x + WIRE // 2, stack_y + via_pad), "signal")
    record.stack("S_OUT", "metal1", top_metal, stack_x, stack_y, "signal")
    side_nm = round(side * 1000)
    capm_x1 = min(inner, stack_x + snap(side_nm // 2, kit.grid))
    capm_x0 = capm_x1 - side_nm
    overhang = mim.top_overhang(kit, side_nm)
    if not capm_x0 - overhang + pad <= stack_x <= capm_x1 + overhang - pad:
        raise ValueError(f"a capacitor of {side:g} um can't reach the stage's node k; use a larger c_ff")
    clearance = max(kit.nm_if("mim.unrelated_space"), kit.nm("mim.bottom_space") + kit.nm("mim.bottom_enclosure"))
    capm_y0 = snap_up(stack_y + pad + clearance, kit.grid)
    c = record.device("SMC", "mim", cap, {"top": "S_OUT", "bottom": "S_PHI"}, capm_x0, capm_y0, half="signal")
    record.wire("S_OUT", top_metal, Box(stack_x - pad, stack_y - pad, stack_x + pad, capm_y0 + pad), "signal")

    # substrate ties on one rail across the axis
    left = min(record.outline(dev).x0 for dev in record.devices)
    rail = record.wire("VSS", "metal1", Box(left, 0, -left, RAIL))

    record.mirror_half(REFERENCE)
    phi = record.terminal(c, "bottom")
    for net, box in (("S_IN", in_bar), ("S_OUT", out_bar), ("S_PHI", phi)):
        layer = {"S_OUT": "metal1", "S_PHI": below}.get(net, "metal2")
        record.pin(net, layer, box)
        record.pin(REFERENCE[net], layer, box.mirrored(0))
    record.pin("RST", "metal2", Box(-via_pad, reset.y0, via_pad, reset.y1))
    record.pin("VSS", "metal1", Box(-250, rail.y0, 250, rail.y1))
    edge = max(record.outline(dev).x1 for dev in record.devices if dev.half == "signal")
    record.zone = Zone(edge, -edge, ("RST", "VSS"))
    return record
