from coincidencetiler.primitives.common import checked
from coincidencetiler.primitives.logic import Fet, pair

DEFAULTS = {"logic_wn": 2.5, "logic_wp": 5.0, "logic_l": 0.15}
# sizes of a kit that differ from DEFAULTS
KIT_DEFAULTS = {"sg13g2": {"logic_l": 0.13}}
LARGEST = {"logic_wn": (10.0, " um"), "logic_wp": (10.0, " um"), "logic_l": (4.0, " um")}
PORTS = ["S_CLR", "S_EN", "R_CLR", "R_EN", "CLK_SMP", "VDD", "VSS"]


def fets(p):
    wn, wp, l = p["logic_wn"], p["logic_wp"], p["logic_l"]
    return [
        # clock phases
        Fet("SFCBN", "nfet", wn, l, "S_CKB", "CLK_SMP", "VSS"),
        Fet("SFCIN", "nfet", wn, l, "S_CKI", "S_CKB", "VSS"),
        # master: D tied high through its pass device, cleared through the NAND
        Fet("SFMAN1", "nfet", wn, l, "S_M2", "S_M1", "S_MA"),
        Fet("SFMAN2", "nfet", wn, l, "S_MA", "S_CLRB", "VSS"),
        Fet("SFMFN1", "nfet", wn, l, "S_M1", "S_CKI", "S_MF"),
        Fet("SFMFN2", "nfet", wn, l, "S_MF", "S_M2", "VSS"),
        # slave: passed from the master while CLK_SMP is high, cleared through the NOR
        Fet("SFSTN", "nfet", wn, l, "S_M2", "S_CKI", "S_S1"),
        Fet("SFSON1", "nfet", wn, l, "S_EN", "S_S1", "VSS"),
        Fet("SFSON2", "nfet", wn, l, "S_EN", "S_CLR", "VSS"),
        Fet("SFSFN1", "nfet", wn, l, "S_S1", "S_CKB", "S_SF"),
        Fet("SFSFN2", "nfet", wn, l, "S_SF", "S_EN", "VSS"),
        Fet("SFCLN", "nfet", wn, l, "S_CLRB", "S_CLR", "VSS"),
        Fet("SFCBP", "pfet", wp, l, "S_CKB", "CLK_SMP", "VDD"),
        Fet("SFCIP", "pfet", wp, l, "S_CKI", "S_CKB", "VDD"),
        Fet("SFMDP", "pfet", wp, l, "S_M1", "S_CKI", "VDD"),
        Fet("SFMAP1", "pfet", wp, l, "S_M2", "S_M1", "VDD"),
        Fet("SFMAP2", "pfet", wp, l, "S_M2", "S_CLRB", "VDD"),
        Fet("SFMFP1", "pfet", wp, l, "S_M1", "S_CKB", "S_MG"),
        Fet("SFMFP2", "pfet", wp, l, "S_MG", "S_M2", "VDD"),
        Fet("SFSTP", "pfet", wp, l, "S_M2", "S_CKB", "S_S1"),
        Fet("SFSOP1", "pfet", wp, l, "S_EN", "S_S1", "S_SO"),
        Fet("SFSOP2", "pfet", wp, l, "S_SO", "S_CLR", "VDD"),
        Fet("SFSFP1", "pfet", wp, l, "S_S1", "S_CKI", "S_SG"),
        Fet("SFSFP2", "pfet", wp, l, "S_SG", "S_EN", "VDD"),
        Fet("SFCLP", "pfet", wp, l, "S_CLRB", "S_CLR", "VDD"),
    ]


def build(kit, given=None):
    params = checked({**DEFAULTS, **KIT_DEFAULTS.get(kit.name, {})}, LARGEST, given)
    return pair(kit, "ct_enable_pair", PORTS, params, fets(params))
