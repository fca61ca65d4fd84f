from coincidencetiler.primitives.common import checked
from coincidencetiler.primitives.logic import Fet, pair

DEFAULTS = {"follower_w": 4.0, "follower_l": 1.0, "pair_w": 4.0, "pair_l": 1.0, "load_w": 1.0, "load_l": 1.0,
            "tail_w": 0.42, "tail_l": 4.0, "tail_stack": 2, "follower_stack": 4, "logic_wn": 0.42, "logic_wp": 0.84,
            "logic_l": 0.15, "sense_wp": 0.84}
# sizes of a kit that differ from DEFAULTS
KIT_DEFAULTS = {"sg13g2": {"follower_w": 1.5, "follower_l": 2.0, "load_w": 2.0, "tail_w": 0.3, "sense_wp": 4.0}}
LARGEST = {"follower_w": (10.0, " um"), "follower_l": (4.0, " um"), "pair_w": (10.0, " um"),
           "pair_l": (4.0, " um"), "load_w": (10.0, " um"), "load_l": (4.0, " um"), "tail_w": (10.0, " um"),
           "tail_l": (4.0, " um"), "tail_stack": (8, ""), "follower_stack": (8, ""), "logic_wn": (10.0, " um"),
           "logic_wp": (10.0, " um"), "logic_l": (4.0, " um"), "sense_wp": (10.0, " um")}
PORTS = ["S_RAMP", "S_TRIP", "R_RAMP", "R_TRIP", "CLK_SMP", "VDD", "VSS"]


def sink(name, top, p, stack):
    """A stack of long devices from top to VSS, on while ON is high, that sets a current of a few uA."""
    stack = int(stack)
    nets = [top] + [f"{top}{i}" for i in range(1, stack)] + ["VSS"]
    return [Fet(f"{name}{i}", "nfet", p["tail_w"], p["tail_l"], nets[i], "S_ON", nets[i + 1]) for i in range(stack)]


def fets(p):
    wn, wp, l = p["logic_wn"], p["logic_wp"], p["logic_l"]

    # sinks and logic by the axis, so that the sense node (S_LX) and the mirror gate (S_G) have short tracks
    # where the NMOS and PMOS groups meet; tracks go in name order, and these names put them beside quiet nets
    found = sink("SMKS", "S_LS", p, p["follower_stack"]) + sink("SMKR", "S_LR", p, p["follower_stack"])
    found += sink("SMKT", "S_T", p, p["tail_stack"])
    found += [
        # ON = CLK_SMP and not TRIP, which falls only once TRIP holds itself
        Fet("SMCKN", "nfet", wn, l, "S_CKB", "CLK_SMP", "VSS"),
        Fet("SMONN1", "nfet", wn, l, "S_ON", "S_CKB", "VSS"),
        Fet("SMONN2", "nfet", wn, l, "S_ON", "S_TRIP", "VSS"),
        # set on the first trip, held until CLK_SMP falls: QB = not (Y or TRIP and CLK_SMP)
        Fet("SMAN1", "nfet", wn, l, "S_QB", "S_Y", "VSS"),
        Fet("SMAN2", "nfet", wn, l, "S_QB", "S_TRIP", "S_M"),
        Fet("SMAN3", "nfet", wn, l, "S_M", "CLK_SMP", "VSS"),
        Fet("SMON", "nfet", wn, l, "S_TRIP", "S_QB", "VSS"),
        # RAMP and VDD shifted down by matched followers, so that the pair keeps its drain voltage
        Fet("SMFS", "nfet", p["follower_w"], p["follower_l"], "VDD", "S_RAMP", "S_LS"),
        Fet("SMFR", "nfet", p["follower_w"], p["follower_l"], "VDD", "VDD", "S_LR"),
        Fet("SMREF", "nfet", p["pair_w"], p["pair_l"], "S_G", "S_LR", "S_T"),
        Fet("SMIN", "nfet", p["pair_w"], p["pair_l"], "S_LX", "S_LS", "S_T"),
        Fet("SMYN", "nfet", wn, l, "S_Y", "S_LX", "VSS"),
        Fet("SMPX", "pfet", p["load_w"], p["load_l"], "S_LX", "S_G", "VDD"),
        Fet("SMPA", "pfet", p["load_w"], p["load_l"], "S_G", "S_G", "VDD"),
        Fet("SMUP", "pfet", wp, l, "S_LX", "S_ON", "VDD"),
        Fet("SMYP", "pfet", p["sense_wp"], l, "S_Y", "S_LX", "VDD"),
        Fet("SMCKP", "pfet", wp, l, "S_CKB", "CLK_SMP", "VDD"),
        Fet("SMONP1", "pfet", wp, l, "S_ON", "S_CKB", "S_OP"),
        Fet("SMONP2", "pfet", wp, l, "S_OP", "S_TRIP", "VDD"),
        Fet("SMAP1", "pfet", wp, l, "S_QB", "S_Y", "S_P"),
        Fet("SMAP2", "pfet", wp, l, "S_P", "S_TRIP", "VDD"),
        Fet("SMAP3", "pfet", wp, l, "S_P", "CLK_SMP", "VDD"),
        Fet("SMOP", "pfet", wp, l, "S_TRIP", "S_QB", "VDD"),
    ]
    return found


def build(kit, given=None):
    params = checked({**DEFAULTS, **KIT_DEFAULTS.get(kit.name, {})}, LARGEST, given)
    for name in ("tail_stack", "follower_stack"):
        if params[name] != int(params[name]):
            raise ValueError(f"parameter {name} must be a whole number, not {params[name]:g}")
    return pair(kit, "ct_latch_pair", PORTS, params, fets(params))
