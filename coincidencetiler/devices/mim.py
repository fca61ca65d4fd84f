from coincidencetiler.geometry import Box, fit, snap, snap_up

TERMINALS = ("top", "bottom")


def check(kit, params):
    w, l = params["w"], params["l"]
    if not w > 0 or not l > 0:
        raise ValueError(f"a capacitor needs a positive w and l, not w={w:g} l={l:g}")
    side = kit.smallest_mim_side_um()
    if min(w, l) < side - 1e-9:
        raise ValueError(f"a {w:g} by {l:g} um capacitor is below the smallest {kit.device('mim')} of kit {kit.name} "
                         f"({side:g} um, {kit.smallest_mim_ff():.3f} fF)")


def down_cut(kit):
    """The via from the metal below the bottom plate up to the bottom plate."""
    below, bottom, _ = kit.mim_metals
    return next(cut for cut, low, high in kit.vias() if (low, high) == (below, bottom))


def tab_width(kit):
    """Width of the bottom plate's tab, wide enough for its via and to keep that via's spacing to the MIM as the
    strictest of the kit's tools reads it."""
    cut = down_cut(kit)
    size = kit.nm(f"{cut}.size")
    keep = 2 * (kit.drawn_nm("mim.down_via_space") - kit.nm("mim.bottom_enclosure")) + size
    return max(size + 2 * kit.nm(f"{cut}.above_end"), snap_up(keep, 2 * kit.grid))


def top_overhang(kit, side_nm):
    """How far the top plate metal reaches past the MIM on each side, for its contact enclosure and width."""
    grid = kit.grid
    _, _, top = kit.mim_metals
    enclosure = kit.nm("mim.top_enclosure") - kit.nm("mim.contact_enclosure")
    narrow = snap_up(kit.nm(f"{top}.width") - side_nm, 2 * grid) // 2
    return max(0, enclosure, narrow)


def layout(kit, params):
    """Shapes and terminals of one MIM capacitor, in nm.

    The MIM spans x = 0 to w and y = 0 to l, with its top plate on the kit's top plate metal through the
    MIM's own contacts. The bottom plate has a tab on its left side where a via takes it down one metal.
    """
    check(kit, params)
    nm, grid = kit.nm, kit.grid
    below, bottom_metal, top_metal = kit.mim_metals
    width, length = round(params["w"] * 1000), round(params["l"] * 1000)
    shapes = []
    mim = Box(0, 0, width, length)
    shapes.append(("mim", mim))

    plate = mim.grown(nm("mim.bottom_enclosure"))
    tab = Box(plate.x0 - tab_width(kit), plate.y0, plate.x0, plate.y1)
    shapes.append((bottom_metal, plate.union(tab)))

    # top plate contacts
    cut, space = nm("mim_contact.size"), nm("mim_contact.space")
    enclosure = nm("mim.contact_enclosure")
    nx, ox = fit(width, cut, space, enclosure)
    ny, oy = fit(length, cut, space, enclosure)
    ox, oy = snap(ox, grid), snap(oy, grid)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (cut + space), oy + j * (cut + space)
            shapes.append(("mim_contact", Box(x, y, x + cut, y + cut)))
    top = mim.grown(top_overhang(kit, min(width, length)))
    shapes.append((top_metal, top))

    # bottom plate contacts one metal down
    via = down_cut(kit)
    cut2, space2 = nm(f"{via}.size"), nm(f"{via}.space")
    cx = snap(tab.cx - cut2 // 2, grid)
    ny2, oy2 = fit(tab.height, cut2, space2, nm(f"{via}.above_end"))
    oy2 = snap(oy2, grid)
    first = last = None
    for j in range(ny2):
        y = tab.y0 + oy2 + j * (cut2 + space2)
        box = Box(cx, y, cx + cut2, y + cut2)
        shapes.append((via, box))
        first = first or box
        last = box
    bottom = Box(first.x0, first.y0, last.x1, last.y1).grown(nm(f"{via}.below_end"))
    shapes.append((below, bottom))

    outline = plate.union(tab).union(top)
    return shapes, {"top": top, "bottom": bottom}, outline


def spice(kit, name, nets, params):
    return f"X{name} {nets['top']} {nets['bottom']} {kit.device('mim')} w={kit.size(params['w'])} l={kit.size(params['l'])}"
