import re

from coincidencetiler.primitives import cell
from coincidencetiler.writers import spice

NFET, MIM = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__cap_mim_m3_1"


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
        devices[plain[0]] = (tuple(plain[1:-1]), plain[-1], {k: float(v) for k, v in params.items()})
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
