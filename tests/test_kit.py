import json
import os
import re
from pathlib import Path

import pytest

from coincidencetiler import kits
from coincidencetiler.kits import sg13g2

NUMBER = re.compile(r"\d+\.\d+|\d+")


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's tech files can't be read"
    path = Path(root) / relative
    assert path.is_file(), f"{path} is missing"
    return path.read_text(errors="replace")


def klayout_values(text, name):
    lines = [line for line in text.splitlines() if re.search(r'"' + re.escape(name) + r'[" ]', line)
             and not line.lstrip().startswith("#")]
    found = set()
    for line in lines:
        stated = NUMBER.findall(line.rsplit(":", 1)[-1]) if line.count(":") > 1 else []
        found |= {float(n) for n in stated or re.findall(r"\.\w+\(([\d.]+)", line)}
    return found


def magic_values(text, kit, name):
    """Numbers of every Magic DRC statement whose message names the rule, in um.

    A message of the form (A - B) states A less B, so B is added back."""
    statements, current = [], ""
    for line in text.splitlines():
        current += " " + line.rstrip("\\")
        if not line.endswith("\\"):
            statements.append(current)
            current = ""
    found = set()
    for statement in statements:
        match = re.search(r"\(" + re.escape(name) + r"(?: - ([\w.]+))?\)", statement)
        if not match:
            continue
        offset = next(rule.value for rule in kit.rules.values() if rule.name == match[1]) if match[1] else 0.0
        body = statement.split('"')[0]
        found |= {round(int(word) / 1000 + offset, 4) for word in body.split() if word.isdigit()}
    return found


OUTPUT = re.compile(r"""\.output\(\s*(['"])(.+?)\1\s*,\s*(['"])(.*?)\3\s*\)""", re.S)


def ihp_values(text, name, defaults):
    """Values of the output statements that report rule name in one of the sg13g2 decks, in um.

    A message that ends in "= value" (or names the grid "of 5 nm") states its value; otherwise the value is the tech file's entry that the
    statement's block reads. A name built in a loop (M#{n}.a) matches any word in its hole."""
    found, start = set(), 0
    for match in OUTPUT.finditer(text):
        block, start = text[start:match.start()], match.end()
        pattern = r"\w+".join(re.escape(part) for part in re.split(r"#\{[^}]*\}", match[2]))
        if not re.fullmatch(pattern, name):
            continue
        stated = re.findall(r"(?:=|grid of)\s*(\d+(?:\.\d+)?)\s*(nm)?", match[4])
        if stated:
            number, unit = stated[-1]
            found.add(round(float(number) * (1e-3 if unit else 1.0), 6))
        found |= {float(defaults[key]) for key in re.findall(r"drc_rules\['(\w+)'\]", block)}
    return found


def rules_of(name):
    return [(name, role) for role in kits.load(name).rules]


@pytest.mark.parametrize("kit_name, role", rules_of("sky130") + rules_of("sg13g2"), ids=lambda value: value)
def test_rule_is_the_kits(kit_name, role):
    kit = kits.load(kit_name)
    rule = kit.rules[role]
    text = kit_file(rule.source)
    if rule.source.endswith(".tech"):
        values = magic_values(text, kit, rule.name)
    elif kit_name == "sg13g2":
        defaults = json.loads(kit_file(sg13g2.DECKS + "sg13g2_tech_default.json"))["drc_rules"]
        values = ihp_values(text, rule.name, defaults)
    else:
        values = klayout_values(text, rule.name)
    assert values, f"{rule.name} is not in {rule.source}"
    assert any(abs(value - rule.value) < 1e-6 for value in values), f"{rule.name}: {rule.value} not among {sorted(values)}"


def test_ihp_reader_takes_the_block_or_the_message():
    defaults = {"Cnt_a": "0.16", "Cnt_b": "0.18"}
    text = ("cnt_a_value = drc_rules['Cnt_a'].to_f\n  x.output('Cnt.a', \"Cont width: #{cnt_a_value} um\")\n"
            "cnt_b_value = drc_rules['Cnt_b'].to_f\n  y.output('Cnt.b', \"Cont space\")\n"
            "end.().output(\"Act.c\", \"Min. Activ drain/source extension = 0.23\")\n"
            "z.output(\"M#{n}.a\", \"Metal width\")\n"
            "g.output(\n \"#{base}_Offgrid\", \"on a drawing grid of 5 nm)\")\n")
    assert ihp_values(text, "Cnt.a", defaults) == {0.16}
    assert ihp_values(text, "Cnt.b", defaults) == {0.18}
    assert ihp_values(text, "Act.c", defaults) == {0.23}
    assert ihp_values(text, "M3.a", defaults) == set()
    assert ihp_values(text, "Cnt.x", defaults) == set()
    assert ihp_values(text, "metal1_drw_Offgrid", defaults) == {0.005}


@pytest.mark.parametrize("name", kits.names())
def test_every_role_is_mapped_or_marked_absent(name):
    kit = kits.load(name)
    assert set(kit.rules) | set(kit.absent) == set(kit.roles())
    assert not set(kit.rules) & set(kit.absent)
    for role in kit.absent:
        with pytest.raises(kits.KitError, match=f"no rule for role {re.escape(role)}: "):
            kit.rule(role)
        assert kit.nm_if(role) == 0
    with pytest.raises(kits.KitError, match="no rule for role poly.nothing"):
        kit.has("poly.nothing")


# deck variable of each layer role in rule_decks/layers_def.drc
SG13G2_LAYER_NAMES = {"diff": "activ_drw", "tap": "activ_drw", "poly": "gatpoly_drw", "contact": "cont_drw",
                      "p_implant": "psd_drw", "nwell": "nwell_drw", "via5": "topvia1_drw", "metal6": "topmetal1_drw",
                      "metal6.pin": "topmetal1_pin", "metal6.label": "topmetal1_text", "mim": "mim_drw",
                      "mim_contact": "vmim_drw", "boundary": "prboundary_drw"}


def test_sg13g2_layers_are_the_decks():
    text = kit_file(sg13g2.DECKS + "layers_def.drc")
    declared = {name: (int(layer), int(datatype))
                for name, layer, datatype in re.findall(r"^(\w+) = (?:get_polygons|labels)\((\d+), (\d+)\)", text, re.M)}
    kit = kits.load("sg13g2")
    for role, layer in kit.layers.items():
        name = SG13G2_LAYER_NAMES.get(role) or role.replace(".label", "_text").replace(".pin", "_pin")
        name = name if "_" in name else name + "_drw"
        assert declared.get(name) == layer, f"{role}: {layer} is not {name} of layers_def.drc"


def test_magic_reader_adds_the_base_rule():
    kit = kits.load("sky130")
    text = ' surround v2/m2 *m2,rm2 45 directional \\\n\t"Metal2 overlap of via2 < %d in one direction (via2.4a - via2.4)"\n'
    assert magic_values(text, kit, "via2.4a") == {0.085}
    assert magic_values(text, kit, "via2.4") == set()


def test_sg13g2_mim_capacitance_by_hand():
    # 1.5 fF/um2 on w l and 0.04 fF/um on the perimeter
    kit = kits.load("sg13g2")
    assert kit.mim_ff(2.775, 2.775) == pytest.approx(1.5 * 2.775 ** 2 + 0.04 * 4 * 2.775)
    # MIM.f asks 1.3 um2, so the smallest square is 1.145 um and not MIM.a's 1.14 um
    assert kit.smallest_mim_side_um() == 1.145
    assert kit.smallest_mim_ff() == pytest.approx(1.5 * 1.145 ** 2 + 0.16 * 1.145)
    assert kit.mim_side_um(12.0) == 2.775
    with pytest.raises(kits.KitError, match="below the smallest cap_cmim"):
        kit.mim_side_um(2.14)
    assert kit.mim_side_um(2.15) == 1.145


def test_sg13g2_mim_model_coefficients_are_the_kits():
    corners = kit_file("ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib")
    typical = re.search(r"\.LIB cap_typ\n(.*?)\.ENDL cap_typ", corners, re.S)[1]
    assert re.search(r"\.param cap_carea = 1\.5E-15\n", typical)
    model = kit_file("ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib")
    assert re.search(r"\.model cmim_core C \(.*CJ=cap_carea CJSW=40E-18\)", model)
    # w and l reach the capacitor in um (sf = 1e-6), so CJ is per um2 and CJSW per um
    assert re.search(r"C1 1 MINUS cmim_core l=l/sf w=w/sf", model) and ".param sf=1E-6" in model


def test_sg13g2_devices_are_the_models():
    kit = kits.load("sg13g2")
    fets = kit_file(kit.fet_source)
    caps = kit_file("ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib")
    for kind in ("nfet", "pfet"):
        header = re.search(r"\.subckt " + kit.device(kind) + r" d g s b\n\+ (.*)", fets)[1]
        assert re.search(r"\bwmin=0\.15e-6\b", header) and kit.fet_w_min_um == 0.15
    assert re.search(r"\.subckt cap_cmim PLUS MINUS", caps)
    assert kit.supply == 1.2


def test_mim_capacitance_by_hand(sky130):
    # 2 fF/um2 on (w + 0.15 um) (l + 0.15 um) at the nominal corner
    assert sky130.mim_ff(2.3, 2.3) == pytest.approx(2.0 * 2.45 * 2.45)
    assert sky130.smallest_mim_ff() == pytest.approx(2.645)
    assert sky130.mim_side_um(12.0) == 2.3
    with pytest.raises(kits.KitError, match="below the smallest"):
        sky130.mim_side_um(2.64)
    assert sky130.mim_side_um(2.646) == 1.0


def test_mim_model_coefficients_are_the_kits():
    text = kit_file("sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice")
    assert re.search(r"\.param sw_cap_mim_ca = \{2e-15\+corner_factor\*0\.0\}", text)
    assert re.search(r"\.param sw_cap_mim_dw = \{1\.5e-07\+corner_factor\*0\.0\}", text)


def test_narrowest_fet_is_the_models():
    kit = kits.load("sky130")
    text = kit_file(kit.fet_source)
    for kind in ("nfet", "pfet"):
        body = re.search(r"\.subckt\s+" + kit.device(kind) + r"\s.*?\.ends " + kit.device(kind), text, re.S)[0]
        widths = {float(value) * 1e6 for value in re.findall(r"(?<![a-z])wmin = ([0-9.eE+-]+)", body)}
        assert round(min(widths), 6) == kit.fet_w_min_um


def test_unknown_kit():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")


def test_unknown_rule_and_layer(sky130):
    with pytest.raises(kits.KitError):
        sky130.rule("poly.99")
    with pytest.raises(kits.KitError, match="no rule for role implant.gate_space"):
        sky130.rule("implant.gate_space")
    with pytest.raises(kits.KitError):
        sky130.layer("met9")


def test_device_models_exist_in_the_kit(sky130):
    fets = kit_file("sky130A/libs.tech/combined/continuous/models_fet.spice")
    caps = kit_file("sky130A/libs.tech/combined/continuous/models_capacitors.spice")
    for kind, text in (("nfet", fets), ("pfet", fets), ("mim", caps)):
        assert re.search(r"\.subckt\s+" + sky130.device(kind) + r"\s", text)


def cifin_growth(text, layer, sources):
    """Net growth in um of one layer of Magic's GDS input: its grow steps less its shrink steps."""
    block = re.search(r"^ *layer " + re.escape(layer) + r" " + re.escape(sources) + r" *\n(.*?)(?:\n\s*\n|\Z)",
                      text, re.M | re.S)
    assert block, f"no GDS input block for layer {layer} {sources}"
    steps = re.findall(r"^\s*(grow|shrink)\s+(\d+)\s*$", block[1], re.M)
    assert steps, f"the GDS input block of layer {layer} grows and shrinks nothing"
    return sum(int(n) * (1 if step == "grow" else -1) for step, n in steps) / 1000


def test_cifin_reader_nets_the_steps():
    text = (" layer via4 VIA4\n and-not EDGESEAL\n grow 5\n grow 105 \n shrink 105\n shrink 95\n grow 95\n\n"
            " layer m5 M5\n grow 7\n")
    assert cifin_growth(text, "via4", "VIA4") == pytest.approx(0.005)
    assert cifin_growth(text, "m5", "M5") == pytest.approx(0.007)
    with pytest.raises(AssertionError, match="no GDS input block"):
        cifin_growth(text, "via3", "VIA3")
    with pytest.raises(AssertionError, match="grows and shrinks nothing"):
        cifin_growth(" layer via3 VIA3\n and-not EDGESEAL\n\n", "via3", "VIA3")


def test_sg13g2_via4_margin_is_magics_reading():
    # MIM.i is checked by Magic alone, on Via4 as its GDS input grows it; the kit data must carry that growth
    kit = kits.load("sg13g2")
    margin = kit.read_margins["mim.down_via_space"]
    growth = cifin_growth(kit_file(margin.source), "via4", "VIA4")
    assert growth > 0 and margin.value == pytest.approx(growth)
    assert kit.rules["mim.down_via_space"].source.endswith("-drc.tech")
    assert kit.drawn_nm("mim.down_via_space") == 815


def test_drawn_spacing_rounds_the_margin_up_to_the_grid():
    from dataclasses import replace
    kit = kits.load("sg13g2")
    odd = replace(kit, read_margins={"mim.down_via_space": kits.Rule("grow", 0.003, "", "a margin of 3 nm")})
    assert odd.drawn_nm("mim.down_via_space") == 815
    assert replace(kit, read_margins={}).drawn_nm("mim.down_via_space") == 810
    sky130 = kits.load("sky130")
    assert sky130.drawn_nm("mim.down_via_space") == sky130.nm("mim.down_via_space")
