from coincidencetiler.kits.base import Kit, Rule

DECKS = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/"
OFFGRID = DECKS + "geometry/3_1_offgrid.drc"
ACTIV = DECKS + "feol/5_5_activ.drc"
GATPOLY = DECKS + "feol/5_8_gatpoly.drc"
PSD = DECKS + "feol/5_10_psd.drc"
CONT = DECKS + "feol/5_14_cont.drc"
METAL1 = DECKS + "beol/5_16_metal1.drc"
METALN = DECKS + "beol/5_17_metaln.drc"
VIA1 = DECKS + "beol/5_19_via1.drc"
VIAN = DECKS + "beol/5_20_vian.drc"
TOPVIA1 = DECKS + "beol/5_21_topvia1.drc"
TOPMETAL1 = DECKS + "beol/5_22_topmetal1.drc"
MIM = DECKS + "beol/6_11_mim.drc"
MAXIMAL = DECKS + "sg13g2_maximal.drc"
MAGIC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-drc.tech"
MAGIC_GDS_IN = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-cifin.tech"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/"

# layer numbers from rule_decks/layers_def.drc; text on datatype 25, which the deck and Magic read
LAYERS = {
    "diff": (1, 0),
    "tap": (1, 0),
    "poly": (5, 0),
    "contact": (6, 0),
    "p_implant": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal1.pin": (8, 2),
    "metal1.label": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2.pin": (10, 2),
    "metal2.label": (10, 25),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3.pin": (30, 2),
    "metal3.label": (30, 25),
    "via3": (49, 0),
    "metal4": (50, 0),
    "metal4.pin": (50, 2),
    "metal4.label": (50, 25),
    "via4": (66, 0),
    "metal5": (67, 0),
    "metal5.pin": (67, 2),
    "metal5.label": (67, 25),
    "via5": (125, 0),
    "metal6": (126, 0),
    "metal6.pin": (126, 2),
    "metal6.label": (126, 25),
    "mim": (36, 0),
    "mim_contact": (129, 0),
    "boundary": (189, 0),
}

# values in um, each under the rule name that the kit's own deck reports; the main deck reads its values from
# rule_decks/sg13g2_tech_default.json and sg13g2_maximal.drc states them in its messages
RULES = {
    "grid": Rule("activ_drw_Offgrid", 0.005, OFFGRID, "every vertex on the 5 nm grid, reported layer by layer"),
    "diff.width": Rule("Act.a", 0.15, ACTIV, "Activ width"),
    "diff.space": Rule("Act.b", 0.21, ACTIV, "Activ space or notch"),
    "diff.extension": Rule("Act.c", 0.23, MAXIMAL, "Activ drain and source extension past GatPoly"),
    "poly.width": Rule("Gat.a", 0.13, GATPOLY, "GatPoly width, and Gat.a1 and Gat.a2 for 1.2 V gates"),
    "poly.space": Rule("Gat.b", 0.18, GATPOLY, "GatPoly space or notch"),
    "poly.diff_space": Rule("Gat.d", 0.07, GATPOLY, "GatPoly space to Activ"),
    "poly.end_cap": Rule("Gat.c", 0.18, MAXIMAL, "GatPoly extension over Activ"),
    "contact.size": Rule("Cnt.a", 0.16, CONT, "width of a square Cont"),
    "contact.space": Rule("Cnt.b", 0.18, CONT, "Cont space"),
    "contact.diff_enclosure": Rule("Cnt.c", 0.07, CONT, "Activ enclosure of Cont"),
    "contact.diff_end": Rule("Cnt.c", 0.07, CONT, "Activ enclosure of Cont, the same on every side"),
    "contact.tap_end": Rule("Cnt.c", 0.07, CONT, "Activ enclosure of Cont, the same on every side"),
    "contact.poly_enclosure": Rule("Cnt.d", 0.07, CONT, "GatPoly enclosure of Cont"),
    "contact.poly_end": Rule("Cnt.d", 0.07, CONT, "GatPoly enclosure of Cont, the same on every side"),
    "contact.gate_space": Rule("Cnt.f", 0.11, MAXIMAL, "Cont on Activ space to GatPoly"),
    "contact.poly_diff_space": Rule("Cnt.e", 0.14, CONT, "Cont on GatPoly space to Activ"),
    "implant.width": Rule("pSD.a", 0.31, MAXIMAL, "pSD width"),
    "implant.enclosure": Rule("pSD.c1", 0.03, PSD, "pSD enclosure of P+Activ in PWell"),
    "implant.well_enclosure": Rule("pSD.c", 0.18, MAXIMAL, "pSD enclosure of P+Activ in NWell"),
    "implant.gate_space": Rule("pSD.j", 0.3, MAXIMAL, "pSD space to an NFET gate"),
    "implant.gate_enclosure": Rule("pSD.i", 0.3, MAXIMAL, "pSD enclosure of a PFET gate"),
    "implant.diff_space": Rule("pSD.d", 0.18, MAXIMAL, "pSD space to unrelated N+Activ in PWell"),
    "implant.well_diff_space": Rule("pSD.d1", 0.03, MAXIMAL, "pSD space to N+Activ in NWell"),
    "well.width": Rule("NW.a", 0.62, MAXIMAL, "NWell width"),
    "well.diff_enclosure": Rule("NW.c", 0.31, MAXIMAL, "NWell enclosure of P+Activ"),
    "well.tap_enclosure": Rule("NW.e", 0.24, MAXIMAL, "NWell enclosure of an NWell tie in N+Activ"),
    "well.ndiff_space": Rule("NW.d", 0.31, MAXIMAL, "NWell space to external N+Activ"),
    "well.ptap_space": Rule("NW.f", 0.24, MAXIMAL, "NWell space to a substrate tie in P+Activ"),
    "implant.space": Rule("pSD.b", 0.31, MAXIMAL, "pSD space or notch"),
    "metal1.width": Rule("M1.a", 0.16, METAL1, "Metal1 width"),
    "metal1.space": Rule("M1.b", 0.18, METAL1, "Metal1 space or notch"),
    "metal1.area": Rule("M1.d", 0.09, MAXIMAL, "Metal1 area, um2"),
    "metal1.contact_enclosure": Rule("M1.c", 0.0, MAXIMAL, "Metal1 enclosure of Cont"),
    "metal1.contact_end": Rule("M1.c1", 0.05, MAXIMAL, "Metal1 endcap enclosure of Cont"),
    "metal2.width": Rule("M2.a", 0.2, METALN, "Metal2 width"),
    "metal2.space": Rule("M2.b", 0.21, METALN, "Metal2 space or notch"),
    "metal2.area": Rule("M2.d", 0.144, MAXIMAL, "Metal2 area, um2"),
    "metal3.width": Rule("M3.a", 0.2, METALN, "Metal3 width"),
    "metal3.space": Rule("M3.b", 0.21, METALN, "Metal3 space or notch"),
    "metal3.area": Rule("M3.d", 0.144, MAXIMAL, "Metal3 area, um2"),
    "metal4.width": Rule("M4.a", 0.2, METALN, "Metal4 width"),
    "metal4.space": Rule("M4.b", 0.21, METALN, "Metal4 space or notch"),
    "metal4.area": Rule("M4.d", 0.144, MAXIMAL, "Metal4 area, um2"),
    "metal5.width": Rule("M5.a", 0.2, METALN, "Metal5 width"),
    "metal5.space": Rule("M5.b", 0.21, METALN, "Metal5 space or notch"),
    "metal5.area": Rule("M5.d", 0.144, MAXIMAL, "Metal5 area, um2"),
    "metal6.width": Rule("TM1.a", 1.64, TOPMETAL1, "TopMetal1 width"),
    "metal6.space": Rule("TM1.b", 1.64, TOPMETAL1, "TopMetal1 space or notch"),
    "via1.size": Rule("V1.a", 0.19, VIA1, "Via1 width"),
    "via1.space": Rule("V1.b", 0.22, VIA1, "Via1 space"),
    "via1.below_enclosure": Rule("V1.c", 0.01, VIA1, "Metal1 enclosure of Via1"),
    "via1.below_end": Rule("V1.c1", 0.05, MAXIMAL, "Metal1 endcap enclosure of Via1"),
    "via1.above_enclosure": Rule("M2.c", 0.005, MAXIMAL, "Metal2 enclosure of Via1"),
    "via1.above_end": Rule("M2.c1", 0.05, MAXIMAL, "Metal2 endcap enclosure of Via1"),
    "via2.size": Rule("V2.a", 0.19, VIAN, "Via2 width"),
    "via2.space": Rule("V2.b", 0.22, VIAN, "Via2 space"),
    "via2.below_enclosure": Rule("V2.c", 0.005, VIAN, "Metal2 enclosure of Via2"),
    "via2.below_end": Rule("V2.c1", 0.05, MAXIMAL, "Metal2 endcap enclosure of Via2"),
    "via2.above_enclosure": Rule("M3.c", 0.005, MAXIMAL, "Metal3 enclosure of Via2"),
    "via2.above_end": Rule("M3.c1", 0.05, MAXIMAL, "Metal3 endcap enclosure of Via2"),
    "via3.size": Rule("V3.a", 0.19, VIAN, "Via3 width"),
    "via3.space": Rule("V3.b", 0.22, VIAN, "Via3 space"),
    "via3.below_enclosure": Rule("V3.c", 0.005, VIAN, "Metal3 enclosure of Via3"),
    "via3.below_end": Rule("V3.c1", 0.05, MAXIMAL, "Metal3 endcap enclosure of Via3"),
    "via3.above_enclosure": Rule("M4.c", 0.005, MAXIMAL, "Metal4 enclosure of Via3"),
    "via3.above_end": Rule("M4.c1", 0.05, MAXIMAL, "Metal4 endcap enclosure of Via3"),
    "via4.size": Rule("V4.a", 0.19, VIAN, "Via4 width"),
    "via4.space": Rule("V4.b", 0.22, VIAN, "Via4 space"),
    "via4.below_enclosure": Rule("V4.c", 0.005, VIAN, "Metal4 enclosure of Via4"),
    "via4.below_end": Rule("V4.c1", 0.05, MAXIMAL, "Metal4 endcap enclosure of Via4"),
    "via4.above_enclosure": Rule("M5.c", 0.005, MAXIMAL, "Metal5 enclosure of Via4"),
    "via4.above_end": Rule("M5.c1", 0.05, MAXIMAL, "Metal5 endcap enclosure of Via4"),
    "via5.size": Rule("TV1.a", 0.42, TOPVIA1, "TopVia1 width"),
    "via5.space": Rule("TV1.b", 0.42, TOPVIA1, "TopVia1 space"),
    "via5.below_enclosure": Rule("TV1.c", 0.1, TOPVIA1, "Metal5 enclosure of TopVia1"),
    "via5.below_end": Rule("TV1.c", 0.1, TOPVIA1, "Metal5 enclosure of TopVia1, the same on every side"),
    "via5.above_enclosure": Rule("TV1.d", 0.42, TOPVIA1, "TopMetal1 enclosure of TopVia1"),
    "via5.above_end": Rule("TV1.d", 0.42, TOPVIA1, "TopMetal1 enclosure of TopVia1, the same on every side"),
    "mim.width": Rule("MIM.a", 1.14, MAXIMAL, "MIM width"),
    "mim.space": Rule("MIM.b", 0.6, MAXIMAL, "MIM space"),
    "mim.area": Rule("MIM.f", 1.3, MAXIMAL, "MIM area per device, um2"),
    "mim.bottom_enclosure": Rule("MIM.c", 0.6, MIM, "Metal5 enclosure of MIM"),
    "mim.contact_enclosure": Rule("MIM.d", 0.36, MIM, "MIM enclosure of TopVia1"),
    "mim.top_space": Rule("MIM.e", 0.6, MAXIMAL, "TopMetal1 space to MIM"),
    "mim.bottom_space": Rule("M5.f", 0.6, METALN, "Metal5 space beside a line wider than 10 um"),
    "mim.down_via_space": Rule("MIM.i", 0.81, MAGIC, "Via4 spacing to a MIM; no KLayout deck of the kit checks it"),
    # the decks check no rule on Vmim, so its cuts take the TopVia1 rules, as the kit's own cmim does
    "mim_contact.size": Rule("TV1.a", 0.42, TOPVIA1, "TopVia1 width, also drawn for Vmim"),
    "mim_contact.space": Rule("TV1.b", 0.42, TOPVIA1, "TopVia1 space, also kept between Vmim cuts"),
    "mim.top_enclosure": Rule("TV1.d", 0.42, TOPVIA1, "TopMetal1 enclosure of TopVia1, also kept around Vmim"),
}

ABSENT = {
    "local.width": "no local interconnect; Cont lands on Metal1",
    "local.space": "no local interconnect; Cont lands on Metal1",
    "local.contact_end": "no local interconnect; Cont lands on Metal1",
    "local.area": "no local interconnect; Cont lands on Metal1",
    "local_contact.size": "no local interconnect; Cont lands on Metal1",
    "local_contact.space": "no local interconnect; Cont lands on Metal1",
    "poly_implant.width": "no implant layer over poly contacts",
    "poly_implant.contact_enclosure": "no implant layer over poly contacts",
    "poly_implant.gate_space": "no implant layer over poly contacts",
    "metal6.area": "TopMetal1 has no area rule",
    "contact.poly_pdiff_space": "Cnt.e holds for a poly contact beside either diffusion",
    "mim.unrelated_space": "no rule from a MIM to unrelated Metal5 beside MIM.c and the Metal5 spacing",
}

# Magic's GDS input grows each Via4 cut by 5 nm (its "layer via4 VIA4" block) before its rules measure MIM.i,
# so a cut drawn 0.81 um off reads 0.805 um off; the cells keep 0.815 um so that both readings pass
READ_MARGINS = {
    "mim.down_via_space": Rule("grow", 0.005, MAGIC_GDS_IN, "growth of each Via4 cut as Magic reads a GDS"),
}

KIT = Kit(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    supply=1.2,
    layers=LAYERS,
    rules=RULES,
    absent=ABSENT,
    devices={"nfet": "sg13_lv_nmos", "pfet": "sg13_lv_pmos", "mim": "cap_cmim"},
    metals=("metal1", "metal2", "metal3", "metal4", "metal5", "metal6"),
    mim_metals=("metal4", "metal5", "metal6"),
    # typical cmim: C = ca w l + cp 2 (w + l), cap_carea of section cap_typ and CJSW of cmim_core
    mim_area_ff_um2=1.5,
    mim_dw_um=0.0,
    mim_perimeter_ff_um=0.04,
    mim_source=f"{MODELS}cornerCAP.lib, {MODELS}capacitors_mod.lib",
    corners=("tt", "ss", "ff", "sf", "fs"),
    # the PSP cards are unbinned; wmin of the lv subcircuits and Gat.a1 and Gat.a2 bound w and l
    fet_w_min_um=0.15,
    fet_l_min_um=0.13,
    fet_source=f"{MODELS}sg13g2_moslv_mod.lib",
    size_unit="u",
    read_margins=READ_MARGINS,
)
