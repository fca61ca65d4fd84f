from pathlib import Path

import klayout.db as db
import pytest

from coincidencetiler.cli import main

CASES = Path(__file__).parent / "cases"


def run(tmp_path, capsys, *args):
    out = tmp_path / "build"
    code = main(["build", "--out", str(out), *args])
    return code, capsys.readouterr().err.strip(), out


@pytest.mark.parametrize("args, message", [
    (["--kit", "nokit", "--cell", "ct_pump_pair"], "unknown kit 'nokit'"),
    (["--kit", "sky130", "--cell", "ct_slice_x"], "unknown cell 'ct_slice_x'"),
    (["--kit", "sky130", "--cell", "ct_pump_pair", "--c", "2.6f"], "below the smallest sky130_fd_pr__cap_mim_m3_1"),
    (["--kit", "sky130", "--cell", "ct_mim_pair", "--c", "2.6f"], "below the smallest sky130_fd_pr__cap_mim_m3_1"),
    (["--kit", "sky130", "--cell", "ct_pump_pair", "--diode-w", "-1"], "diode_w must be positive, not -1"),
    (["--kit", "sky130", "--cell", "ct_pump_pair", "--switch-l", "0"], "switch_l must be positive, not 0"),
    (["--kit", "sky130", "--cell", "ct_pump_pair", "--c", "0"], "c_ff must be positive, not 0"),
    (["--kit", "sky130", "--cell", "ct_mim_pair", "--units", "0"], "units must be positive, not 0"),
    (["--kit", "sky130", "--cell", "ct_pump_pair", "--diode-w", "0.415"], "below the narrowest sky130_fd_pr__nfet_01v8"),
    (["--kit", "sky130", "--cell", "ct_pump_pair", "--diode-l", "0.14"], "below the shortest sky130_fd_pr__nfet_01v8"),
    (["--kit", "sky130", "--cell", "ct_pump_pair", "--diode-w", "1.002"], "off the 0.005 um grid"),
    (["--kit", "sky130", "--cell", "ct_pump_pair", "--c", "twelve"], "is not a number"),
    (["--kit", "sky130", "--cell", "ct_mim_pair", "--diode-w", "1"], "unknown parameter diode_w"),
    (["--kit", "sky130"], "required: --cell"),
    (["--kit", "sky130", "--cell", "ct_pump_pair", "--name", "pump pair"], "is not a cell name"),
])
def test_bad_input_stops_and_writes_nothing(tmp_path, capsys, args, message):
    code, err, out = run(tmp_path, capsys, *args)
    assert code != 0
    assert len(err.splitlines()) == 1 and err.startswith("coincidencetiler: error:")
    assert message in err
    assert not out.exists()


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "can't read the parameter file"),
    ("garbled.toml", "is not valid TOML"),
    ("empty.toml", "holds no parameter"),
    ("not_a_number.toml", "diode_w must be a number, not 'wide'"),
    ("unknown_parameter.toml", "unknown parameter gate_w"),
])
def test_bad_parameter_file_fails(tmp_path, capsys, case, message):
    code, err, out = run(tmp_path, capsys, "--kit", "sky130", "--cell", "ct_pump_pair", "--params", str(CASES / case))
    assert code != 0 and message in err and len(err.splitlines()) == 1
    assert not out.exists()


def test_smallest_mim_is_accepted(tmp_path, capsys):
    # 2 fF/um2 times (1 um + 0.15 um) squared is 2.645 fF
    code, err, out = run(tmp_path, capsys, "--kit", "sky130", "--cell", "ct_mim_pair", "--c", "2.65f")
    assert code == 0, err
    assert "w=1 l=1" in (out / "sky130" / "ct_mim_pair.spice").read_text()


def test_narrowest_fet_is_accepted(tmp_path, capsys):
    code, err, out = run(tmp_path, capsys, "--kit", "sky130", "--cell", "ct_pump_pair", "--switch-w", "0.42")
    assert code == 0, err
    assert "XSMR S_IN RST S_OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5" in (out / "sky130" / "ct_pump_pair.spice").read_text()


def test_build_writes_both_views(tmp_path, capsys):
    code, err, out = run(tmp_path, capsys, "--kit", "sky130", "--cell", "ct_pump_pair", "--params", str(CASES / "pump_pair.toml"))
    assert code == 0, err
    assert sorted(p.name for p in (out / "sky130").iterdir()) == ["ct_pump_pair.gds", "ct_pump_pair.spice"]
    netlist = (out / "sky130" / "ct_pump_pair.spice").read_text()
    assert "XSMD S_IN S_IN S_OUT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5" in netlist
    assert "XSMC S_OUT S_PHI sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01" in netlist


def test_option_overrides_file(tmp_path, capsys):
    code, err, out = run(tmp_path, capsys, "--kit", "sky130", "--cell", "ct_pump_pair",
                         "--params", str(CASES / "pump_pair.toml"), "--c", "0.012p", "--diode-w", "2u")
    assert code == 0, err
    netlist = (out / "sky130" / "ct_pump_pair.spice").read_text()
    assert "w=2 l=0.5" in netlist and "w=2.3 l=2.3" in netlist


def test_variant_takes_its_own_name(tmp_path, capsys):
    code, err, out = run(tmp_path, capsys, "--kit", "sky130", "--cell", "ct_mim_pair", "--name", "ct_mim_pair_one", "--units", "1")
    assert code == 0, err
    netlist = (out / "sky130" / "ct_mim_pair_one.spice").read_text()
    assert ".subckt ct_mim_pair_one S_TOP S_BOT R_TOP R_BOT" in netlist and ".ends ct_mim_pair_one" in netlist
    layout = db.Layout()
    layout.read(str(out / "sky130" / "ct_mim_pair_one.gds"))
    assert layout.top_cell().name == "ct_mim_pair_one"


def test_param_takes_the_parameters_unit_or_a_prefix(tmp_path, capsys):
    code, err, out = run(tmp_path, capsys, "--kit", "sg13g2", "--cell", "ct_pump_pair", "--param", "diode_w=1.5",
                         "--param", "switch_l=130n", "--param", "c_ff=0.02p")
    assert code == 0, err
    netlist = (out / "sg13g2" / "ct_pump_pair.spice").read_text()
    assert "XSMD S_IN S_IN S_OUT VSS sg13_lv_nmos w=1.5u l=0.5u" in netlist
    assert "XSMR S_IN RST S_OUT VSS sg13_lv_nmos w=1u l=0.13u" in netlist
    # 1.5 fF/um2 w l plus 0.04 fF/um on the perimeter gives 20 fF at 3.6 um
    assert "XSMC S_OUT S_PHI cap_cmim w=3.6u l=3.6u" in netlist


def test_param_overrides_option_and_file(tmp_path, capsys):
    code, err, out = run(tmp_path, capsys, "--kit", "sky130", "--cell", "ct_pump_pair", "--params", str(CASES / "pump_pair.toml"),
                         "--diode-w", "2u", "--param", "diode_w=2.5", "--param", "c_ff=12")
    assert code == 0, err
    netlist = (out / "sky130" / "ct_pump_pair.spice").read_text()
    assert "XSMD S_IN S_IN S_OUT VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5" in netlist and "w=2.3 l=2.3" in netlist


def test_smallest_sg13g2_sizes_are_accepted(tmp_path, capsys):
    code, err, out = run(tmp_path, capsys, "--kit", "sg13g2", "--cell", "ct_pump_pair", "--c", "2.15f",
                         "--diode-w", "0.3", "--diode-l", "0.13")
    assert code == 0, err
    netlist = (out / "sg13g2" / "ct_pump_pair.spice").read_text()
    assert "w=0.3u l=0.13u" in netlist and "cap_cmim w=1.145u l=1.145u" in netlist
