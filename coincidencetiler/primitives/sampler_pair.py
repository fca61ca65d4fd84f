from coincidencetiler.primitives.common import checked
from coincidencetiler.primitives.logic import Cap, Fet, pair

DEFAULTS = {"sample_wn": 8.0, "sample_wp": 8.0, "sample_l": 0.15, "hold_ff": 1000.0, "boost_ff": 400.0,
            "follow_w": 4.0, "logic_wn": 0.5, "logic_wp": 1.0, "logic_l": 0.15, "delay_l": 0.5}
# sizes of a kit that differ from DEFAULTS
KIT_DEFAULTS = {"sg13g2": {"sample_l": 0.13, "logic_l": 0.13}}
LARGEST = {"sample_wn": (10.0, " um"), "sample_wp": (10.0, " um"), "sample_l": (4.0, " um"),
           "hold_ff": (2000.0, " fF"), "boost_ff": (400.0, " fF"), "follow_w": (10.0, " um"),
           "logic_wn": (10.0, " um"), "logic_wp": (10.0, " um"), "logic_l": (4.0, " um"), "delay_l": (4.0, " um")}
PORTS = ["S_VIN", "S_HOLD", "S_BOOST", "S_RESET", "R_VIN", "R_HOLD", "R_BOOST", "R_RESET", "CLK_SMP", "VDD", "VSS"]


def fets(p):
    wn, wp, l = p["logic_wn"], p["logic_wp"], p["logic_l"]
    follow = p["follow_w"]
    return [
        # sampling switch, its nmos gate on the boosted reset line
        Fet("SMSN", "nfet", p["sample_wn"], p["sample_l"], "S_VIN", "S_RESET", "S_HOLD"),
        Fet("SMSP", "pfet", p["sample_wp"], p["sample_l"], "S_VIN", "CLK_SMP", "S_HOLD"),

        # FAST rises as soon as CLK_SMP falls; LATE follows it through a slow inverter pair, so that both lines
        # reach VDD before the boost
        Fet("SMFN", "nfet", wn, l, "FAST", "CLK_SMP", "VSS"),
        Fet("SMFP", "pfet", wp, l, "FAST", "CLK_SMP", "VDD"),
        Fet("SMDN", "nfet", wn, p["delay_l"], "SLOW", "FAST", "VSS"),
        Fet("SMDP", "pfet", wp, p["delay_l"], "SLOW", "FAST", "VDD"),
        Fet("SMLN", "nfet", wn, l, "LATE", "SLOW", "VSS"),
        Fet("SMLP", "pfet", wp, l, "LATE", "SLOW", "VDD"),

        # S_FOLLOW sits at VDD while the pump runs and follows the input while it resets; it gates SMBS, whose
        # source is lifted above VDD, so that no gate sees more than about VDD from the boost
        Fet("SMGP", "pfet", wp, l, "S_FOLLOW", "FAST", "VDD"),
        Fet("SMGTN", "nfet", follow, l, "S_FOLLOW", "FAST", "S_VIN"),
        Fet("SMGTP", "pfet", follow, l, "S_FOLLOW", "CLK_SMP", "S_VIN"),

        # boost: BOOST at VDD while the pump runs, then lifted by the input through the boost capacitor
        Fet("SMBP", "pfet", wp, l, "S_BOOST", "LATE", "VDD"),
        Fet("SMBN", "nfet", wn, l, "S_X", "SLOW", "VSS"),
        Fet("SMBTN", "nfet", follow, l, "S_X", "LATE", "S_VIN"),
        Fet("SMBTP", "pfet", follow, l, "S_X", "SLOW", "S_VIN"),

        # RESET joins BOOST while CLK_SMP is low and is held at VSS through a stack while the pump runs
        Fet("SMBS", "pfet", wp, l, "S_RESET", "S_FOLLOW", "S_BOOST"),
        Fet("SMBL1", "nfet", wn, l, "S_RESET", "VDD", "S_Y"),
        Fet("SMBL2", "nfet", wn, l, "S_Y", "CLK_SMP", "VSS"),
    ]


def caps(p):
    return [Cap("SMCH", p["hold_ff"], "S_HOLD", "VSS"), Cap("SMCB", p["boost_ff"], "S_BOOST", "S_X")]


def build(kit, given=None):
    params = checked({**DEFAULTS, **KIT_DEFAULTS.get(kit.name, {})}, LARGEST, given)
    return pair(kit, "ct_sampler_pair", PORTS, params, fets(params), caps(params))
