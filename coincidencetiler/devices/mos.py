from coincidencetiler.geometry import Box, fit, pad_enclosure, snap, snap_up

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


def _wide_enough(box, width, grid):
    """Widen box symmetrically in x to at least width."""
    if box.width >= width:
        return box
    extra = snap_up(width - box.width, 2 * grid) // 2
    return Box(box.x0 - extra, box.y0, box.x1 + extra, box.y1)


def _least_area(kit, layer):
    return round(kit.rule(f"{layer}.area") * 1e6) + 1 if kit.has(f"{layer}.area") else 0


class Transistor:
    """One MOS transistor of either type with the tap of its body, drawn from the kit's rules."""

    TERMINALS = TERMINALS

    def __init__(self, kind):
        self.kind = kind
        self.well = kind == "pfet"
        self.diff_implant, self.tap_implant = ("p_implant", "n_implant") if self.well else ("n_implant", "p_implant")

    def smallest_w(self, kit):
        return max(kit.rule("contact.size") + 2 * kit.rule("contact.diff_enclosure"), kit.rule("diff.width"),
                   kit.fet_w_min_um)

    def smallest_l(self, kit):
        return max(kit.rule("poly.width"), kit.fet_l_min_um)

    def check(self, kit, params):
        w, l = params["w"], params["l"]
        if not w > 0 or not l > 0:
            raise ValueError(f"a transistor needs a positive w and l, not w={w:g} l={l:g}")
        if w < self.smallest_w(kit) - 1e-9:
            raise ValueError(f"w={w:g} um is below the narrowest {kit.device(self.kind)} of kit {kit.name} "
                             f"({self.smallest_w(kit):g} um)")
        if l < self.smallest_l(kit) - 1e-9:
            raise ValueError(f"l={l:g} um is below the shortest {kit.device(self.kind)} of kit {kit.name} "
                             f"({self.smallest_l(kit):g} um)")
        grid = kit.rule("grid")
        for name in ("w", "l"):
            if abs(params[name] / grid - round(params[name] / grid)) > 1e-6:
                raise ValueError(f"{name}={params[name]:g} um is off the {grid:g} um grid of kit {kit.name}")

    def _gap(self, kit):
        """Distance from the diffusion to its tap, and how far each implant reaches past its own diffusion."""
        nm = kit.nm
        diff_reach = tap_reach = 0
        if kit.has_layer(self.diff_implant):
            enclosure = "implant.well_enclosure" if self.well else "implant.enclosure"
            diff_reach = max(nm(enclosure), kit.nm_if("implant.gate_enclosure") if self.well else 0)
        if kit.has_layer(self.tap_implant):
            tap_reach = nm("implant.enclosure")
        gap = nm("diff.space")
        if diff_reach and tap_reach:
            gap = max(gap, diff_reach + tap_reach)
        elif tap_reach:
            gap = max(gap, tap_reach + max(kit.nm_if("implant.gate_space"), kit.nm_if("implant.diff_space")))
        elif diff_reach:
            gap = max(gap, diff_reach + kit.nm_if("implant.well_diff_space"))
        return gap, diff_reach, tap_reach

    def layout(self, kit, params):
        """Shapes and terminals of one transistor with its body tap, in nm.

        The gate runs vertically from x = 0 to x = l, with the drain on the left and the source on the
        right; the diffusion spans y = 0 to y = w, the gate contact sits above and the tap below.
        Returns (shapes, terminals, outline): shapes as (layer, Box), terminals as {name: Box on metal1}.
        """
        self.check(kit, params)
        nm, grid = kit.nm, kit.grid
        local = kit.has_layer("local")
        width, length = round(params["w"] * 1000), round(params["l"] * 1000)
        cut = nm("contact.size")
        cut_space = max(nm("contact.space"), nm("local_contact.space") if local else 0)
        cut_layers = ("contact", "local_contact") if local else ("contact",)
        to_gate = nm("contact.gate_space")
        end = max(to_gate + cut + nm("contact.diff_end"), nm("diff.extension"))
        metal_area = _least_area(kit, "metal1")
        metal_width = nm("metal1.width")
        shapes = []

        diff = Box(-end, 0, length + end, width)
        shapes.append(("diff", diff))

        # source and drain contact columns
        count, offset = fit(width, cut, cut_space, nm("contact.diff_enclosure"))
        offset = snap(offset, grid)
        columns = {"d": (-to_gate - cut, -to_gate), "s": (length + to_gate, length + to_gate + cut)}
        terminals = {}
        strip_tops = []
        for name, (x0, x1) in columns.items():
            cuts = [Box(x0, offset + i * (cut + cut_space), x1, offset + i * (cut + cut_space) + cut) for i in range(count)]
            for box in cuts:
                shapes += [(layer, box) for layer in cut_layers]
            if local:
                strip = Box(x0, cuts[0].y0 - nm("local.contact_end"), x1, cuts[-1].y1 + nm("local.contact_end"))
                strip = _area_fixed(strip, _least_area(kit, "local"), grid)
                shapes.append(("local", strip))
                strip_tops.append(strip.y1 + nm("local.space"))
            metal = Box(x0 - nm("metal1.contact_enclosure"), cuts[0].y0 - nm("metal1.contact_end"),
                        x1 + nm("metal1.contact_enclosure"), cuts[-1].y1 + nm("metal1.contact_end"))
            metal = _area_fixed(_wide_enough(metal, metal_width, grid), metal_area, grid)
            shapes.append(("metal1", metal))
            terminals[name] = metal
            strip_tops.append(metal.y1 + nm("metal1.space"))

        # gate contact above the diffusion, clear of the strips even under a via1 landing pad
        gate_x = snap(length // 2 - cut // 2, grid)
        via = nm("via1.size")
        landing = via // 2 + pad_enclosure(kit, via, "via1.below_end", "metal1")[1] - cut // 2
        pad_reach = max(nm("local.contact_end") if local else 0, nm("metal1.contact_end"), landing)
        to_diff = max(nm("contact.poly_diff_space"), kit.nm_if("contact.poly_pdiff_space") if self.well else 0)
        implant_grow = 0
        if kit.has_layer("poly_implant"):
            implant_grow = snap_up(max(nm("poly_implant.contact_enclosure"), (nm("poly_implant.width") - cut + 1) // 2),
                                   grid)
            to_diff = max(to_diff, implant_grow + nm("poly_implant.gate_space"))
        contact_y = max(width + to_diff, max(strip_tops) + pad_reach)
        contact = Box(gate_x, contact_y, gate_x + cut, contact_y + cut)
        shapes += [(layer, contact) for layer in cut_layers]
        pad = contact.grown(nm("contact.poly_enclosure"), nm("contact.poly_end"))
        shapes.append(("poly", Box(min(0, pad.x0), pad.y0, max(length, pad.x1), pad.y1)))
        shapes.append(("poly", Box(0, -nm("poly.end_cap"), length, pad.y0)))
        if implant_grow:
            shapes.append(("poly_implant", contact.grown(implant_grow)))
        if local:
            shapes.append(("local", contact.grown(0, nm("local.contact_end"))))
        gate_metal = contact.grown(nm("metal1.contact_end"))
        gate_metal = _area_fixed(_wide_enough(gate_metal, metal_width, grid), metal_area, grid, grow_x=True)
        shapes.append(("metal1", gate_metal))
        terminals["g"] = gate_metal

        # body tap below, with the implants kept apart as the kit asks
        gap, diff_reach, tap_reach = self._gap(kit)
        tap_height = cut + 2 * nm("contact.diff_end")
        tap = Box(diff.x0, -gap - tap_height, diff.x1, -gap)
        shapes.append(("tap", tap))
        if diff_reach and tap_reach:
            seam = snap(-diff_reach - (gap - diff_reach - tap_reach) // 2, grid)
            diff_low, tap_high = seam, seam
        else:
            diff_low, tap_high = -diff_reach, tap.y1 + tap_reach
        if diff_reach:
            enclosure = nm("implant.well_enclosure" if self.well else "implant.enclosure")
            shapes.append((self.diff_implant, Box(diff.x0 - enclosure, diff_low, diff.x1 + enclosure, width + diff_reach)))
        if tap_reach:
            shapes.append((self.tap_implant, Box(tap.x0 - tap_reach, tap.y0 - tap_reach, tap.x1 + tap_reach, tap_high)))
        count, offset = fit(tap.width, cut, cut_space, nm("contact.tap_end"))
        offset = snap(offset, grid)
        cut_y = tap.y0 + nm("contact.diff_end")
        cuts = [Box(tap.x0 + offset + i * (cut + cut_space), cut_y, tap.x0 + offset + i * (cut + cut_space) + cut, cut_y + cut)
                for i in range(count)]
        for box in cuts:
            shapes += [(layer, box) for layer in cut_layers]
        if local:
            shapes.append(("local", Box(cuts[0].x0 - nm("local.contact_end"), cut_y, cuts[-1].x1 + nm("local.contact_end"),
                                        cut_y + cut)))
        tap_metal = Box(cuts[0].x0 - nm("metal1.contact_end"), cut_y - nm("metal1.contact_enclosure"),
                        cuts[-1].x1 + nm("metal1.contact_end"), cut_y + cut + nm("metal1.contact_enclosure"))
        shapes.append(("metal1", _area_fixed(tap_metal, metal_area, grid, grow_x=True)))
        terminals["b"] = shapes[-1][1]

        if self.well:
            shapes.append(("nwell", self._well(kit, shapes)))

        outline = diff
        for _, box in shapes:
            outline = outline.union(box)
        return shapes, terminals, outline

    def _well(self, kit, shapes):
        """The n-well about the diffusion and its tap, at least the kit's well width."""
        nm, grid = kit.nm, kit.grid
        diff = next(box for layer, box in shapes if layer == "diff")
        tap = next(box for layer, box in shapes if layer == "tap")
        around = max(nm("well.diff_enclosure"), nm("well.tap_enclosure"))
        well = Box(min(diff.x0, tap.x0) - around, tap.y0 - nm("well.tap_enclosure"),
                   max(diff.x1, tap.x1) + around, diff.y1 + nm("well.diff_enclosure"))
        return _wide_enough(well, nm("well.width"), grid)

    def spice(self, kit, name, nets, params):
        return (f"X{name} {nets['d']} {nets['g']} {nets['s']} {nets['b']} {kit.device(self.kind)} "
                f"w={kit.size(params['w'])} l={kit.size(params['l'])}")


NFET = Transistor("nfet")
PFET = Transistor("pfet")
