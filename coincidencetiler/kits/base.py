import math
from dataclasses import dataclass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    source: str
    about: str


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    supply: float
    layers: dict
    rules: dict
    devices: dict
    mim_area_ff_um2: float
    mim_dw_um: float
    mim_source: str
    corners: tuple
    metals: tuple
    fet_w_min_um: float
    fet_source: str
    dbu: float = 0.001

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"kit {self.name} has no rule {name}")
        return self.rules[name].value

    @property
    def grid(self):
        """The manufacturing grid in database units."""
        return round(self.rule("x.1b") / self.dbu)

    def nm(self, name):
        """A rule in database units, rounded up to the manufacturing grid."""
        value = self.rule(name) / self.dbu
        return int(math.ceil(round(value, 6) / self.grid) * self.grid)

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer {name}")
        return self.layers[name]

    def device(self, kind):
        if kind not in self.devices:
            raise KitError(f"kit {self.name} has no device of kind {kind}")
        return self.devices[kind]

    def mim_ff(self, w_um, l_um):
        """Typical capacitance of a MIM of drawn w by l."""
        return self.mim_area_ff_um2 * (w_um + self.mim_dw_um) * (l_um + self.mim_dw_um)

    def smallest_mim_ff(self):
        side = self.rule("capm.1")
        return self.mim_ff(side, side)

    def mim_side_um(self, c_ff):
        """Side of the square MIM nearest to c_ff, on the manufacturing grid."""
        if c_ff < self.smallest_mim_ff() * (1 - 1e-9):
            raise KitError(f"a capacitor of {c_ff:g} fF is below the smallest {self.devices['mim']} "
                           f"of kit {self.name} ({self.smallest_mim_ff():.3f} fF at {self.rule('capm.1'):g} um)")
        side = math.sqrt(c_ff / self.mim_area_ff_um2) - self.mim_dw_um
        grid = self.rule("x.1b")
        side = round(side / grid) * grid
        return round(max(side, self.rule("capm.1")), 3)
