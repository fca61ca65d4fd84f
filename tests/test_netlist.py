import re

import pytest

from coincidencetiler import kits
from coincidencetiler.primitives import cell
from coincidencetiler.writers import spice

NFET, MIM = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__cap_mim_m3_1"


def number(text):
    """A size as written: a bare number in um (sky130) stays a float, one with a unit (sg13g2) stays text."""
    try:
        return float(text)
    except ValueError:
        return text


def parse(text):
    """{instance: (nets, model, {parameter: value})} and the port list of the one subcircuit."""
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    header = re.match(r"\.subckt (\S+) (.*)$", lines[0])
    assert header and lines[-1].startswith(".ends"), "the netlist is not one subcircuit"
    devices = {}
    for line in lines[1:-1]:
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        devices[plain[0]] = (tuple(plain[1:-1]), plain[-1], {k: number(v) for k, v in params.items()})
    return header[1], header[2].split(), devices


def test_pump_pair_devices(pump_pair):
    name, ports, devices = parse(spice.netlist(pump_pair))
    assert name == "ct_pump_pair"
    assert ports == ["S_IN", "S_OUT", "S_PHI", "R_IN", "R_OUT", "R_PHI", "RST", "VSS"]
    assert devices == {
        "XSMD": (("S_IN", "S_IN", "S_OUT", "VSS"), NFET, {"w": 1.0, "l": 0.5}),
        "XSMR": (("S_IN", "RST", "S_OUT", "VSS"), NFET, {"w": 1.0, "l": 0.5}),
        "XSMC": (("S_OUT", "S_PHI"), MIM, {"w": 2.3, "l": 2.3}),
        "XRMD": (("R_IN", "R_IN", "R_OUT", "VSS"), NFET, {"w": 1.0, "l": 0.5}),
        "XRMR": (("R_IN", "RST", "R_OUT", "VSS"), NFET, {"w": 1.0, "l": 0.5}),
        "XRMC": (("R_OUT", "R_PHI"), MIM, {"w": 2.3, "l": 2.3}),
    }


def test_pump_pair_netlist_follows_the_record(sky130):
    record = cell("ct_pump_pair").build(sky130, {"diode_w": 1.5, "switch_w": 0.84, "switch_l": 0.15, "c_ff": 20.0})
    _, _, devices = parse(spice.netlist(record))
    assert len(devices) == len(record.devices) == 6
    for device in record.devices:
        nets, model, params = devices[f"X{device.name}"]
        order = ("d", "g", "s", "b") if device.kind == "nfet" else ("top", "bottom")
        assert nets == tuple(device.nets[t] for t in order)
        assert params == {"w": device.params["w"], "l": device.params["l"]}
    assert devices["XSMR"][2] == {"w": 0.84, "l": 0.15}
    # 20 fF: 2 fF/um2 times (w + 0.15 um) squared
    assert devices["XSMC"][2] == {"w": 3.01, "l": 3.01}


def test_mim_pair_devices(mim_pair):
    name, ports, devices = parse(spice.netlist(mim_pair))
    assert (name, ports) == ("ct_mim_pair", ["S_TOP", "S_BOT", "R_TOP", "R_BOT"])
    unit = {"w": 2.3, "l": 2.3}
    assert devices == {
        "XSC0": (("S_TOP", "S_BOT"), MIM, unit), "XSC1": (("S_TOP", "S_BOT"), MIM, unit),
        "XRC0": (("R_TOP", "R_BOT"), MIM, unit), "XRC1": (("R_TOP", "R_BOT"), MIM, unit),
    }


def test_mim_pair_repeats_units(sky130):
    _, _, devices = parse(spice.netlist(cell("ct_mim_pair").build(sky130, {"units": 3})))
    assert sorted(devices) == ["XRC0", "XRC1", "XRC2", "XSC0", "XSC1", "XSC2"]
    assert not any("m" in params for _, _, params in devices.values())


def test_sg13g2_pump_pair_devices():
    kit = kits.load("sg13g2")
    _, ports, devices = parse(spice.netlist(cell("ct_pump_pair").build(kit)))
    assert ports == ["S_IN", "S_OUT", "S_PHI", "R_IN", "R_OUT", "R_PHI", "RST", "VSS"]
    nmos, cmim = {"w": "1u", "l": "0.5u"}, {"w": "2.775u", "l": "2.775u"}
    assert devices == {
        "XSMD": (("S_IN", "S_IN", "S_OUT", "VSS"), "sg13_lv_nmos", nmos),
        "XSMR": (("S_IN", "RST", "S_OUT", "VSS"), "sg13_lv_nmos", nmos),
        "XSMC": (("S_OUT", "S_PHI"), "cap_cmim", cmim),
        "XRMD": (("R_IN", "R_IN", "R_OUT", "VSS"), "sg13_lv_nmos", nmos),
        "XRMR": (("R_IN", "RST", "R_OUT", "VSS"), "sg13_lv_nmos", nmos),
        "XRMC": (("R_OUT", "R_PHI"), "cap_cmim", cmim),
    }


@pytest.mark.parametrize("name, given", [("ct_pump_pair", {"diode_w": 1.005, "switch_l": 0.135, "c_ff": 16.02}),
                                         ("ct_mim_pair", {"units": 3, "c_ff": 25.93}),
                                         ("ct_pfet_pair", {"w": 0.3, "l": 0.13})])
def test_sg13g2_netlist_follows_the_record(name, given):
    kit = kits.load("sg13g2")
    record = cell(name).build(kit, given)
    _, ports, devices = parse(spice.netlist(record))
    assert ports == record.ports and len(devices) == len(record.devices)
    models = {"nfet": "sg13_lv_nmos", "pfet": "sg13_lv_pmos", "mim": "cap_cmim"}
    for device in record.devices:
        nets, model, params = devices[f"X{device.name}"]
        order = ("top", "bottom") if device.kind == "mim" else ("d", "g", "s", "b")
        assert nets == tuple(device.nets[t] for t in order) and model == models[device.kind]
        assert params == {"w": f"{device.params['w']:g}u", "l": f"{device.params['l']:g}u"}


def test_sg13g2_sizes_by_hand():
    kit = kits.load("sg13g2")
    _, _, devices = parse(spice.netlist(cell("ct_pump_pair").build(kit, {"diode_w": 1.005, "c_ff": 16.02})))
    assert devices["XSMD"][2] == {"w": "1.005u", "l": "0.5u"}
    # 1.5 fF/um2 times 3.215 um squared plus 0.04 fF/um times 4 times 3.215 um is 16.02 fF
    assert devices["XSMC"][2] == {"w": "3.215u", "l": "3.215u"}
    _, _, pfets = parse(spice.netlist(cell("ct_pfet_pair").build(kit)))
    assert pfets == {"XSMP": (("S_D", "S_G", "S_S", "B"), "sg13_lv_pmos", {"w": "1u", "l": "0.5u"}),
                     "XRMP": (("R_D", "R_G", "R_S", "B"), "sg13_lv_pmos", {"w": "1u", "l": "0.5u"})}
