from coincidencetiler.primitives.common import checked
from coincidencetiler.primitives.logic import Cap, Fet, pair

DEFAULTS = {"diode_w": 2.0, "diode_l": 1.0, "switch_w": 1.0, "switch_l": 0.15, "c_ff": 48.0}
# sizes of a kit that differ from DEFAULTS
KIT_DEFAULTS = {"sg13g2": {"diode_w": 4.0, "diode_l": 2.0, "switch_l": 0.13, "c_ff": 96.0}}
LARGEST = {"diode_w": (10.0, " um"), "diode_l": (4.0, " um"), "switch_w": (10.0, " um"), "switch_l": (4.0, " um"),
           "c_ff": (200.0, " fF")}
PORTS = ["S_IN", "S_OUT", "S_PHI", "S_HOLD", "S_BOOST", "S_RESET", "R_IN", "R_OUT", "R_PHI", "R_HOLD", "R_BOOST",
         "R_RESET", "VSS"]


def fets(p):
    # the upper switch keeps its gate at VDD while the pump runs, so that node k never stands more than a
    # clock step above it; the lower one is off with its gate at VSS and passes only while the pump resets
    return [
        Fet("SMD", "nfet", p["diode_w"], p["diode_l"], "S_IN", "S_IN", "S_OUT"),
        Fet("SMU", "nfet", p["switch_w"], p["switch_l"], "S_OUT", "S_BOOST", "S_M"),
        Fet("SML", "nfet", p["switch_w"], p["switch_l"], "S_M", "S_RESET", "S_HOLD"),
    ]


def caps(p):
    return [Cap("SMC", p["c_ff"], "S_OUT", "S_PHI")]


def build(kit, given=None):
    params = checked({**DEFAULTS, **KIT_DEFAULTS.get(kit.name, {})}, LARGEST, given)
    return pair(kit, "ct_stage_pair", PORTS, params, fets(params), caps(params))
