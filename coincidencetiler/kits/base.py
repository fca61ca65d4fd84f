import math
from dataclasses import dataclass, field

from coincidencetiler.geometry import snap_up


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    source: str
    about: str


# roles that the generators ask for, each mapped by every kit to its own rule or marked absent
ROLES = {
    "grid": "manufacturing grid",
    "diff.width": "diffusion width",
    "diff.space": "diffusion to diffusion or tap spacing",
    "diff.extension": "diffusion extension past the gate",
    "poly.width": "gate poly width, the shortest channel",
    "poly.space": "poly spacing",
    "poly.diff_space": "poly spacing to diffusion",
    "poly.end_cap": "poly extension past the diffusion",
    "contact.size": "contact width",
    "contact.space": "contact spacing",
    "contact.diff_enclosure": "diffusion enclosure of a contact",
    "contact.diff_end": "diffusion enclosure of a contact in one direction",
    "contact.tap_end": "tap enclosure of a contact in one direction",
    "contact.poly_enclosure": "poly enclosure of a contact",
    "contact.poly_end": "poly enclosure of a contact in one direction",
    "contact.gate_space": "diffusion contact to gate spacing",
    "contact.poly_diff_space": "poly contact to diffusion spacing",
    "contact.poly_pdiff_space": "poly contact to p+ diffusion spacing",
    "poly_implant.width": "width of the implant over poly contacts",
    "poly_implant.contact_enclosure": "enclosure of a poly contact by its implant",
    "poly_implant.gate_space": "spacing of the implant over poly contacts to a gate",
    "implant.width": "source and drain implant width",
    "implant.enclosure": "implant enclosure of diffusion or tap outside a well",
    "implant.well_enclosure": "implant enclosure of p+ diffusion in the n-well",
    "implant.gate_space": "p implant spacing to an nmos gate",
    "implant.gate_enclosure": "p implant enclosure of a pmos gate",
    "implant.diff_space": "p implant spacing to n+ diffusion outside the n-well",
    "implant.well_diff_space": "p implant spacing to n+ diffusion in the n-well",
    "well.width": "n-well width",
    "well.diff_enclosure": "n-well enclosure of p+ diffusion",
    "well.tap_enclosure": "n-well enclosure of an n+ tap",
    "well.ndiff_space": "n-well spacing to n+ diffusion outside it",
    "well.ptap_space": "n-well spacing to a p+ tap outside it",
    "implant.space": "spacing of one implant layer",
    "local.width": "local interconnect width",
    "local.space": "local interconnect spacing",
    "local.contact_end": "local interconnect enclosure of a contact on two adjacent edges",
    "local.area": "local interconnect area, um2",
    "local_contact.size": "local interconnect to metal1 contact width",
    "local_contact.space": "local interconnect to metal1 contact spacing",
    "metal1.contact_enclosure": "metal1 enclosure of the contact below it",
    "metal1.contact_end": "metal1 enclosure of the contact below it in one direction",
    "mim.width": "MIM capacitor width",
    "mim.space": "MIM capacitor spacing",
    "mim.area": "MIM capacitor area, um2",
    "mim.bottom_enclosure": "bottom plate enclosure of the MIM",
    "mim.bottom_space": "spacing between two bottom plates",
    "mim.unrelated_space": "MIM spacing to unrelated metal of the bottom plate",
    "mim.top_space": "spacing of the top plate metal to a MIM",
    "mim.down_via_space": "spacing of the via below the bottom plate to a MIM",
    "mim.contact_enclosure": "MIM enclosure of its top contact",
    "mim_contact.size": "MIM top contact width",
    "mim_contact.space": "MIM top contact spacing",
    "mim.top_enclosure": "top plate metal enclosure of the MIM's top contact",
}
METAL_ROLES = {"width": "width", "space": "spacing", "area": "area, um2"}
VIA_ROLES = {"size": "width", "space": "spacing", "below_enclosure": "lower metal enclosure",
             "below_end": "lower metal enclosure in one direction", "above_enclosure": "upper metal enclosure",
             "above_end": "upper metal enclosure in one direction"}


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    supply: float
    layers: dict
    rules: dict
    absent: dict
    devices: dict
    # the routing layers from the contact up, and the MIM's metal below its bottom plate, bottom and top plate
    metals: tuple
    mim_metals: tuple
    mim_area_ff_um2: float
    mim_dw_um: float
    mim_perimeter_ff_um: float
    mim_source: str
    corners: tuple
    fet_w_min_um: float
    fet_l_min_um: float
    fet_source: str
    size_unit: str = ""
    dbu: float = 0.001
    # by role, how much more one of the kit's own tools asks than the rule states, because of the way it reads
    # the layout (Magic grows some cuts as it reads a GDS); drawn_nm adds it
    read_margins: dict = field(default_factory=dict)

    def roles(self):
        """Every role that this kit must map: the common ones and those of its own metals and vias."""
        roles = dict(ROLES)
        for metal in self.metals:
            if metal.startswith("metal"):
                roles.update({f"{metal}.{key}": f"{metal} {about}" for key, about in METAL_ROLES.items()})
        for cut, _, _ in self.vias():
            if cut.startswith("via"):
                roles.update({f"{cut}.{key}": f"{cut} {about}" for key, about in VIA_ROLES.items()})
        return roles

    def vias(self):
        """(cut, lower metal, upper metal) for each pair of routing layers, bottom up."""
        found = []
        for lower, upper in zip(self.metals, self.metals[1:]):
            cut = "local_contact" if lower == "local" else "via" + lower.removeprefix("metal")
            found.append((cut, lower, upper))
        return found

    def has(self, role):
        if role in self.rules:
            return True
        if role in self.absent:
            return False
        raise KitError(f"kit {self.name} has no rule for role {role}")

    def rule(self, role):
        if role in self.rules:
            return self.rules[role].value
        if role in self.absent:
            raise KitError(f"kit {self.name} has no rule for role {role}: {self.absent[role]}")
        raise KitError(f"kit {self.name} has no rule for role {role}")

    @property
    def grid(self):
        """The manufacturing grid in database units."""
        return round(self.rule("grid") / self.dbu)

    def on_grid(self, um):
        """A length in um in database units, rounded up to the manufacturing grid."""
        return int(math.ceil(round(um / self.dbu, 6) / self.grid) * self.grid)

    def nm(self, role):
        """A rule in database units, rounded up to the manufacturing grid."""
        return self.on_grid(self.rule(role))

    def drawn_nm(self, role):
        """The spacing drawn for a rule in database units: the rule and its reading margin, rounded up to the grid."""
        margin = self.read_margins[role].value if role in self.read_margins else 0.0
        return self.on_grid(self.rule(role) + margin)

    def nm_if(self, role):
        """As nm, or 0 where the kit has no such rule."""
        return self.nm(role) if self.has(role) else 0

    def has_layer(self, name):
        return name in self.layers

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer {name}")
        return self.layers[name]

    def device(self, kind):
        if kind not in self.devices:
            raise KitError(f"kit {self.name} has no device of kind {kind}")
        return self.devices[kind]

    def size(self, um):
        """A size in um as the kit's netlists write it."""
        return f"{um:g}{self.size_unit}"

    def mim_ff(self, w_um, l_um):
        """Typical capacitance of a MIM of drawn w by l."""
        area = self.mim_area_ff_um2 * (w_um + self.mim_dw_um) * (l_um + self.mim_dw_um)
        return area + self.mim_perimeter_ff_um * 2 * (w_um + l_um)

    def smallest_mim_side_um(self):
        side = self.nm("mim.width")
        if self.has("mim.area"):
            side = max(side, snap_up(math.ceil(math.sqrt(self.rule("mim.area")) * 1000 - 1e-6), self.grid))
        return side / 1000

    def smallest_mim_ff(self):
        side = self.smallest_mim_side_um()
        return self.mim_ff(side, side)

    def mim_side_um(self, c_ff):
        """Side of the square MIM nearest to c_ff, on the manufacturing grid."""
        smallest = self.smallest_mim_side_um()
        if c_ff < self.smallest_mim_ff() * (1 - 1e-9):
            raise KitError(f"a capacitor of {c_ff:g} fF is below the smallest {self.devices['mim']} "
                           f"of kit {self.name} ({self.smallest_mim_ff():.3f} fF at {smallest:g} um)")
        # ca (s + dw)^2 + 4 cp s = c, solved for s
        ca, dw, cp = self.mim_area_ff_um2, self.mim_dw_um, self.mim_perimeter_ff_um
        b = 2 * ca * dw + 4 * cp
        side = (-b + math.sqrt(b * b - 4 * ca * (ca * dw * dw - c_ff))) / (2 * ca)
        grid = self.rule("grid")
        side = round(side / grid) * grid
        return round(max(side, smallest), 3)
