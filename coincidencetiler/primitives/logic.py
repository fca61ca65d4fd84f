from dataclasses import dataclass

from coincidencetiler.devices import generator
from coincidencetiler.geometry import Box, centred, snap, snap_up
from coincidencetiler.primitives.common import plate_clearance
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


@dataclass(frozen=True)
class Cap:
    """One MIM capacitor of the signal half, from the net of its top plate to that of its bottom plate."""
    name: str
    c_ff: float
    top: str
    bottom: str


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


class Drops:
    """Widths of the connections from the MIM plates down to the metal3 tracks, from the kit's rules.

    Each plate runs down in its own metal to a landing below the capacitor row, where a via stack takes it to
    the metal above the tracks; a column of that metal drops from there onto the plate's track."""

    def __init__(self, kit, record):
        nm, grid = kit.nm, kit.grid
        _, bottom, top = kit.mim_metals
        self.metal = kit.metals[kit.metals.index("metal3") + 1]
        self.cut = next(cut for cut, low, high in kit.vias() if (low, high) == ("metal3", self.metal))
        self.via = nm(f"{self.cut}.size")
        self.column = snap_up(max(nm(f"{self.metal}.width"), self.via + 2 * nm(f"{self.cut}.above_enclosure")),
                              2 * grid)
        self.column_end = nm(f"{self.cut}.above_end")
        self.track_reach = self.via // 2 + nm(f"{self.cut}.below_end")
        self.plates = {"top": top, "bottom": bottom}
        self.enclosure = nm("mim.bottom_enclosure")

        # half sides of what each plate draws at its landing, by metal
        self.pads = {}
        for plate, metal in self.plates.items():
            lower, upper = sorted((metal, self.metal), key=kit.metals.index)
            pads = {self.metal: self.column // 2}
            pads[metal] = max(pads.get(metal, 0), snap_up(nm(f"{metal}.width"), 2 * grid) // 2)
            for cut, low, high in kit.vias():
                if cut in record.stack_cuts(lower, upper):
                    for layer in (low, high):
                        pads[layer] = max(pads.get(layer, 0), record.pad_half(cut, layer))
            self.pads[plate] = pads
        self.reach = max(half for pads in self.pads.values() for half in pads.values())

        # the two landings of a capacitor side by side, each metal that both use at its own spacing
        self.apart = 0
        for metal in set(self.pads["top"]) & set(self.pads["bottom"]):
            space = nm(f"{metal}.space")
            if metal == bottom:
                space = max(space, nm("mim.bottom_space"))
            self.apart = max(self.apart, self.pads["top"][metal] + self.pads["bottom"][metal] + space)
        self.apart = snap_up(self.apart, grid)

        # the landings between the tracks and the row, far enough below the MIMs for the via under a bottom
        # plate and for the top plate's stack where it passes the bottom plate metal
        self.above_tracks = nm("metal3.space") + self.reach
        self.below_mims = self.reach + max(kit.nm_if("mim.unrelated_space"),
                                           nm("mim.bottom_space") + self.enclosure,
                                           kit.drawn_nm("mim.down_via_space"))
        self.gap = max(2 * plate_clearance(kit), nm("mim.space") - 2 * self.enclosure)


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


def pair(kit, cell, ports, params, fets, caps=()):
    """A mirrored pair of transistor circuits in one row a side, NMOS beside the axis and PMOS outside, with
    their capacitors in a row above the tracks.

    fets and caps hold the signal half. A net named R_ in it belongs to the reference half and crosses the axis
    in the crossover zone; every other net without a side prefix is shared by both halves. A gate, plate or PMOS
    terminal on VSS takes a VSS track, fed up the axis from the NMOS rail."""
    grid = kit.grid
    pitches = Pitches(kit)
    record = Record(cell, kit, list(ports), params=dict(params))
    terminals = {net for fet in fets for net in (fet.d, fet.g, fet.s)}
    plates = {net for cap in caps for net in (cap.top, cap.bottom)}
    crossing = sorted({net for net in terminals | plates if reference_net(net)})
    for net in crossing:
        if partner(net) not in terminals | plates:
            raise ValueError(f"{cell}: crossing net {net} has no partner {partner(net)} in the signal half")
    for cap in caps:
        if cap.top == cap.bottom:
            raise ValueError(f"{cell}: {cap.name} has both plates on {cap.top}")
        for plate in ("top", "bottom"):
            net = getattr(cap, plate)
            if net not in terminals and net not in ports and partner(net) not in ports:
                raise ValueError(f"{cell}: {cap.name} has its {plate} on {net}, which is neither a port nor a "
                                 f"transistor's net")
            if net == "VSS" and not any(fet.kind == "nfet" for fet in fets):
                raise ValueError(f"{cell}: {cap.name} has its {plate} on {net}, which has no track")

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
            if kind == "pfet" and fet is group[0] and outer:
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

    # terminals: supply straps to the tap, the others up on their columns, VSS to its own track from the rail
    top = 0
    rail = bool(groups["nfet"])
    for kind in ("nfet", "pfet"):
        for fet, device, _, _, _ in groups[kind]:
            tap = record.terminal(device, "b")
            for name in "ds":
                net = getattr(fet, name)
                strip = record.terminal(device, name)
                if net == POWER[kind]:
                    record.wire(net, "metal1", Box(strip.x0, tap.y0, strip.x1, strip.y1), "signal")
                    continue
                if net == POWER["nfet"] and not rail:
                    raise ValueError(f"{cell}: {fet.name} has its {name} on VSS, which has no track")
                column = snap(strip.cx, grid)
                level = snap(strip.y1 - pitches.pad_y // 2, grid)
                record.wire(net, "metal1", centred(column, level, pitches.pad_x, pitches.pad_y), "signal")
                stubs.setdefault(net, []).append((column, level))
            gate = record.terminal(device, "g")
            if fet.g == POWER["nfet"] and not rail:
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

    # capacitors side by side from the axis band outwards, each plate's column in x
    drops = Drops(kit, record) if caps else None
    columns = {}
    row = []
    cursor = min(edge, -plate_clearance(kit))
    for cap in caps:
        side = kit.mim_side_um(cap.c_ff)
        _, plate_terms, outline = generator("mim").layout(kit, {"w": side, "l": side})
        x = snap(cursor - outline.x1, grid)
        bottom = snap_up(x + outline.x0 + max(drops.pads["bottom"].values()), grid)
        top_x = max(snap(x + round(side * 1000) // 2, grid), bottom + drops.apart)
        if top_x + drops.pads["top"][drops.plates["top"]] > x + plate_terms["top"].x1:
            raise ValueError(f"{cell}: {cap.name} of {side:g} um is too narrow for the columns of both plates")
        row.append((cap, side, x, {"top": top_x, "bottom": bottom}))
        for plate, column in row[-1][3].items():
            columns.setdefault(getattr(cap, plate), []).append(column)
        cursor = x + outline.x0 - drops.gap

    # tracks: each crossing pair takes four, every other net one
    level = snap_up(top + pitches.pitch, grid)
    tracks = {}
    pairs = [(partner(net), net) for net in crossing]
    for own, other in pairs:
        tracks[("cross", own)] = [level + i * pitches.pitch for i in range(4)]
        level += 4 * pitches.pitch
    for net in sorted(set(stubs) | set(columns)):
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
        if x1 - x0 < pitches.least_track:
            x0 -= pitches.least_track - (x1 - x0)
        return record.wire(net, "metal3", Box(x0, height - pitches.track // 2, x1,
                                              height - pitches.track // 2 + pitches.track), half)

    def ends(net):
        """The track's ends past the columns that rise to it from below and drop onto it from above."""
        reach = pitches.via2 // 2 + pitches.track_end
        found = [(column - reach, column + reach) for column, _ in stubs.get(net, [])]
        found += [(column - drops.track_reach, column + drops.track_reach) for column in columns.get(net, [])]
        return min(x0 for x0, _ in found), max(x1 for _, x1 in found)

    heights = {}
    drawn = {}
    for net in list(stubs) + [net for net in sorted(columns) if net not in stubs]:
        points = stubs.get(net, [])
        x0, x1 = ends(net)
        if ("cross", net) in tracks or net in crossing:
            own = net if signal_net(net) else partner(net)
            height = tracks[("cross", own)][1 if signal_net(net) else 2]
            rise(net, points, height, "signal")
            drawn[net] = run(net, x0, -zone + pitches.via2 // 2 + pitches.track_end, height, "signal")
        elif signal_net(net):
            height = tracks[net]
            rise(net, points, height, "signal")
            drawn[net] = run(net, x0, x1, height, "signal")
        else:
            height = tracks[net]
            rise(net, points, height, "signal")
            drawn[net] = run(net, x0, -x0, height, "")
        heights[net] = height

    # VSS up the axis from the rail to its track
    if "VSS" in heights:
        rise("VSS", [(0, RAIL // 2)], heights["VSS"], "")

    if caps:
        highest = max(max(height) if isinstance(height, list) else height for height in tracks.values())
        place_caps(record, drops, row, heights, highest - pitches.track // 2 + pitches.track)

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
    record.zone = Zone(edge, -edge, tuple(sorted({net for net in set(stubs) | set(columns) if not signal_net(net)
                                                  and not reference_net(net)} | {"VSS"} | set(crossing)
                                                 | {partner(net) for net in crossing})))
    return record


def place_caps(record, drops, row, heights, tracks_top):
    """The capacitor row above the tracks, each plate down in its own metal to its landing, through a via stack
    to the metal above the tracks and down a column of it onto its track."""
    kit, grid = record.kit, record.kit.grid
    landing = snap_up(tracks_top + drops.above_tracks, grid)
    base = snap_up(landing + drops.below_mims, grid)
    for cap, side, x, columns in row:
        device = record.device(cap.name, "mim", {"w": side, "l": side}, {"top": cap.top, "bottom": cap.bottom},
                               x, base, half="signal")
        edges = {"top": record.terminal(device, "top").y0, "bottom": base - drops.enclosure}
        for plate, metal in drops.plates.items():
            net, column = getattr(cap, plate), columns[plate]
            half = drops.pads[plate][metal]
            record.wire(net, metal, Box(column - half, landing - half, column + half, edges[plate] + half), "signal")
            lower, upper = sorted((metal, drops.metal), key=kit.metals.index)
            record.stack(net, lower, upper, column, landing, "signal")
            height = heights[net]
            record.wire(net, drops.metal, Box(column - drops.column // 2, height - drops.via // 2 - drops.column_end,
                                              column + drops.column // 2, landing), "signal")
            record.via(net, drops.cut, column, height, "signal", bare=True)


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
