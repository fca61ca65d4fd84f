from coincidencetiler.geometry import Box, fit, snap

TERMINALS = ("top", "bottom")


def check(kit, params):
    w, l = params["w"], params["l"]
    if not w > 0 or not l > 0:
        raise ValueError(f"a capacitor needs a positive w and l, not w={w:g} l={l:g}")
    side = kit.rule("capm.1")
    if min(w, l) < side - 1e-9:
        raise ValueError(f"a {w:g} by {l:g} um capacitor is below the smallest {kit.device('mim')} of kit {kit.name} "
                         f"({side:g} um, {kit.smallest_mim_ff():.3f} fF)")


def tab_width(kit):
    return kit.nm("via2.1a_a") + 2 * kit.nm("via2.5")


def layout(kit, params):
    """Shapes and terminals of one cap_mim_m3_1, in nm.

    The top plate (capm) spans x = 0 to w and y = 0 to l and is reached on met4 through via3. The
    bottom plate on met3 has a tab on its left side where via2 takes it down to met2.
    """
    check(kit, params)
    nm, grid = kit.nm, kit.grid
    width, length = round(params["w"] * 1000), round(params["l"] * 1000)
    shapes = []
    capm = Box(0, 0, width, length)
    shapes.append(("capm", capm))

    plate = capm.grown(nm("capm.3"))
    tab = Box(plate.x0 - tab_width(kit), plate.y0, plate.x0, plate.y1)
    shapes.append(("met3", plate.union(tab)))

    # top plate contacts
    cut, space = nm("via3.1_a"), max(nm("via3.2"), 2 * nm("via3.4"))
    enclosure = nm("capm.4")
    nx, ox = fit(width, cut, space, enclosure)
    ny, oy = fit(length, cut, space, enclosure)
    ox, oy = snap(ox, grid), snap(oy, grid)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (cut + space), oy + j * (cut + space)
            shapes.append(("via3", Box(x, y, x + cut, y + cut)))
    top = capm
    shapes.append(("met4", top))

    # bottom plate contacts down to met2
    cut2, space2 = nm("via2.1a_a"), nm("via2.2")
    cx = snap(tab.cx - cut2 // 2, grid)
    ny2, oy2 = fit(tab.height, cut2, space2, nm("via2.5"))
    oy2 = snap(oy2, grid)
    first = last = None
    for j in range(ny2):
        y = tab.y0 + oy2 + j * (cut2 + space2)
        box = Box(cx, y, cx + cut2, y + cut2)
        shapes.append(("via2", box))
        first = first or box
        last = box
    bottom = Box(first.x0, first.y0, last.x1, last.y1).grown(nm("via2.4a"))
    shapes.append(("met2", bottom))

    outline = plate.union(tab)
    return shapes, {"top": top, "bottom": bottom}, outline


def spice(kit, name, nets, params):
    return f"X{name} {nets['top']} {nets['bottom']} {kit.device('mim')} w={params['w']:g} l={params['l']:g}"
