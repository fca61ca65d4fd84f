from dataclasses import dataclass

from coincidencetiler.devices import generator
from coincidencetiler.geometry import Box, centred, snap, snap_up
from coincidencetiler.record import Record, Zone

POWER = {"nfet": "VSS", "pfet": "VDD"}
MERGED = ("n_implant", "p_implant", "nwell")
RAIL = 500
TAP_OVERLAP = 60
SUPPLY_PIN = 500


@dataclass(frozen=True)
class Fet:
    """One transistor of the signal half, its body on the supply of its kind."""
    name: str
    kind: str
    w: float
    l: float
    d: str
    g: str
    s: str


class Pitches:
    """Widths and pitches of the routing, from the kit's rules.

    Every terminal rises on its own metal2 column to a metal3 track of its net above the row."""

    def __init__(self, kit):
        nm, grid = kit.nm, kit.grid
        self.via1, self.via2 = nm("via1.size"), nm("via2.size")
        self.pad_x = self.via1 + 2 * nm("via1.below_enclosure")
        self.pad_y = self.via1 + 2 * nm("via1.below_end")
        self.stub = snap_up(max(nm("metal2.width"), self.via1 + 2 * nm("via1.above_enclosure"),
                                self.via2 + 2 * nm("via2.below_enclosure")), 2 * grid)
        self.stub_low = nm("via1.above_end")
        self.stub_high = nm("via2.below_end")
        self.column = self.stub + nm("metal2.space")
        self.track = snap_up(max(nm("metal3.width"), self.via2 + 2 * nm("via2.above_enclosure")), 2 * grid)
        self.track_end = nm("via2.above_end")
        self.pitch = snap_up(self.track + nm("metal3.space"), grid)
        area = round(kit.rule("metal3.area") * 1e6) + 1 if kit.has("metal3.area") else 0
        self.least_track = snap_up(-(-area // self.track), 2 * grid)
        area = round(kit.rule("metal2.area") * 1e6) + 1 if kit.has("metal2.area") else 0
        self.least_stub = snap_up(-(-area // self.stub), 2 * grid)
        self.spacing = max(nm("diff.space"), nm("metal1.space"), nm("poly.space"))
        self.group_gap = max(nm("implant.space"), nm("well.ndiff_space"), nm("well.ptap_space"), nm("diff.space"))


def core(shapes):
    """The shapes of a device apart from its implants and well, which merge with its neighbours'."""
    found = None
    for layer, box in shapes:
        if layer in MERGED:
            continue
        found = box if found is None else found.union(box)
    return found


def signal_net(net):
    return net.startswith("S_")


def reference_net(net):
    return net.startswith("R_")


def partner(net):
    if signal_net(net):
        return "R_" + net[2:]
    if reference_net(net):
        return "S_" + net[2:]
    return net


def pair(kit, cell, ports, params, fets):
    """A mirrored pair of transistor circuits in one row a side, NMOS beside the axis and PMOS outside.

    fets hold the signal half. A net named R_ in it belongs to the reference half and crosses the axis in
    the crossover zone; every other net without a side prefix is shared by both halves."""
    grid = kit.grid
    pitches = Pitches(kit)
    record = Record(cell, kit, list(ports), params=dict(params))
    crossing = sorted({net for fet in fets for net in (fet.d, fet.g, fet.s) if reference_net(net)})
    for net in crossing:
        if not any(partner(net) in (fet.d, fet.g, fet.s) for fet in fets):
            raise ValueError(f"{cell}: crossing net {net} has no partner {partner(net)} in the signal half")

    # the band about the axis, wide enough for the crossover of each pair of crossing nets
    zone = 3 * pitches.column if crossing else 0
    edge = -(zone + pitches.column)

    stubs = {}
    placed = {}
    groups = {"nfet": [], "pfet": []}
    column_limit, core_limit = edge, edge
    outer = {}
    for kind in ("nfet", "pfet"):
        group = [fet for fet in fets if fet.kind == kind]
        if kind == "pfet" and groups["nfet"]:
            column_limit = min(column_limit, outer["columns"])
            core_limit = min(core_limit, outer["extent"] - pitches.group_gap)
        for fet in group:
            device = {"w": fet.w, "l": fet.l}
            shapes, terms, outline = generator(kind).layout(kit, device)
            d_col, s_col = snap(terms["d"].cx, grid), snap(terms["s"].cx, grid)
            g_col = d_col - pitches.column
            gate = terms["g"]
            pad = centred(g_col, gate.cy, pitches.pad_x, pitches.pad_y)
            reach = Box(pad.x0, gate.cy - pitches.pad_y // 2, gate.x1, gate.cy - pitches.pad_y // 2 + pitches.pad_y)
            body = core(shapes).union(reach)
            x = min(column_limit - pitches.column - s_col, core_limit - pitches.spacing - body.x1)
            if kind == "pfet" and fet is group[0]:
                x = min(x, outer["extent"] - pitches.group_gap - outline.x1)
            x = snap(x, grid)
            y = RAIL - TAP_OVERLAP - terms["b"].y0
            placed[fet.name] = record.device(fet.name, kind, device,
                                             {"d": fet.d, "g": fet.g, "s": fet.s, "b": POWER[kind]},
                                             x, y, half="signal")
            groups[kind].append((fet, placed[fet.name], outline, x, y))
            column_limit = x + g_col
            core_limit = x + body.x0
        if groups[kind]:
            extent = min(x + outline.x0 for _, _, outline, x, _ in groups[kind])
            outer = {"columns": column_limit, "extent": min(extent, core_limit)}

    # terminals: supply straps to the tap, the others up on their columns
    top = 0
    for kind in ("nfet", "pfet"):
        for fet, device, _, _, _ in groups[kind]:
            tap = record.terminal(device, "b")
            for name in "ds":
                net = getattr(fet, name)
                strip = record.terminal(device, name)
                if net == POWER[kind]:
                    record.wire(net, "metal1", Box(strip.x0, tap.y0, strip.x1, strip.y1), "signal")
                    continue
                if net == POWER["nfet"]:
                    raise ValueError(f"{cell}: {fet.name} has its {name} on VSS, which has no track")
                column = snap(strip.cx, grid)
                level = snap(strip.y1 - pitches.pad_y // 2, grid)
                record.wire(net, "metal1", centred(column, level, pitches.pad_x, pitches.pad_y), "signal")
                stubs.setdefault(net, []).append((column, level))
            gate = record.terminal(device, "g")
            if fet.g == POWER["nfet"]:
                raise ValueError(f"{cell}: {fet.name} has its gate on VSS, which has no track")
            column = snap(record.terminal(device, "d").cx, grid) - pitches.column
            level = gate.cy
            record.wire(fet.g, "metal1", Box(column - pitches.pad_x // 2, level - pitches.pad_y // 2, gate.x1,
                                             level - pitches.pad_y // 2 + pitches.pad_y), "signal")
            stubs.setdefault(fet.g, []).append((column, level))
            top = max(top, record.outline(device).y1, gate.cy + pitches.pad_y)

    # supply rails under the taps: VSS across the axis, VDD on each side, joined by its own track
    nfets = [device for _, device, _, _, _ in groups["nfet"]]
    pfets = [device for _, device, _, _, _ in groups["pfet"]]
    if nfets:
        left = min(record.terminal(device, "b").x0 for device in nfets)
        record.wire("VSS", "metal1", Box(left, 0, -left, RAIL))
    if pfets:
        taps = [record.terminal(device, "b") for device in pfets]
        cores = [record.outline(device) for device in pfets]
        column = snap(min(min(box.x0 for box in cores) - pitches.spacing - pitches.pad_x // 2,
                          column_limit - pitches.column), grid)
        record.wire("VDD", "metal1", Box(column - pitches.pad_x // 2, 0, max(box.x1 for box in taps), RAIL),
                    "signal")
        stubs.setdefault("VDD", []).append((column, RAIL // 2))

    # implants and well of each group as one shape, the NMOS ones up to the axis to merge with their mirror
    for kind in ("nfet", "pfet"):
        layers = {}
        for _, device, _, x, y in groups[kind]:
            shapes, _, _ = generator(kind).layout(kit, device.params)
            for layer, box in shapes:
                if layer in MERGED:
                    placed_box = box.moved(x, y)
                    layers[layer] = placed_box if layer not in layers else layers[layer].union(placed_box)
        for layer, box in layers.items():
            if kind == "nfet":
                box = Box(box.x0, box.y0, 0, box.y1)
            record.wire("", layer, box, "signal" if kind == "pfet" else "")
            if kind == "nfet":
                record.wire("", layer, box.mirrored(0))

    # tracks: each crossing pair takes four, every other net one
    level = snap_up(top + pitches.pitch, grid)
    tracks = {}
    pairs = [(partner(net), net) for net in crossing]
    for own, other in pairs:
        tracks[("cross", own)] = [level + i * pitches.pitch for i in range(4)]
        level += 4 * pitches.pitch
    for net in sorted(stubs):
        if net in crossing or any(net == own for own, _ in pairs):
            continue
        tracks[net] = level
        level += pitches.pitch

    def rise(net, points, height, half):
        for column, low in points:
            record.wire(net, "metal2", Box(column - pitches.stub // 2, low - pitches.via1 // 2 - pitches.stub_low,
                                           column + pitches.stub // 2,
                                           height + pitches.via2 // 2 + pitches.stub_high), half)
            record.via(net, "via1", column, low, half, bare=True)
            record.via(net, "via2", column, height, half, bare=True)

    def run(net, x0, x1, height, half):
        reach = pitches.via2 // 2 + pitches.track_end
        x0, x1 = x0 - reach, x1 + reach
        if x1 - x0 < pitches.least_track:
            x0 -= pitches.least_track - (x1 - x0)
        return record.wire(net, "metal3", Box(x0, height - pitches.track // 2, x1,
                                              height - pitches.track // 2 + pitches.track), half)

    drawn = {}
    for net, points in stubs.items():
        columns = [column for column, _ in points]
        if ("cross", net) in tracks or net in crossing:
            own = net if signal_net(net) else partner(net)
            height = tracks[("cross", own)][1 if signal_net(net) else 2]
            rise(net, points, height, "signal")
            drawn[net] = run(net, min(columns), -zone, height, "signal")
            continue
        height = tracks[net]
        rise(net, points, height, "signal")
        if signal_net(net):
            drawn[net] = run(net, min(columns), max(columns), height, "signal")
        else:
            drawn[net] = run(net, min(columns), -min(columns), height, "")

    record.mirror_half({net: partner(net) for net in record.nets() | set(stubs) if partner(net) != net})

    for own, other in pairs:
        crossover(record, pitches, own, other, tracks[("cross", own)], zone)

    # pins on the tracks, the shared ones on the axis
    for net in ports:
        if net == "VSS":
            record.pin(net, "metal1", Box(-SUPPLY_PIN // 2, 0, SUPPLY_PIN // 2, RAIL))
        elif signal_net(net):
            record.pin(net, "metal3", drawn[net])
        elif reference_net(net):
            record.pin(net, "metal3", drawn[partner(net)].mirrored(0))
        elif net in drawn:
            box = drawn[net]
            record.pin(net, "metal3", Box(-box.height // 2 // grid * grid, box.y0, box.height // 2 // grid * grid,
                                           box.y1))
        else:
            raise ValueError(f"{cell}: port {net} reaches no terminal")
    record.zone = Zone(edge, -edge, tuple(sorted({net for net in stubs if not signal_net(net)
                                                  and not reference_net(net)} | {"VSS"} | set(crossing)
                                                 | {partner(net) for net in crossing})))
    return record


def crossover(record, pitches, own, other, heights, zone):
    """own (the signal net) from the left on the second track to the right on the third, other the reverse.

    Each takes two metal2 jogs and three metal3 runs of the same lengths and crosses the other once."""
    low, first, second, high = heights
    near, far = pitches.column, 2 * pitches.column
    reach = pitches.via2 // 2 + pitches.track_end

    def run(net, x0, x1, height):
        record.wire(net, "metal3", Box(min(x0, x1) - reach, height - pitches.track // 2, max(x0, x1) + reach,
                                       height - pitches.track // 2 + pitches.track))

    def jog(net, x, y0, y1):
        bottom = min(y0, y1) - pitches.via2 // 2 - pitches.stub_high
        top = max(y0, y1) + pitches.via2 // 2 + pitches.stub_high
        short = snap_up(max(0, pitches.least_stub - (top - bottom)), 2 * record.kit.grid) // 2
        record.wire(net, "metal2", Box(x - pitches.stub // 2, bottom - short, x + pitches.stub // 2, top + short))
        record.via(net, "via2", x, y0, bare=True)
        record.via(net, "via2", x, y1, bare=True)

    run(own, -zone, -near, first)
    jog(own, -near, first, high)
    run(own, -near, far, high)
    jog(own, far, high, second)
    run(own, far, zone, second)

    run(other, zone, near, first)
    jog(other, near, first, low)
    run(other, near, -far, low)
    jog(other, -far, low, second)
    run(other, -far, -zone, second)
