from coincidencetiler.primitives.common import checked
from coincidencetiler.primitives.logic import Cap, Fet, pair

DEFAULTS = {"diode_w": 2.0, "diode_l": 1.0, "switch_w": 1.0, "switch_l": 0.15, "cout_ff": 96.0,
            "filter_wn": 0.42, "filter_wp": 0.42, "filter_l": 1.0, "filter_c_ff": 40.0}
# sizes of a kit that differ from DEFAULTS
KIT_DEFAULTS = {"sg13g2": {"diode_w": 4.0, "diode_l": 2.0, "switch_l": 0.13, "cout_ff": 64.0, "filter_wn": 0.3,
                           "filter_wp": 0.3}}
LARGEST = {"diode_w": (10.0, " um"), "diode_l": (4.0, " um"), "switch_w": (10.0, " um"), "switch_l": (4.0, " um"),
           "cout_ff": (400.0, " fF"), "filter_wn": (10.0, " um"), "filter_wp": (10.0, " um"),
           "filter_l": (4.0, " um"), "filter_c_ff": (200.0, " fF")}
PORTS = ["S_IN", "S_RAMP", "S_LATCH", "S_HOLD", "S_BOOST", "S_RESET", "R_IN", "R_RAMP", "R_LATCH", "R_HOLD",
         "R_BOOST", "R_RESET", "VDD", "VSS"]


def fets(p):
    switch = (p["switch_w"], p["switch_l"])
    return [
        Fet("SMD", "nfet", p["diode_w"], p["diode_l"], "S_IN", "S_IN", "S_RAMP"),
        Fet("SMU", "nfet", *switch, "S_RAMP", "S_BOOST", "S_M"),
        Fet("SML", "nfet", *switch, "S_M", "S_RESET", "S_HOLD"),
        Fet("SMLR", "nfet", *switch, "S_LATCH", "S_RESET", "S_HOLD"),
        # filter: a transmission gate held on, so that it conducts over the whole ramp
        Fet("SMFN", "nfet", p["filter_wn"], p["filter_l"], "S_RAMP", "VDD", "S_LATCH"),
        Fet("SMFP", "pfet", p["filter_wp"], p["filter_l"], "S_RAMP", "VSS", "S_LATCH"),
    ]


def caps(p):
    return [Cap("SMCO", p["cout_ff"], "S_RAMP", "VSS"), Cap("SMCF", p["filter_c_ff"], "S_LATCH", "VSS")]


def build(kit, given=None):
    params = checked({**DEFAULTS, **KIT_DEFAULTS.get(kit.name, {})}, LARGEST, given)
    return pair(kit, "ct_output_pair", PORTS, params, fets(params), caps(params))
