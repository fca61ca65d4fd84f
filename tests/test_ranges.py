import re
import tomllib
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from coincidencetiler import kits
from coincidencetiler.cli import main, parser, given
from coincidencetiler.primitives import CELLS, cell
from coincidencetiler.record import Wire
from coincidencetiler.writers import gds
from test_mirror import differences

ROOT = Path(__file__).parent.parent


KITS = ("sky130", "sg13g2")


def variants(kit):
    """Every variant that the Makefile builds for a kit, as {name: build arguments}."""
    text = (ROOT / "Makefile").read_text()
    found = dict(re.findall(r"^VARIANT_" + kit + r"_(\w+) = (.+)$", text, re.M))
    assert found, f"the Makefile defines no variant for {kit}"
    return found


def every_cell(kit):
    return {**{name: f"--cell {name}" for name in CELLS}, **variants(kit)}


def build(kit, arguments):
    args = parser().parse_args(["build", "--kit", kit.name, *arguments.split()])
    return cell(args.cell).build(kit, given(args))


@pytest.mark.parametrize("kit, name", [(kit, name) for kit in KITS for name in sorted(every_cell(kit))])
def test_cell_is_on_grid_and_mirrored(kit, name):
    record = build(kits.load(kit), every_cell(kit)[name])
    assert gds.off_grid(record) is None
    assert differences(record) == []


@pytest.mark.parametrize("kit", KITS)
def test_every_variant_is_signed_off_and_committed(kit):
    config = tomllib.loads((ROOT / "signoff" / f"{kit}.toml").read_text())
    listed = set(config["library"]["cells"])
    assert listed == set(every_cell(kit))
    for name in listed:
        assert (ROOT / "views" / kit / f"{name}.spice").is_file(), f"{name} has no committed netlist"


def test_makefile_builds_every_cell_on_both_kits():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    assert re.search(r"^KITS \?= sky130 sg13g2$", text, re.M)
    for kit in KITS:
        listed = re.search(r"^CELLS_" + kit + r" \?= (.+)$", text, re.M)[1].split()
        assert sorted(listed) == sorted(CELLS)
        built = " ".join(re.findall(r"^VARIANTS_" + kit + r" \+?= (.+)$", text, re.M)).split()
        assert sorted(built) == sorted(variants(kit))


def test_off_grid_wire_stops_the_writer(pump_pair):
    wire = next(w for w in pump_pair.wires if w.layer == "metal4")
    on_grid = replace(pump_pair, wires=pump_pair.wires + [Wire(wire.net, "metal4", wire.box.moved(5, 0))])
    assert gds.off_grid(on_grid) is None
    off = replace(pump_pair, wires=pump_pair.wires + [Wire(wire.net, "metal4", wire.box.moved(1, 0))])
    message = gds.off_grid(off)
    assert message.startswith("ct_pump_pair: metal4 box ") and "off the 5 nm grid of kit sky130" in message
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        gds.layout(off)


def test_off_grid_pin_is_found(mim_pair):
    pin = mim_pair.pins[0]
    off = replace(mim_pair, pins=[replace(pin, box=pin.box.moved(0, 3))] + mim_pair.pins[1:])
    assert "pin S_TOP" in gds.off_grid(off)


@pytest.mark.parametrize("side", [1.215, 3.245])
def test_pump_capacitor_of_an_odd_side_lands_on_grid(sky130, side):
    # the side is an odd multiple of 5 nm, so half of it is not on the grid
    c_ff = sky130.mim_ff(side, side)
    record = cell("ct_pump_pair").build(sky130, {"c_ff": c_ff})
    assert next(d for d in record.devices if d.name == "SMC").params["w"] == side
    assert gds.off_grid(record) is None


def test_wide_plates_join_in_one_met4_sheet(sky130):
    # plates over 3 um wide, joined at their full width, so no narrow met4 meets a wide plate
    record = build(sky130, variants("sky130")["ct_mim_pair_r1"])
    top = db.Region()
    for layer, box in gds.shapes(record):
        if layer == "metal4" and box.x1 <= 0:
            top.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    top.merge()
    assert top.count() == 1 and top.is_box()
    plate = next(box for layer, box in gds.shapes(record) if layer == "mim" and box.x1 <= 0)
    assert top.bbox().width() == plate.width > 3000


@pytest.mark.parametrize("args, message", [
    (["--cell", "ct_pump_pair", "--diode-w", "10.005"], "diode_w must be at most 10 um, not 10.005 um"),
    (["--cell", "ct_pump_pair", "--diode-l", "4.005"], "diode_l must be at most 4 um, not 4.005 um"),
    (["--cell", "ct_pump_pair", "--switch-w", "10.005"], "switch_w must be at most 10 um"),
    (["--cell", "ct_pump_pair", "--switch-l", "4.005"], "switch_l must be at most 4 um"),
    (["--cell", "ct_pump_pair", "--c", "200.01f"], "c_ff must be at most 200 fF, not 200.01 fF"),
    (["--cell", "ct_mim_pair", "--c", "200.01f"], "c_ff must be at most 200 fF"),
    (["--cell", "ct_mim_pair", "--units", "33"], "units must be at most 32, not 33"),
])
def test_just_past_the_upper_end_stops(tmp_path, capsys, args, message):
    out = tmp_path / "build"
    code = main(["build", "--out", str(out), "--kit", "sky130", *args])
    err = capsys.readouterr().err.strip()
    assert code != 0 and len(err.splitlines()) == 1 and message in err
    assert not out.exists()


@pytest.mark.parametrize("kit", KITS)
def test_upper_ends_are_accepted(kit):
    pump = build(kits.load(kit), variants(kit)["ct_pump_pair_largest"])
    assert {d.params["w"] for d in pump.devices if d.kind == "nfet"} == {10.0}
    mim = build(kits.load(kit), variants(kit)["ct_mim_pair_largest"])
    assert len(mim.devices) == 64
    pfet = build(kits.load(kit), variants(kit)["ct_pfet_pair_largest"])
    assert [d.params for d in pfet.devices] == [{"w": 10.0, "l": 4.0}] * 2
