from coincidencetiler.primitives.common import checked
from coincidencetiler.primitives.logic import Fet, pair

# the race devices are wide for a smaller time offset and short, since a longer channel slows the
# regeneration by about its square; wider ones slow the latch output that drives them
DEFAULTS = {"logic_wn": 1.68, "logic_wp": 1.68, "logic_l": 0.15, "filter_wn": 0.42, "filter_wp": 0.84}
# sizes of a kit that differ from DEFAULTS
KIT_DEFAULTS = {"sg13g2": {"logic_l": 0.13}}
LARGEST = {"logic_wn": (10.0, " um"), "logic_wp": (10.0, " um"), "logic_l": (4.0, " um"),
           "filter_wn": (10.0, " um"), "filter_wp": (10.0, " um")}
PORTS = ["S_IN", "S_D", "R_IN", "R_D", "VDD", "VSS"]


def fets(p):
    wn, wp, l = p["logic_wn"], p["logic_wp"], p["logic_l"]
    return [
        # the NAND of each side takes the other side's output, which crosses the axis in the zone
        Fet("SAN1", "nfet", wn, l, "S_O", "S_IN", "S_AN"),
        Fet("SAN2", "nfet", wn, l, "S_AN", "R_O", "VSS"),
        # the filter passes the grant only once the other side's output stands a threshold above
        Fet("SAFN", "nfet", p["filter_wn"], l, "S_G", "S_O", "VSS"),
        Fet("SABN1", "nfet", wn, l, "S_GB", "S_G", "VSS"),
        Fet("SABN2", "nfet", wn, l, "S_D", "S_GB", "VSS"),
        Fet("SAP1", "pfet", wp, l, "S_O", "S_IN", "VDD"),
        Fet("SAP2", "pfet", wp, l, "S_O", "R_O", "VDD"),
        Fet("SAFP", "pfet", p["filter_wp"], l, "S_G", "S_O", "R_O"),
        Fet("SABP1", "pfet", wp, l, "S_GB", "S_G", "VDD"),
        Fet("SABP2", "pfet", wp, l, "S_D", "S_GB", "VDD"),
    ]


def build(kit, given=None):
    params = checked({**DEFAULTS, **KIT_DEFAULTS.get(kit.name, {})}, LARGEST, given)
    return pair(kit, "ct_arbiter", PORTS, params, fets(params))
