import math
from dataclasses import dataclass, field

import numpy as np

from coincidencetiler.model.errors import ModelError

STARTS = ("vss", "held")


@dataclass(frozen=True)
class Diode:
    """Drop of a diode-connected nmos, interpolated in a measured table.

    The table holds the drop at currents per square (the current divided by W/L) and at source voltages above
    vss. It is linear in log10 of the current and in the source voltage, and extends the end segments.
    """
    squares: float
    currents: tuple
    sources: tuple
    drops: tuple

    def __post_init__(self):
        if self.squares <= 0:
            raise ModelError(f"a diode of {self.squares} squares")
        if len(self.currents) < 2 or len(self.sources) < 2:
            raise ModelError("the diode table needs two currents and two source voltages at least")
        if list(self.currents) != sorted(set(self.currents)) or list(self.sources) != sorted(set(self.sources)):
            raise ModelError("the diode table's currents and source voltages must rise")
        if len(self.drops) != len(self.currents) or any(len(row) != len(self.sources) for row in self.drops):
            raise ModelError("the diode table's drops do not match its currents and source voltages")

    def _drops_at(self, v_source):
        j = _segment(self.sources, v_source)
        v = (v_source - self.sources[j]) / (self.sources[j + 1] - self.sources[j])
        return [row[j] + v * (row[j + 1] - row[j]) for row in self.drops]

    def drop(self, current, v_source):
        x = math.log10(max(current, 1e-18) / self.squares)
        xs = [math.log10(i) for i in self.currents]
        drops = self._drops_at(v_source)
        i = _segment(xs, x)
        return max(0.0, drops[i] + (x - xs[i]) / (xs[i + 1] - xs[i]) * (drops[i + 1] - drops[i]))

    def current(self, drop, v_source):
        """Inverse of drop(): the current that the diode carries at a given drop."""
        drops = self._drops_at(v_source)
        if any(b <= a for a, b in zip(drops, drops[1:])):
            raise ModelError(f"the diode table does not rise with current at a source of {v_source:.3f} V")
        xs = [math.log10(i) for i in self.currents]
        i = _segment(drops, drop)
        x = xs[i] + (drop - drops[i]) / (drops[i + 1] - drops[i]) * (xs[i + 1] - xs[i])
        return self.squares * 10 ** min(x, 0.0)


def _segment(points, x):
    for k in range(len(points) - 2, -1, -1):
        if x >= points[k]:
            return k
    return 0


@dataclass(frozen=True)
class Pump:
    """One Dickson pump: N stages of a diode and a capacitor C to alternate clock phases, then the output diode
    into Cout. cs is each node's capacitance to ac ground, and cs_to_vss the part of it that holds its charge
    to vss; the rest couples the node to its neighbours, and what it carries at an edge stays in the pump."""
    stages: int
    c: float
    cout: float
    cs: float
    cs_out: float
    vdd: float
    f: float
    diode: Diode
    start: str
    clamp: float = 0.5
    filter_r: float = 0.0
    filter_c: float = 0.0
    cs_to_vss: float | None = None

    def __post_init__(self):
        if self.stages < 1:
            raise ModelError(f"{self.stages} stages; a pump needs at least one")
        for name in ("c", "cout", "f", "vdd"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} = {getattr(self, name)} is not positive")
        for name in ("cs", "cs_out", "clamp", "filter_r", "filter_c"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} = {getattr(self, name)} is negative")
        if self.cs_to_vss is not None and not 0 <= self.cs_to_vss <= self.cs:
            raise ModelError(f"cs_to_vss = {self.cs_to_vss} is not between 0 and cs = {self.cs}")
        if (self.filter_r > 0) != (self.filter_c > 0):
            raise ModelError("an output filter needs both its resistor and its capacitor")
        if self.start not in STARTS:
            raise ModelError(f"unknown start {self.start!r}; the pump starts from 'vss' or 'held'")

    @property
    def step(self):
        """Shift of a pump node at a clock edge."""
        return self.vdd * self.c / (self.c + self.cs)

    def asymptote(self, vin, current, v_source=None):
        """V_S = VIN + N V_delta - (N + 1) V_on, every drop at one current."""
        drop = self.diode.drop(current, vin if v_source is None else v_source)
        return vin + self.stages * self.step - (self.stages + 1) * drop

    def first_order(self, vin):
        """V_S and tau of the first-order ramp, with V_on at the current that the ramp draws as it crosses VDD.

        The diodes conduct for about half of each period, so they carry twice the mean current into Cout. The
        body effect is taken at the middle of the chain.
        """
        current = 1e-6
        for _ in range(20):
            v_s = self.asymptote(vin, current, 0.5 * (vin + max(vin, self.vdd)))
            if v_s <= self.vdd:
                raise ModelError(f"the asymptote {v_s:.3f} V at vin {vin} V never reaches {self.vdd} V")
            current = 2 * (self.cout + self.cs_out) * (v_s - self.vdd) / self.tau
        return v_s, self.tau

    @property
    def filter_tau(self):
        """Time constant of the resistor between Cout and the filter capacitor at the latch input."""
        if not self.filter_r:
            return 0.0
        out = self.cout + self.cs_out
        return self.filter_r * out * self.filter_c / (out + self.filter_c)

    @property
    def output_resistance(self):
        return self.stages / (self.f * (self.c + self.cs))

    @property
    def tau(self):
        return self.output_resistance * (self.cout + self.cs_out)

    def capacitance(self):
        """Capacitance of nodes 1 to N and of the ramp to ac ground."""
        return np.array([self.c + self.cs] * self.stages + [self.cout + self.cs_out])


@dataclass
class Ramp:
    """The step model's result: the ramp at the latch input against time, and what the pump took and bore."""
    times: list = field(default_factory=list)
    ramp: list = field(default_factory=list)
    charges: list = field(default_factory=list)
    crossing: float | None = None
    slope_at_crossing: float | None = None
    steepest_in_step: float | None = None
    node_peak: float = 0.0
    blocking_peak: float = 0.0
    clock_charge: float = 0.0
    input_charge: float = 0.0
    held: float | None = None

    def at(self, t, of="ramp"):
        """The ramp, or the clock charge so far, at time t, interpolated."""
        if not self.times or t < self.times[0] or t > self.times[-1]:
            raise ModelError(f"the step model holds no {of} at {t:.3e} s")
        return float(np.interp(t, self.times, getattr(self, of)))


def _substeps(half, count):
    """Steps of a half period, short after the edge where the diodes carry most of their charge."""
    ratio = 1.35
    first = half * (ratio - 1) / (ratio ** count - 1)
    return [first * ratio ** k for k in range(count)]


def _transfer(x, dt, inverse_cap, diode, v_source):
    """Charge that a diode passes in dt from a node x volts above the next, by backward Euler."""
    if x <= 0:
        return 0.0
    lo, hi = 0.0, x / inverse_cap
    for _ in range(30):
        q = 0.5 * (lo + hi)
        if q < dt * diode.current(x - q * inverse_cap, v_source):
            lo = q
        else:
            hi = q
    return lo


def run(pump, vin, t_stop, v_start=None, hold=None, until_crossing=False, substeps=16):
    """Step model of the pump from its start until t_stop, or until the half period in which it crosses VDD.

    Both phases are low at the start and the first edge raises the phase of node 1, and every node on a phase
    moves by C / (C + cs) of its edge. Between the edges each diode carries the current of its measured drop,
    integrated in short steps, so the staircase and its slope inside a step follow from the diode. A node that
    falls below vss by more than the clamp refills from vss. With a hold capacitance the input is that capacitor,
    charged to vin at the start, and the pump draws its charge from it.
    """
    if hold is not None and hold <= 0:
        raise ModelError(f"a hold capacitance of {hold} F")
    if t_stop <= 0:
        raise ModelError("the step model needs a positive stop time")
    if v_start is None:
        v_start = vin if pump.start == "held" else 0.0
    half = 0.5 / pump.f
    steps = _substeps(half, substeps)
    size = pump.stages + 1
    inverse = 1 / pump.capacitance()
    nodes = np.full(size, float(v_start))
    phase_of = [k % 2 for k in range(pump.stages)]
    phases = [0.0, 0.0]
    result = Ramp(times=[0.0], ramp=[float(v_start)], charges=[0.0], node_peak=float(v_start))
    source = vin
    filtered = float(v_start)
    out_cap = pump.cout + pump.cs_out

    lost = 1.0 if pump.cs_to_vss is None or not pump.cs else pump.cs_to_vss / pump.cs

    def moved(shift, clock):
        """Add a shift of the nodes and count the charge that the high clock drivers gave for it.

        At an edge a driver charges its nodes' parasitic, of which only the part to vss is lost.
        """
        nonlocal nodes
        nodes = nodes + shift
        for k in range(pump.stages):
            if phases[phase_of[k]]:
                result.clock_charge += pump.c * (clock[k] - shift[k]) * (lost if clock[k] else 1.0)

    edge, t = 0, 0.0
    while t < t_stop:
        # the phase of node 1 rises alone at the first edge; after it one phase rises as the other falls
        up = edge % 2
        previous = list(phases)
        phases[up], phases[1 - up] = pump.vdd, 0.0
        clock = np.array([phases[phase_of[k]] - previous[phase_of[k]] for k in range(pump.stages)] + [0.0])
        moved(inverse * pump.c * clock, clock)
        nodes[:pump.stages] = np.maximum(nodes[:pump.stages], -pump.clamp)

        steepest = 0.0
        for dt in steps:
            for k in range(size):
                high = source if k == 0 else nodes[k - 1]
                x = high - nodes[k]
                if x <= 0:
                    result.blocking_peak = max(result.blocking_peak, -x)
                    continue
                way = np.zeros(size)
                way[k] = 1.0
                if k:
                    way[k - 1] = -1.0
                own = float(way @ (inverse * way)) + (1 / hold if k == 0 and hold else 0.0)
                q = _transfer(x, dt, own, pump.diode, nodes[k])
                if k == 0:
                    result.input_charge += q
                    source -= q / hold if hold else 0.0
                moved(inverse * q * way, np.zeros(size))
            if pump.filter_r:
                # the resistor shares charge between Cout and the filter capacitor
                total = out_cap * nodes[-1] + pump.filter_c * filtered
                gap = (nodes[-1] - filtered) * math.exp(-dt / pump.filter_tau)
                filtered = (total - out_cap * gap) / (out_cap + pump.filter_c)
                nodes[-1] = filtered + gap
                latch = filtered
            else:
                latch = float(nodes[-1])
            before = result.ramp[-1]
            t += dt
            result.times.append(t)
            result.ramp.append(latch)
            result.charges.append(result.clock_charge)
            steepest = max(steepest, (latch - before) / dt)
            result.node_peak = max(result.node_peak, float(nodes.max()))
            if result.crossing is None and before < pump.vdd <= latch:
                result.crossing = t - dt * (latch - pump.vdd) / (latch - before)
                result.slope_at_crossing = (latch - before) / dt
        if result.crossing is not None and result.steepest_in_step is None:
            result.steepest_in_step = steepest
            if until_crossing:
                break
        edge += 1
    result.held = source
    return result
