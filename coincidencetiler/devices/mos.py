from coincidencetiler.geometry import Box, fit, snap, snap_up

TERMINALS = ("d", "g", "s", "b")


def _area_fixed(box, area_nm2, grid, grow_x=False):
    """Stretch box symmetrically until it holds area_nm2."""
    if box.width * box.height >= area_nm2:
        return box
    if grow_x:
        extra = snap_up(-(-area_nm2 // box.height) - box.width, 2 * grid) // 2
        return Box(box.x0 - extra, box.y0, box.x1 + extra, box.y1)
    extra = snap_up(-(-area_nm2 // box.width) - box.height, 2 * grid) // 2
    return Box(box.x0, box.y0 - extra, box.x1, box.y1 + extra)


def check(kit, params):
    w, l = params["w"], params["l"]
    if not w > 0 or not l > 0:
        raise ValueError(f"a transistor needs a positive w and l, not w={w:g} l={l:g}")
    smallest_w = max(kit.rule("licon.3") + 2 * kit.rule("licon.5a"), kit.rule("difftap.1"), kit.fet_w_min_um)
    if w < smallest_w - 1e-9:
        raise ValueError(f"w={w:g} um is below the narrowest {kit.device('nfet')} of kit {kit.name} ({smallest_w:g} um)")
    if l < kit.rule("poly.1a") - 1e-9:
        raise ValueError(f"l={l:g} um is below poly.1a of kit {kit.name} ({kit.rule('poly.1a'):g} um)")
    grid = kit.rule("x.1b")
    for name in ("w", "l"):
        if abs(params[name] / grid - round(params[name] / grid)) > 1e-6:
            raise ValueError(f"{name}={params[name]:g} um is off the {grid:g} um grid of kit {kit.name}")


def layout(kit, params):
    """Shapes and terminals of one nfet with its substrate tap, in nm.

    The gate runs vertically from x = 0 to x = l, with the drain on the left and the source on the
    right; the diffusion spans y = 0 to y = w, the gate contact sits above and the tap below.
    Returns (shapes, terminals, outline): shapes as (layer, Box), terminals as {name: Box on met1}.
    """
    check(kit, params)
    nm, grid = kit.nm, kit.grid
    width, length = round(params["w"] * 1000), round(params["l"] * 1000)
    cut, cut_space = nm("licon.3"), max(nm("licon.2"), nm("ct.2"))
    to_gate = nm("licon.11")
    end = max(to_gate + cut + nm("licon.5c"), nm("poly.7"))
    shapes = []

    diff = Box(-end, 0, length + end, width)
    shapes.append(("diff", diff))

    count, offset = fit(width, cut, cut_space, nm("licon.5a"))
    offset = snap(offset, grid)
    columns = {"d": (-to_gate - cut, -to_gate), "s": (length + to_gate, length + to_gate + cut)}
    terminals = {}
    strip_tops = []
    for name, (x0, x1) in columns.items():
        cuts = [Box(x0, offset + i * (cut + cut_space), x1, offset + i * (cut + cut_space) + cut) for i in range(count)]
        for box in cuts:
            shapes.append(("licon", box))
            shapes.append(("mcon", box))
        li = Box(x0, cuts[0].y0 - nm("li.5"), x1, cuts[-1].y1 + nm("li.5"))
        li = _area_fixed(li, round(kit.rule("li.6") * 1e6) + 1, grid)
        shapes.append(("li", li))
        metal = Box(x0 - nm("met1.4"), cuts[0].y0 - nm("m1.5"), x1 + nm("met1.4"), cuts[-1].y1 + nm("m1.5"))
        metal = _area_fixed(metal, round(kit.rule("m1.6") * 1e6) + 1, grid)
        shapes.append(("met1", metal))
        terminals[name] = metal
        strip_tops += [li.y1 + nm("li.3"), metal.y1 + nm("m1.2")]

    # gate contact above the diffusion
    gate_x = snap(length // 2 - cut // 2, grid)
    contact_y = max(width + nm("licon.14"), max(strip_tops) + nm("li.5"))
    contact = Box(gate_x, contact_y, gate_x + cut, contact_y + cut)
    shapes.append(("licon", contact))
    shapes.append(("mcon", contact))
    pad = contact.grown(nm("licon.8"), nm("licon.8a"))
    shapes.append(("poly", Box(min(0, pad.x0), pad.y0, max(length, pad.x1), pad.y1)))
    shapes.append(("poly", Box(0, -nm("poly.8"), length, pad.y0)))
    npc = contact.grown(snap_up(max(nm("licon.6"), (nm("npc.1") - cut + 1) // 2), grid))
    shapes.append(("npc", npc))
    shapes.append(("li", contact.grown(0, nm("li.5"))))
    gate_metal = contact.grown(nm("m1.5"))
    gate_metal = _area_fixed(gate_metal, round(kit.rule("m1.6") * 1e6) + 1, grid, grow_x=True)
    shapes.append(("met1", gate_metal))
    terminals["g"] = gate_metal

    # substrate tap below, its implant meeting the diffusion's halfway
    gap = max(nm("difftap.3"), 2 * nm("psd.5a"))
    seam = snap(-gap // 2, grid)
    shapes.append(("nsdm", Box(diff.x0 - nm("psd.5a"), seam, diff.x1 + nm("psd.5a"), width + nm("psd.5a"))))
    tap_height = cut + 2 * nm("licon.5c")
    tap = Box(diff.x0, -gap - tap_height, diff.x1, -gap)
    shapes.append(("tap", tap))
    shapes.append(("psdm", Box(tap.x0 - nm("psd.5a"), tap.y0 - nm("psd.5a"), tap.x1 + nm("psd.5a"), seam)))
    count, offset = fit(tap.width, cut, cut_space, nm("licon.7"))
    offset = snap(offset, grid)
    cut_y = tap.y0 + nm("licon.5c")
    cuts = [Box(tap.x0 + offset + i * (cut + cut_space), cut_y, tap.x0 + offset + i * (cut + cut_space) + cut, cut_y + cut)
            for i in range(count)]
    for box in cuts:
        shapes.append(("licon", box))
        shapes.append(("mcon", box))
    shapes.append(("li", Box(cuts[0].x0 - nm("li.5"), cut_y, cuts[-1].x1 + nm("li.5"), cut_y + cut)))
    tap_metal = Box(cuts[0].x0 - nm("m1.5"), cut_y - nm("met1.4"), cuts[-1].x1 + nm("m1.5"), cut_y + cut + nm("met1.4"))
    shapes.append(("met1", tap_metal))
    terminals["b"] = tap_metal

    outline = diff
    for _, box in shapes:
        outline = outline.union(box)
    return shapes, terminals, outline


def spice(kit, name, nets, params):
    return (f"X{name} {nets['d']} {nets['g']} {nets['s']} {nets['b']} {kit.device('nfet')} "
            f"w={params['w']:g} l={params['l']:g}")
