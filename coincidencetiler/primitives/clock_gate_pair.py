from coincidencetiler.primitives.common import checked
from coincidencetiler.primitives.logic import Fet, pair

DEFAULTS = {"logic_wn": 3.0, "logic_wp": 2.0, "logic_l": 0.15, "driver_wn": 5.0, "driver_wp": 10.0,
            "driver_fingers": 2}
# sizes of a kit that differ from DEFAULTS
KIT_DEFAULTS = {"sg13g2": {"logic_wp": 2.5, "logic_l": 0.13, "driver_wn": 4.0, "driver_wp": 8.0}}
LARGEST = {"logic_wn": (10.0, " um"), "logic_wp": (10.0, " um"), "logic_l": (4.0, " um"),
           "driver_wn": (10.0, " um"), "driver_wp": (10.0, " um"), "driver_fingers": (8, "")}
PORTS = ["S_EN", "S_PHI1", "S_PHI2", "R_EN", "R_PHI1", "R_PHI2", "CLK_VTC", "CLK_SMP", "VDD", "VSS"]


def fets(p):
    wn, wp, l = p["logic_wn"], p["logic_wp"], p["logic_l"]
    fingers = int(p["driver_fingers"])
    found = [Fet("SGCN", "nfet", wn, l, "S_CKB", "CLK_VTC", "VSS")]

    # one NAND3 a phase: CLK_VTC high drives PHI1, CLK_VTC low drives PHI2
    for phase, clock in (("A", "CLK_VTC"), ("B", "S_CKB")):
        found += [Fet(f"SG{phase}N1", "nfet", wn, l, f"S_G{phase}", clock, f"S_{phase}1"),
                  Fet(f"SG{phase}N2", "nfet", wn, l, f"S_{phase}1", "CLK_SMP", f"S_{phase}2"),
                  Fet(f"SG{phase}N3", "nfet", wn, l, f"S_{phase}2", "S_EN", "VSS")]
    for phase, out in (("A", "S_PHI1"), ("B", "S_PHI2")):
        found += [Fet(f"SD{phase}N{i}", "nfet", p["driver_wn"], l, out, f"S_G{phase}", "VSS") for i in range(fingers)]
    found.append(Fet("SGCP", "pfet", wp, l, "S_CKB", "CLK_VTC", "VDD"))
    for phase, clock in (("A", "CLK_VTC"), ("B", "S_CKB")):
        found += [Fet(f"SG{phase}P1", "pfet", wp, l, f"S_G{phase}", clock, "VDD"),
                  Fet(f"SG{phase}P2", "pfet", wp, l, f"S_G{phase}", "CLK_SMP", "VDD"),
                  Fet(f"SG{phase}P3", "pfet", wp, l, f"S_G{phase}", "S_EN", "VDD")]
    for phase, out in (("A", "S_PHI1"), ("B", "S_PHI2")):
        found += [Fet(f"SD{phase}P{i}", "pfet", p["driver_wp"], l, out, f"S_G{phase}", "VDD") for i in range(fingers)]
    return found


def build(kit, given=None):
    params = checked({**DEFAULTS, **KIT_DEFAULTS.get(kit.name, {})}, LARGEST, given)
    if params["driver_fingers"] != int(params["driver_fingers"]):
        raise ValueError(f"parameter driver_fingers must be a whole number, not {params['driver_fingers']:g}")
    return pair(kit, "ct_clock_gate_pair", PORTS, params, fets(params))
