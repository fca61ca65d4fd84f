import os
import re
from pathlib import Path

import pytest

from coincidencetiler import kits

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


@pytest.mark.parametrize("rule", kits.load("sky130").rules.values(), ids=lambda rule: rule.name)
def test_rule_is_the_kits(rule):
    kit = kits.load("sky130")
    text = kit_file(rule.source)
    if rule.source.endswith(".tech"):
        values = magic_values(text, kit, rule.name)
    else:
        values = klayout_values(text, rule.name)
    assert values, f"{rule.name} is not in {rule.source}"
    assert any(abs(value - rule.value) < 1e-6 for value in values), f"{rule.name}: {rule.value} not among {sorted(values)}"


def test_magic_reader_adds_the_base_rule():
    kit = kits.load("sky130")
    text = ' surround v2/m2 *m2,rm2 45 directional \\\n\t"Metal2 overlap of via2 < %d in one direction (via2.4a - via2.4)"\n'
    assert magic_values(text, kit, "via2.4a") == {0.085}
    assert magic_values(text, kit, "via2.4") == set()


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
