import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from coincidencetiler import kits
from coincidencetiler.model import errors, linearity
from coincidencetiler.model.errors import ModelError
from coincidencetiler.model.fit import fit_ramp
from coincidencetiler.model.pump import Diode, Pump, run

DATA = Path(__file__).parent / "data"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CORNER_VDD = {"sky130": {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98},
              "sg13g2": {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32, "ff_hot": 1.32}}
CORNER_CAP = {"tt": "typical", "ss_cold": "low", "ss_hot": "high", "ff_cold": "high", "ff_hot": "low"}

# area and edge of the mim at the kit's own passive corners: sky130 moves its area coefficient and its edge
# shift, sg13g2 scales both of its coefficients by 0.9 and 1.1
MIM_CORNERS = {"sky130": {"low": (1.78, 0.055, 0.0), "typical": (2.0, 0.15, 0.0), "high": (2.23, 0.245, 0.0)},
               "sg13g2": {"low": (1.35, 0.0, 0.036), "typical": (1.5, 0.0, 0.04), "high": (1.65, 0.0, 0.044)}}
RATING = {"sky130": 1.95, "sg13g2": 1.65}

NGSPICE = "pump_ramp on the schematic of the drawn stage and output cells, from an ideal input, no filter"
POINT_NGSPICE = "pump_point on the schematic of the chosen point with its filter, from an ideal input"

F_VTC = 200e6
HIGH_TIME = 80e-9
LEVELS = 32
DELTA_VIN = 1e-3


@dataclass(frozen=True)
class Choice:
    """The operating point of one kit, with the figures that the slice primitives are still to measure."""
    kit: str
    start: str
    stages: int
    c: float
    cout: float
    diode_w: float
    diode_l: float
    switch_w: float
    switch_l: float
    hold: float
    vin_low: float
    vin_high: float
    target_mv: float
    target_chance: float
    energy_target_pj: float
    area_target_um2: float
    logic_delay_ns: float
    margin_ns: float
    timing_sigma_ps: float
    latch_sigma_mv: float
    latch_current: float
    logic_energy_pj: float
    cs_out: float
    bottom_plate: float
    filter_r: float
    filter_c: float
    body: str = "vss"
    series: int = 1

    @property
    def lsb(self):
        return (self.vin_high - self.vin_low) / (LEVELS - 1)


# the stage and output cells that pump_ramp chains, drawn as ct_pump_pair_stage and ct_pump_pair_output
DRAWN = {
    "sky130": Choice(kit="sky130", start="held", stages=6, c=96e-15, cout=192e-15, diode_w=2.0, diode_l=1.0,
                     switch_w=1.0, switch_l=0.5,
                     hold=1.0e-12, vin_low=0.3, vin_high=1.1, target_mv=4.5, target_chance=0.99,
                     energy_target_pj=8.0, area_target_um2=2200.0, logic_delay_ns=5.0, margin_ns=10.0,
                     timing_sigma_ps=2.0, latch_sigma_mv=2.0, latch_current=2e-6, logic_energy_pj=0.5, cs_out=5e-15,
                     bottom_plate=0.12, filter_r=50e3, filter_c=40e-15),
    "sg13g2": Choice(kit="sg13g2", start="held", stages=6, c=48e-15, cout=96e-15, diode_w=4.0, diode_l=2.0,
                     switch_w=1.0, switch_l=0.5,
                     hold=0.75e-12, vin_low=0.1, vin_high=0.6, target_mv=3.0, target_chance=0.98,
                     energy_target_pj=5.0, area_target_um2=2200.0, logic_delay_ns=5.0, margin_ns=10.0,
                     timing_sigma_ps=2.0, latch_sigma_mv=1.5, latch_current=2e-6, logic_energy_pj=0.3, cs_out=5e-15,
                     bottom_plate=0.12, filter_r=50e3, filter_c=40e-15),
}


# the operating point of each kit, the best of the attempts on the Hand model page; neither closes every budget
CHOICES = {
    "sky130": replace(DRAWN["sky130"], body="source", c=48e-15, cout=96e-15),
    "sg13g2": replace(DRAWN["sg13g2"], stages=7, cout=64e-15, hold=1e-12, latch_sigma_mv=1.0),
}


def data(kit):
    path = DATA / f"{kit}.toml"
    try:
        return tomllib.loads(path.read_text())
    except OSError as problem:
        raise ModelError(f"can't read the device data {path}: {problem.strerror}")
    except tomllib.TOMLDecodeError as problem:
        raise ModelError(f"the device data {path} is not valid TOML: {problem}")


def section(table, *keys):
    for key in keys:
        if not isinstance(table, dict) or key not in table:
            raise ModelError(f"the device data have no [{'.'.join(keys)}]")
        table = table[key]
    return table


def diode(table, w, l, body="vss", series=1):
    """The measured diode of w by l, or a stack of such diodes in series that carry one current.

    With the body on the source (an isolated p-well) every drop is the one measured nearest to no body effect,
    at the table's lowest source voltage. In a stack on vss each diode's body effect is taken at the stage's
    lower node, which reads the upper diodes' drops low.
    """
    if series < 1:
        raise ModelError(f"{series} diodes in series")
    squares = w / l
    currents = tuple(i / squares for i in table["currents"])
    if body == "vss":
        return Diode(squares, currents, tuple(table["sources"]),
                     tuple(tuple(series * drop for drop in row) for row in table["drops"]))
    if body == "source":
        drops = tuple((series * row[0], series * row[0]) for row in table["drops"])
        return Diode(squares, currents, (0.0, 10.0), drops)
    raise ModelError(f"unknown body {body!r}; a diode's body is on 'vss' or on its 'source'")


def mim(kit, c, corner):
    """A capacitor drawn for c at the typical corner, valued at the passives of a corner."""
    area, dw, perimeter = MIM_CORNERS[kit][CORNER_CAP[corner]]
    side = kits.load(kit).mim_side_um(c * 1e15)
    return 1e-15 * (area * (side + dw) ** 2 + 4 * perimeter * side)


def shares(c, held, moved):
    """Capacitance of a node to vss and to its two neighbours, from the node_cap bench's two shares."""
    if not (0 < held < 1 and 0 < moved <= 1):
        raise ModelError(f"node_cap shares {held} and {moved} give no capacitance")
    total = c / held
    return total * (1 - moved), moved * total - c


def parasitic(choice, measured):
    """Capacitance of a pump node to ac ground, and the part of it to vss, from the node_cap bench's shares.

    The node's capacitance to vss is taken while its diodes conduct. A diode's gate capacitance between its two
    nodes counts as it blocks: while it conducts it moves its charge forward as the channel does. The two
    neighbours move the other way at every edge, so each of the two couplings counts twice.
    """
    c = DRAWN[choice.kit].c
    found = {state: shares(c, measured[f"{state}_held"], measured[f"{state}_moved"]) for state in ("on", "off")}
    if min(min(pair) for pair in found.values()) < 0:
        raise ModelError(f"node_cap shares give a negative capacitance: {found}")
    return found["on"][0] + 2 * found["off"][1], found["on"][0]


PUMP_FIELDS = ("stages", "c", "cout", "diode_w", "diode_l", "switch_w", "switch_l", "body", "series", "start")


def drawn_pump(choice):
    """Whether the pump of a choice is the one that pump_ramp simulates."""
    drawn = DRAWN[choice.kit]
    return all(getattr(choice, name) == getattr(drawn, name) for name in PUMP_FIELDS)


def simulation(choice, measured):
    """The device data's prefix of the ngspice runs of this choice's pump, and words for them, or None."""
    if drawn_pump(choice):
        return "", NGSPICE
    chosen = CHOICES[choice.kit]
    fields = PUMP_FIELDS + ("filter_r", "filter_c")
    if "point_pump_offset" in measured and all(getattr(choice, name) == getattr(chosen, name) for name in fields):
        return "point_", POINT_NGSPICE
    return None, NGSPICE


def spice_gains(measured, corner, prefix=""):
    """Least time gain of the drawn pump without a filter in ngspice, in ps/mV, at each input of pump_ramp.

    It is the ramp's gain from its input, measured at both ends of the range and interpolated between them,
    over the steepest rise of the ramp in the clock step where it crosses VDD.
    """
    spice = section(measured, prefix + "pump_offset")
    ramps = section(measured, prefix + "ramp", corner)
    gains = []
    for vin, slope in zip(ramps["vin"], ramps["steepest_mv_ps"]):
        share = (vin - spice["low_vin"]) / (spice["high_vin"] - spice["low_vin"])
        lift = spice["low_gain"] + share * (spice["high_gain"] - spice["low_gain"])
        gains.append((vin, lift / slope))
    return gains


def gate_scale(choice):
    """Gate area of the chosen diode over that of the measured one.

    Other sizes are scaled from the measured stage: the node's parasitic, mostly the diodes' gates, with the gate
    area, and the spread of the drop with one over its square root. The drop table is per square already.
    """
    drawn = DRAWN[choice.kit]
    return choice.diode_w * choice.diode_l / (drawn.diode_w * drawn.diode_l)


def pump(choice, corner, measured=None):
    measured = measured or data(choice.kit)
    table = section(measured, corner, "stage")
    scale = gate_scale(choice) * choice.series
    cs, to_vss = (value * scale for value in parasitic(choice, section(measured, "node_cap")))
    return Pump(stages=choice.stages, c=mim(choice.kit, choice.c, corner), cout=mim(choice.kit, choice.cout, corner),
                cs=cs, cs_to_vss=to_vss, cs_out=choice.cs_out, vdd=CORNER_VDD[choice.kit][corner], f=F_VTC,
                diode=diode(table, choice.diode_w, choice.diode_l, choice.body, choice.series), start=choice.start,
                filter_r=choice.filter_r, filter_c=mim(choice.kit, choice.filter_c, corner) if choice.filter_r else 0.0)


@dataclass(frozen=True)
class Conversion:
    vin: float
    crossing: float
    gain: float
    least_gain: float
    energy: float
    parts: dict
    input_charge: float
    droop: float
    node_peak: float
    blocking_peak: float


def convert(choice, model, vin):
    """One pump from its start to its crossing, at vin and at vin plus a millivolt for the gains."""
    first = run(model, vin, 2 * HIGH_TIME, hold=choice.hold, until_crossing=True)
    if first.crossing is None:
        raise ModelError(f"the pump never crosses {model.vdd} V in {2 * HIGH_TIME * 1e9:.0f} ns at vin {vin} V")
    second = run(model, vin + DELTA_VIN, first.crossing + 0.5 / model.f, hold=choice.hold)
    lift = (second.at(first.crossing) - first.at(first.crossing)) / DELTA_VIN
    gain = lift / first.slope_at_crossing
    least = lift / first.steepest_in_step
    clock = 2 * first.clock_charge * model.vdd
    # every plate on the clock side is charged once a period, in both pumps
    plates = 2 * choice.bottom_plate * model.c * model.vdd ** 2 * choice.stages * first.crossing * model.f
    latch = 2 * choice.latch_current * model.vdd * HIGH_TIME
    source = 2 * first.input_charge * vin
    parts = {"clocks": clock, "plates": plates, "latches": latch, "inputs": source,
             "logic": choice.logic_energy_pj * 1e-12}
    return Conversion(vin=vin, crossing=first.crossing, gain=gain, least_gain=least, energy=sum(parts.values()),
                      parts=parts,
                      input_charge=first.input_charge, droop=vin - first.held, node_peak=first.node_peak,
                      blocking_peak=first.blocking_peak)


def extreme(items, key, largest=True):
    """The item whose key is greatest, or least; a missing or non-finite key is an error, never a pick."""
    items = list(items)
    if not items:
        raise ModelError("no figure to pick from")
    values = [key(item) for item in items]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ModelError(f"a figure is not a finite number: {values}")
    pick = max if largest else min
    return items[pick(range(len(items)), key=lambda k: values[k])]


def inputs(choice, count=6):
    return [choice.vin_low + k * (choice.vin_high - choice.vin_low) / (count - 1) for k in range(count)]


def pump_sigma(choice, measured, model, fit):
    """Input-referred sigma of the pump pair from its diodes and capacitors, for the chosen start.

    The ramp is the first-order one fitted to the step model over the conversion. The diode drops pull its V_S
    far below VIN + N V_delta - (N + 1) V_on at any one current. The spread of the drops moves V_S, the spread of
    the capacitors moves V_delta and tau, and each is referred to the input through the crossing's gain.
    """
    vin = fit.vin
    v_0 = vin if choice.start == "held" else 0.0
    ramp = (fit.v_s, v_0, fit.tau)
    gain = errors.gain(model.vdd, *ramp, choice.start)

    pair = section(measured, "spread", "stage_pair_sigma_mv") * 1e-3 / math.sqrt(gate_scale(choice))
    drops = pair * math.sqrt((choice.stages + 1) * choice.series)
    cap = section(measured, "cap_spread", "stage_pair_sigma_pct") / 100
    steps = cap * model.step * model.cs / (model.c + model.cs) * math.sqrt(choice.stages)
    spread_v_s = math.hypot(drops, steps)
    if choice.start == "held":
        delta_t = errors.time_difference(model.vdd, (fit.v_s + spread_v_s, v_0, fit.tau), ramp)
    else:
        delta_t = errors.asymptote_mismatch(model.vdd, fit.v_s, spread_v_s, fit.tau)
    by_asymptote = errors.referred(delta_t, gain)

    # tau = R_S Cout follows Cout over C, each pair of capacitors with its own spread
    spread_tau = cap * math.sqrt(1 + 1 / choice.stages) * fit.tau
    by_tau = errors.referred(errors.time_difference(model.vdd, (fit.v_s, v_0, fit.tau + spread_tau), ramp), gain)
    return math.hypot(by_asymptote, by_tau)


def area(choice):
    kit = kits.load(choice.kit)
    from coincidencetiler.primitives import cell
    from coincidencetiler.writers import gds
    total = 0.0
    for c in [choice.c] * choice.stages + [choice.cout]:
        params = {"diode_w": choice.diode_w, "diode_l": choice.diode_l, "switch_w": choice.switch_w,
                  "switch_l": choice.switch_l, "c_ff": c * 1e15}
        layout = gds.layout(cell("ct_pump_pair").build(kit, params))
        box = layout.top_cell().bbox()
        total += box.width() * box.height() * kit.dbu ** 2
        # a stack's further diodes, each with a micrometre of margin round its gate, on both sides
        total += 2 * (choice.series - 1) * (choice.diode_w + 2) * (choice.diode_l + 2)
    plates = 0.0
    for c in (choice.hold, choice.filter_c):
        if c:
            side = kit.mim_side_um(c * 1e15)
            plates += 2 * side * side
    return total, plates


def study(kit, choice=None):
    """Every figure of the operating point at every corner, with its limit and margin."""
    if kit not in CHOICES:
        raise ModelError(f"no operating point for kit {kit!r}; known: {', '.join(sorted(CHOICES))}")
    choice = choice or CHOICES[kit]
    measured = data(kit)
    rows = []

    def row(name, value, limit, unit, sense, where, gates=True):
        margin = (limit - value) if sense == "max" else (value - limit)
        rows.append({"figure": name, "value": value, "limit": limit, "unit": unit, "sense": sense,
                     "margin": margin, "meets": margin >= 0, "where": where, "gates": gates})

    # ngspice ran the drawn pumps and, on sg13g2, the chosen point, and its rows judge no other
    prefix, described = simulation(choice, measured)
    simulated = prefix is not None
    prefix = prefix or ""

    by_corner = {}
    for corner in CORNERS:
        model = pump(choice, corner, measured)
        by_corner[corner] = (model, [convert(choice, model, vin) for vin in inputs(choice)])

    # decision time at the lowest level, ss_cold
    model, runs = by_corner["ss_cold"]
    budget = HIGH_TIME * 1e9 - choice.logic_delay_ns - choice.margin_ns
    row("decision time, lowest level, ss_cold", runs[0].crossing * 1e9, budget, "ns", "max",
        f"vin {runs[0].vin:.3f} V; 80 ns less {choice.logic_delay_ns} ns of logic and a {choice.margin_ns} ns margin")
    ramps = section(measured, prefix + "ramp", "ss_cold")
    row("decision time, lowest level, ss_cold, ngspice", ramps["t_cross_ns"][0], budget, "ns", "max",
        f"vin {ramps['vin'][0]} V; {described}", simulated)
    every = [(corner, c) for corner, (_, cs) in by_corner.items() for c in cs]
    corner, slowest = extreme(every, lambda item: item[1].crossing)
    row("decision time, slowest over corners", slowest.crossing * 1e9, 100.0, "ns", "max",
        f"{corner}, vin {slowest.vin:.3f} V; the specification's 100 ns")

    # offset split
    model_tt, runs_tt = by_corner["tt"]
    sigmas = [pump_sigma(choice, measured, model_tt, first_order(model_tt, c.vin)) for c in runs_tt]
    pumps = extreme(sigmas, lambda s: s)
    row("pump offset sigma, worst level, tt", pumps * 1e3, choice.target_mv, "mV", "max",
        "diode pairs of the 40-seed diode_spread run and capacitor pairs of cap_spread, referred for the start")
    spice = section(measured, prefix + "pump_offset")
    worst_spice = extreme([spice["low_sigma_mv"], spice["high_sigma_mv"]], lambda s: s)
    row("pump offset sigma, worse end, tt, ngspice", worst_spice, choice.target_mv, "mV", "max",
        f"40 seeds at vin {spice['low_vin']} V ({spice['low_sigma_mv']:.2f} mV) and {spice['high_vin']} V "
        f"({spice['high_sigma_mv']:.2f} mV); {described}", simulated)

    # split: the larger pump figure where ngspice ran this pump, the latch's target, and what is left for timing
    larger = max(pumps, worst_spice * 1e-3) if simulated else pumps
    latch = choice.latch_sigma_mv * 1e-3
    left = choice.target_mv ** 2 * 1e-6 - larger ** 2 - latch ** 2
    timing_share = math.sqrt(left) if left > 0 else 0.0
    row("offset left for the timing share", math.copysign(math.sqrt(abs(left)), left) * 1e3, 0.0, "mV", "min",
        f"target {choice.target_mv} mV less pumps {larger * 1e3:.2f} mV and latches {choice.latch_sigma_mv} mV")

    # time gain floor
    floor = choice.timing_sigma_ps / timing_share * 1e-3 if timing_share > 0 else math.inf
    corner, least = extreme(every, lambda item: abs(item[1].least_gain), largest=False)
    row("least time gain inside a clock step", abs(least.least_gain) * 1e9, floor, "ps/mV", "min",
        f"{corner}, vin {least.vin:.3f} V; floor {choice.timing_sigma_ps} ps of skew and arbiter over the "
        f"timing share")
    gains = [(name, vin, gain) for name in ("tt", "ss_cold", "ff_cold")
             for vin, gain in spice_gains(measured, name, prefix)]
    corner_name, vin, spice_least = extreme(gains, lambda item: item[2], largest=False)
    row("least time gain inside a clock step, ngspice", spice_least, floor, "ps/mV", "min",
        f"{corner_name}, vin {vin} V; input gain over the steepest rise in the crossing step; {described}", simulated)
    timing = choice.timing_sigma_ps * 1e-12 / abs(least.least_gain)
    design_sigma = math.sqrt(larger ** 2 + latch ** 2 + timing ** 2)
    row("offset sigma of the slice, worst level", design_sigma * 1e3, choice.target_mv, "mV", "max",
        f"pumps {larger * 1e3:.2f}, latches {choice.latch_sigma_mv}, timing {timing * 1e3:.2f} at the least gain")

    # energy
    corner, costly = extreme([(corner, c) for corner in ("tt", "ff_cold") for c in by_corner[corner][1]],
                             lambda item: item[1].energy)
    row("energy per conversion", costly.energy * 1e12, choice.energy_target_pj, "pJ", "max",
        f"{corner}, vin {costly.vin:.3f} V; "
        + ", ".join(f"{name} {value * 1e12:.2f}" for name, value in costly.parts.items()))

    # stress
    for corner in ("ff_cold", "ff_hot"):
        model, cs = by_corner[corner]
        bound = max(RATING[kit], model.vdd)
        row(f"diode blocking voltage, {corner}", extreme(cs, lambda c: c.blocking_peak).blocking_peak / choice.series,
            bound, "V", "max", f"reverse voltage across a stage, gate to source, shared by {choice.series} diode(s)")
        row(f"switch gate to drain, gate on vss, {corner}", extreme(cs, lambda c: c.node_peak).node_peak, bound, "V",
            "max",
            "highest pump node against a switch gate held at vss during the conversion")

    # hold droop
    droop = extreme(runs_tt, lambda c: c.droop)
    row("hold droop at the crossing, tt", droop.droop * 1e3, (choice.vin_high - choice.vin_low) * 1e3 / 4, "mV",
        "max", f"vin {droop.vin:.3f} V; common to both sides, held under a quarter of the range")

    # area
    pumps_area, hold_area = area(choice)
    row("slice area, pumps, hold and filter capacitors", pumps_area + hold_area, choice.area_target_um2, "um2",
        "max", f"pump cells {pumps_area:.0f} um2 drawn, hold and filter capacitors {hold_area:.0f} um2 of plate")

    # linearity
    sigma = design_sigma * 1e3
    chance, _ = linearity.chance_both_pass(sigma, choice.lsb * 1e3)
    row("chance that both arrays meet DNL and INL", chance, choice.target_chance, "", "min",
        f"sigma {sigma:.2f} mV, LSB {choice.lsb * 1e3:.2f} mV")
    return choice, rows, by_corner


@dataclass(frozen=True)
class FirstOrder:
    vin: float
    v_s: float
    tau: float


def first_order(model, vin):
    """The first-order ramp fitted to the step model over the conversion."""
    steps = run(model, vin, HIGH_TIME + 1e-9)
    fit = fit_ramp(steps.times, steps.ramp, t_start=0.0, t_end=HIGH_TIME)
    return FirstOrder(vin, fit.v_s, fit.tau)


def fits(kit, corner="tt"):
    """First-order fits of the step model and of ngspice over the same 80 ns, beside the model's own formulas, on
    the drawn stage and output cells that pump_ramp chains."""
    choice = DRAWN[kit]
    measured = data(kit)
    model = replace(pump(choice, corner, measured), filter_r=0.0, filter_c=0.0)
    ramps = section(measured, "ramp", corner)
    out = []
    for k, vin in enumerate(ramps["vin"]):
        steps = run(model, vin, HIGH_TIME + 1e-9)
        if steps.crossing is None:
            raise ModelError(f"the step model of the drawn stage never crosses {model.vdd} V at vin {vin} V")
        fit = fit_ramp(steps.times, steps.ramp, t_start=0.0, t_end=HIGH_TIME)
        out.append({"vin": vin, "cout": model.cout + model.cs_out,
                    "formula": model.first_order(vin),
                    "steps": (fit.v_s, fit.tau, steps.crossing,
                              2 * steps.at(ramps["t_cross_ns"][k] * 1e-9, "charges") * model.vdd),
                    "ngspice": (ramps["vs_fit"][k], ramps["tau_fit_ns"][k] * 1e-9, ramps["t_cross_ns"][k] * 1e-9,
                                ramps["e_driver_pj"][k] * 1e-12)})
    return out


def stage(choice):
    if choice.body == "source":
        diode = "nmos diode in an isolated p-well, body on its source"
    else:
        diode = "plain nmos diode, body on vss"
    stack = f", {choice.series} in series" if choice.series > 1 else ""
    return f"{diode}{stack}, switch across each stage"


def verdict(row):
    if not row["gates"]:
        return "info"
    return "yes" if row["meets"] else "NO"


def table(kit, choice=None):
    choice, rows, by_corner = study(kit, choice)
    lines = [f"operating point for {kit}",
             f"  stage      {stage(choice)}, started from "
             f"{'the held voltage' if choice.start == 'held' else 'VSS'}",
             f"  N          {choice.stages}",
             f"  C, Cout    {choice.c * 1e15:.0f} fF, {choice.cout * 1e15:.0f} fF",
             f"  diode      {choice.diode_w} um by {choice.diode_l} um, switch {choice.switch_w} um by "
             f"{choice.switch_l} um",
             f"  hold       {choice.hold * 1e15:.0f} fF a side",
             f"  filter     {choice.filter_r / 1e3:.0f} kohm into {choice.filter_c * 1e15:.0f} fF at the latch input",
             f"  range      {choice.vin_low} V to {choice.vin_high} V, LSB {choice.lsb * 1e3:.2f} mV",
             "",
             f"{'figure':48} {'value':>10} {'limit':>10} {'margin':>10} unit   meets  where"]
    for r in rows:
        lines.append(f"{r['figure']:48} {r['value']:10.3f} {r['limit']:10.3f} {r['margin']:10.3f} "
                     f"{r['unit']:6} {verdict(r):5}  {r['where']}")
    for corner in ("tt", "ss_cold"):
        lines += ["", f"first-order ramp at {corner} over the 80 ns after the first edge, drawn pump alone from an "
                  "ideal input:",
                  "V_S in V, tau in ns, R_S = tau / Cout in kohm, crossing in ns, clock energy of both pumps to the "
                  "crossing",
                  "of ngspice in pJ; ngspice from pump_ramp on the schematic; the last columns compare the step model "
                  "with it",
                  f"  {'vin':>5} {'formula V_S':>11} {'tau':>6} {'R_S':>6} | {'steps V_S':>9} {'tau':>6} {'R_S':>6} "
                  f"{'cross':>6} {'clock':>6} | {'ngspice V_S':>11} {'tau':>6} {'R_S':>6} {'cross':>6} {'clock':>6} | "
                  "V_S, tau, R_S, clock off"]
        for f in fits(kit, corner):
            formula, steps, spice = f["formula"], f["steps"], f["ngspice"]
            off = [100 * (steps[0] / spice[0] - 1), 100 * (steps[1] / spice[1] - 1), 100 * (steps[3] / spice[3] - 1)]
            lines.append(f"  {f['vin']:5.2f} {formula[0]:11.3f} {formula[1] * 1e9:6.1f} "
                         f"{formula[1] / f['cout'] / 1e3:6.0f} | {steps[0]:9.3f} {steps[1] * 1e9:6.1f} "
                         f"{steps[1] / f['cout'] / 1e3:6.0f} {steps[2] * 1e9:6.1f} {steps[3] * 1e12:6.2f} | "
                         f"{spice[0]:11.3f} {spice[1] * 1e9:6.1f} {spice[1] / f['cout'] / 1e3:6.0f} "
                         f"{spice[2] * 1e9:6.1f} {spice[3] * 1e12:6.2f} | "
                         f"{off[0]:+.0f} %, {off[1]:+.0f} %, {off[1]:+.0f} %, {off[2]:+.0f} %")
    lines += ["", "crossing time by corner and vin (ns), step model"]
    for corner, (model, cs) in by_corner.items():
        lines.append(f"  {corner:8} " + "  ".join(f"{c.vin:.2f}: {c.crossing * 1e9:6.1f}" for c in cs))
    return "\n".join(lines), rows
