import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from coincidencetiler import kits
from coincidencetiler.cli import main
from coincidencetiler.model import errors, point
from coincidencetiler.model.errors import ModelError
from coincidencetiler.model.pump import Diode, Pump, run

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def flat_diode(drop=0.3):
    """A diode whose drop barely moves with current, near the ideal diode of the textbook pump."""
    return Diode(1.0, (1e-12, 1e-3), (0.0, 5.0), ((drop - 0.01, drop - 0.01), (drop + 0.01, drop + 0.01)))


def small_pump(**changes):
    base = dict(stages=2, c=10e-15, cout=10e-15, cs=0.0, cs_out=0.0, vdd=1.0, f=200e6, diode=flat_diode(),
                start="held")
    base.update(changes)
    return Pump(**base)


# crossing and the three error scenarios

def test_crossing_by_hand():
    # 20 ns ln(2.1 / 0.6)
    assert errors.crossing(1.8, 2.4, 0.3, 20e-9) == pytest.approx(25.0553e-9, rel=1e-5)


def test_tau_mismatch_by_hand():
    # 1 ns ln(1 - 1.2 / 2.4)
    assert errors.tau_mismatch(1.2, 2.4, 1e-9) == pytest.approx(-0.693147e-9, rel=1e-5)
    assert errors.tau_mismatch(1.2, 2.4, 1e-9) == pytest.approx(
        errors.time_difference(1.2, (2.4, 0.0, 20e-9), (2.4, 0.0, 21e-9)), rel=1e-9)


def test_asymptote_mismatch_by_hand():
    # 20 ns ln(0.5 * 2.41 / 1.21)
    assert errors.asymptote_mismatch(1.2, 2.4, 0.01, 20e-9) == pytest.approx(-0.0828159e-9, rel=1e-5)
    assert errors.asymptote_mismatch(1.2, 2.4, 0.01, 20e-9) == pytest.approx(
        errors.time_difference(1.2, (2.41, 0.0, 20e-9), (2.4, 0.0, 20e-9)), rel=1e-9)


def test_start_mismatch_by_hand():
    # 20 ns ln(1 - 0.01 / 2.1)
    assert errors.start_mismatch(2.4, 0.3, 0.01, 20e-9) == pytest.approx(-0.0954656e-9, rel=1e-5)
    assert errors.start_mismatch(2.4, 0.3, 0.01, 20e-9) == pytest.approx(
        errors.time_difference(1.2, (2.4, 0.31, 20e-9), (2.4, 0.3, 20e-9)), rel=1e-9)


def test_scenarios_just_past_their_limits():
    assert errors.tau_mismatch(1.2, 1.2 + 1e-6, 1e-9) < 0
    with pytest.raises(ModelError):
        errors.tau_mismatch(1.2, 1.2, 1e-9)
    assert errors.asymptote_mismatch(1.2, 2.4, -1.2 + 1e-6, 20e-9) > 0
    with pytest.raises(ModelError):
        errors.asymptote_mismatch(1.2, 2.4, -1.2, 20e-9)
    with pytest.raises(ModelError):
        errors.asymptote_mismatch(1.2, 1.2, 0.01, 20e-9)
    assert errors.start_mismatch(2.4, 0.3, 2.1 - 1e-6, 20e-9) < 0
    with pytest.raises(ModelError):
        errors.start_mismatch(2.4, 0.3, 2.1, 20e-9)
    with pytest.raises(ValueError):
        errors.crossing(1.8, 1.8, 0.3, 20e-9)


def test_gain_and_referral_by_hand():
    # held: -tau / (V_S - VDD); from vss: -tau VDD / ((V_S - VDD) V_S)
    assert errors.gain(1.2, 2.4, 0.3, 20e-9, "held") == pytest.approx(-16.6667e-9, rel=1e-5)
    assert errors.gain(1.2, 2.4, 0.0, 20e-9, "vss") == pytest.approx(-8.33333e-9, rel=1e-5)
    delta_t = errors.asymptote_mismatch(1.2, 2.4, 0.01, 20e-9)
    assert errors.referred(delta_t, errors.gain(1.2, 2.4, 0.0, 20e-9, "vss")) == pytest.approx(-9.94e-3, rel=2e-3)
    with pytest.raises(ModelError):
        errors.referred(1e-12, 0.0)
    with pytest.raises(ModelError):
        errors.gain(1.2, 2.4, 0.3, 20e-9, "nokit")


# step model

def test_step_and_asymptote_by_hand():
    pump = small_pump(cs=5e-15)
    assert pump.step == pytest.approx(1.0 * 10 / 15)
    # 0.2 + 2 * 0.6667 - 3 * 0.3
    assert pump.asymptote(0.2, 1e-9) == pytest.approx(0.63333, abs=0.02)
    # N / (f (C + Cs)) times Cout
    assert pump.tau == pytest.approx(2 / (200e6 * 15e-15) * 10e-15, rel=1e-9)
    # that asymptote is below VDD, so the ramp never crosses; without cs it is 0.2 + 2 * 1 - 3 * 0.3 = 1.3 V
    with pytest.raises(ModelError):
        pump.first_order(0.2)
    v_s, tau = small_pump().first_order(0.2)
    assert v_s == pytest.approx(1.3, abs=0.02) and tau == small_pump().tau


def test_step_model_settles_at_the_asymptote():
    pump = small_pump(vdd=1.0)
    result = run(pump, 0.5, 2e-6)
    # 0.5 + 2 * 1.0 - 3 * 0.3, with drops within 10 mV of 0.3 V
    assert result.ramp[-1] == pytest.approx(1.6, abs=0.04)
    assert result.crossing is not None and 0 < result.crossing < 2e-6


def test_clock_charge_without_transfer_by_hand():
    # no diode conducts, and each of the ten edges raises one phase, which draws C (VDD - step) from its driver,
    # 10 fF * (1 - 2/3) V
    pump = small_pump(cs=5e-15, diode=flat_diode(10.0))
    result = run(pump, 0.5, 10 * 2.5e-9 - 1e-12)
    assert result.clock_charge == pytest.approx(10 * 10e-15 / 3, rel=1e-6)
    assert result.input_charge == 0.0
    # with two fifths of cs to vss, two fifths of that charge is lost
    coupled = small_pump(cs=5e-15, cs_to_vss=2e-15, diode=flat_diode(10.0))
    assert run(coupled, 0.5, 10 * 2.5e-9 - 1e-12).clock_charge == pytest.approx(0.4 * 10 * 10e-15 / 3, rel=1e-6)
    with pytest.raises(ModelError):
        small_pump(cs=5e-15, cs_to_vss=6e-15)


def test_hold_capacitor_droops_by_its_charge():
    pump = small_pump()
    result = run(pump, 0.5, 200e-9, hold=100e-15)
    assert result.held == pytest.approx(0.5 - result.input_charge / 100e-15, rel=1e-9)
    with pytest.raises(ModelError):
        run(pump, 0.5, 200e-9, hold=0.0)


def test_diode_table_inverse_and_bad_tables():
    diode = Diode(2.0, (1e-7, 1e-6, 1e-5), (0.0, 1.0), ((0.2, 0.3), (0.3, 0.4), (0.45, 0.55)))
    for current in (2e-7, 5e-6, 1.5e-5):
        assert diode.current(diode.drop(current, 0.5), 0.5) == pytest.approx(current, rel=1e-9)
    assert diode.drop(2e-6, 0.0) == pytest.approx(0.3)
    with pytest.raises(ModelError):
        Diode(2.0, (1e-6, 1e-7), (0.0, 1.0), ((0.2, 0.3), (0.3, 0.4)))
    with pytest.raises(ModelError):
        Diode(2.0, (1e-7, 1e-6), (0.0, 1.0), ((0.2, 0.3),))
    with pytest.raises(ModelError):
        Diode(2.0, (1e-7, 1e-6), (0.0, 1.0), ((0.3, 0.3), (0.2, 0.4))).current(0.25, 0.0)


def test_pump_refuses_bad_values():
    for change in ({"stages": 0}, {"c": 0.0}, {"cs": -1e-15}, {"start": "nokit"}):
        with pytest.raises(ModelError):
            small_pump(**change)


# operating point

def test_extreme_in_both_orders():
    assert point.extreme([1.0, -3.0, 2.0], abs) == -3.0
    assert point.extreme([2.0, -3.0, 1.0][::-1], abs) == -3.0
    assert point.extreme([4.0, 5.0], lambda v: v, largest=False) == 4.0
    assert point.extreme([5.0, 4.0], lambda v: v, largest=False) == 4.0
    with pytest.raises(ModelError):
        point.extreme([], abs)
    with pytest.raises(ModelError):
        point.extreme([1.0, float("nan")], lambda v: v)


def test_device_data_missing_or_garbled(tmp_path, monkeypatch):
    monkeypatch.setattr(point, "DATA", tmp_path)
    with pytest.raises(ModelError, match="can't read"):
        point.data("sky130")
    (tmp_path / "sky130.toml").write_text((CASES / "garbled.toml").read_text())
    with pytest.raises(ModelError, match="not valid TOML"):
        point.data("sky130")
    with pytest.raises(ModelError, match="no \\[node_cap\\]"):
        point.section({}, "node_cap")


def test_parasitic_from_the_two_shares():
    # 48 fF / 0.6 = 80 fF in all, 8 fF of it to vss and 0.9 * 80 - 48 = 24 fF to the two neighbours
    to_vss, neighbours = point.shares(48e-15, 0.6, 0.9)
    assert to_vss == pytest.approx(8e-15) and neighbours == pytest.approx(24e-15)
    choice = point.CHOICES["sg13g2"]
    # blocking: 64 fF in all, 0.8 * 64 - 48 = 3.2 fF to the two neighbours, which count twice: 8 + 6.4 fF
    assert point.parasitic(choice, {"on_held": 0.6, "on_moved": 0.9, "off_held": 0.75, "off_moved": 0.8}) == \
        pytest.approx((14.4e-15, 8e-15))
    with pytest.raises(ModelError):
        point.parasitic(choice, {"on_held": 0.9, "on_moved": 0.6, "off_held": 0.75, "off_moved": 0.8})
    with pytest.raises(ModelError):
        point.parasitic(choice, {"on_held": 0.6, "on_moved": 0.9, "off_held": 0.9, "off_moved": 0.6})
    with pytest.raises(ModelError):
        point.shares(48e-15, 0.0, 0.9)


def test_model_command_refuses_bad_input(capsys):
    assert main(["model", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert main(["model", "--kit", "sky130", "--param", "stage=2"]) == 2
    assert main(["model", "--kit", "sky130", "--param", "hold=lots"]) == 2


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_model_table_of_each_kit(kit):
    text, rows = point.table(kit)
    figures = {row["figure"] for row in rows}
    for name in ("decision time, lowest level, ss_cold", "least time gain inside a clock step",
                 "pump offset sigma, worst level, tt", "energy per conversion",
                 "slice area, pumps, hold and filter capacitors",
                 "chance that both arrays meet DNL and INL", "hold droop at the crossing, tt"):
        assert name in figures
    assert all(math.isfinite(row["value"]) for row in rows)
    assert "ngspice" in text


# bench scripts

def test_ramp_fit_prints_the_fit(tmp_path):
    import numpy as np
    t = np.arange(0, 100e-9, 50e-12)
    v = 2.4 + (0.3 - 2.4) * np.exp(-np.maximum(t - 2e-9, 0) / 20e-9)
    (tmp_path / "ramp.txt").write_text("".join(f" {a:.8e}  {b:.8e} \n" for a, b in zip(t, v)))
    done = ramp_fit(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["vs_fit"]) == pytest.approx(2.4, rel=1e-3)
    assert float(printed["tau_fit_ns"]) == pytest.approx(20.0, rel=1e-3)
    # the crossing at 27.06 ns falls in the half period from 27 ns, whose steepest point is its start:
    # 2.1 V / 20 ns * exp(-25 / 20) = 0.03008 mV/ps
    assert float(printed["steepest_mv_ps"]) == pytest.approx(0.03008, rel=2e-3)


def ramp_fit(folder, **env):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ramp_fit.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8",
                               "SIGNOFF_F_VTC": "200000000.0", **env})


def test_ramp_fit_fails_without_its_file_or_supply(tmp_path):
    done = ramp_fit(tmp_path)
    assert done.returncode != 0
    assert "ramp.txt" in done.stderr
    done = ramp_fit(tmp_path, SIGNOFF_VDD="")
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr


def bench_script(name):
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_data_reads_stress_and_lines(tmp_path):
    data = bench_script("model_data")
    # time, ramp, time, reference ramp, then time and node 1 to node 3
    rows = ["0 0.3 0 0.3 0 0.3 0 0.3 0 0.3", "1 0.5 1 0.5 1 1.2 1 0.4 1 1.9", "2 0.9 2 0.9 2 0.2 2 1.4 2 0.6"]
    path = tmp_path / "ramp.txt"
    path.write_text("\n".join(rows) + "\n")
    node_peak, reverse = data.stress(path)
    assert node_peak == pytest.approx(1.9)
    # node 3 at 1.9 V above node 2 at 0.4 V, and node 2 at 1.4 V above node 1 at 0.2 V
    assert reverse == pytest.approx(1.5)
    match = data.LINE.match("diode_spread tt idiode=2u vsource=1.0: von_default_mv=447.05, von_stage_mv=375.26")
    assert match[2] == "tt" and data.figures(match[5])["von_stage_mv"] == "375.26"
    assert data.LINE.match("diode_spread: nothing") is None


def test_body_on_source_takes_the_lowest_source_column():
    table = {"currents": [1e-7, 1e-6], "sources": [0.25, 1.0], "drops": [[0.2, 0.3], [0.3, 0.4]]}
    on_vss = point.diode(table, 2.0, 1.0)
    on_source = point.diode(table, 2.0, 1.0, "source")
    assert on_vss.drop(1e-6, 1.0) == pytest.approx(0.4)
    assert on_source.drop(1e-6, 1.0) == pytest.approx(0.3)
    with pytest.raises(ModelError):
        point.diode(table, 2.0, 1.0, "nokit")
    assert main(["model", "--kit", "sky130", "--param", "body=nokit"]) == 2


def test_output_filter_by_hand():
    pump = small_pump(filter_r=100e3, filter_c=10e-15)
    # 100 kohm times 10 fF in series with 10 fF
    assert pump.filter_tau == pytest.approx(0.5e-9)
    plain, filtered = run(small_pump(), 0.5, 100e-9), run(pump, 0.5, 100e-9)
    assert filtered.crossing > plain.crossing
    assert filtered.steepest_in_step < plain.steepest_in_step / 2
    with pytest.raises(ModelError):
        small_pump(filter_r=100e3)


def test_measured_stage_is_the_drawn_variant():
    text = (ROOT / "Makefile").read_text()
    deck = (ROOT / "benches" / "pump_ramp.sp").read_text()
    stages = sum(1 for x in deck.splitlines() if x.startswith("Xp") and x.endswith("ct_pump_pair_stage"))
    for kit, drawn in point.DRAWN.items():
        w, l, c = drawn.diode_w, drawn.diode_l, drawn.c
        line = next(x for x in text.splitlines() if x.startswith(f"VARIANT_{kit}_ct_pump_pair_stage ="))
        assert f"--diode-w {w:g}u --diode-l {l:g}u" in line and f"--c {c * 1e15:g}f" in line
        output = next(x for x in text.splitlines() if x.startswith(f"VARIANT_{kit}_ct_pump_pair_output ="))
        choice = point.DRAWN[kit]
        assert (choice.diode_w, choice.diode_l, choice.c, choice.stages) == (w, l, c, stages)
        assert f"--c {choice.cout * 1e15:g}f" in output


def test_drawn_pump_is_told_apart():
    drawn = point.DRAWN["sg13g2"]
    assert point.drawn_pump(drawn)
    assert point.drawn_pump(replace(drawn, hold=2e-12))
    assert not point.drawn_pump(replace(drawn, stages=7))
    assert not point.drawn_pump(replace(drawn, body="source"))
    measured = point.data("sg13g2")
    chosen = point.CHOICES["sg13g2"]
    assert point.simulation(drawn, measured)[0] == ""
    assert point.simulation(chosen, measured)[0] == "point_"
    assert point.simulation(replace(chosen, hold=2e-12), measured)[0] == "point_"
    assert point.simulation(replace(chosen, filter_r=60e3), measured)[0] is None
    assert point.simulation(point.CHOICES["sky130"], point.data("sky130"))[0] is None


def pending_misses():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0] for row in rows if row.startswith("coincidencetiler:miss:")}


def held_or_listed(case, failures):
    """A case that fails must stand in signoff/pending as a miss, and one that passes must not."""
    listed = f"coincidencetiler:miss:{case}" in pending_misses()
    assert listed == bool(failures), (f"{case} is listed in signoff/pending but passes" if listed else
                                      f"{case} fails and is not listed in signoff/pending: {failures}")


def ratio_misses(pairs, low, high):
    """Inputs at which the model's figure over ngspice's falls outside low to high."""
    return [f"vin {vin}: {ours / theirs:.2f} times" for vin, ours, theirs in pairs if not low <= ours / theirs <= high]


@pytest.fixture(scope="module")
def fitted():
    return {kit: point.fits(kit) for kit in ("sky130", "sg13g2")}


def fit_misses(fits, source):
    """V_S and tau of a model's first-order ramp further than 10 % from ngspice's fit."""
    failures = []
    for f in fits:
        for k, name in enumerate(("V_S", "tau")):
            off = f[source][k] / f["ngspice"][k] - 1
            if abs(off) > 0.10:
                failures.append(f"{name} at vin {f['vin']} off by {off:+.0%}")
    return failures


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_step_model_against_ngspice_ramps(fitted, kit):
    # the first-order fits of the step model and of ngspice over the same 80 ns at tt, and the crossings on the
    # same or the neighbouring clock step, since a crossing moves in whole steps
    failures = fit_misses(fitted[kit], "steps")
    for f in fitted[kit]:
        if abs(f["steps"][2] - f["ngspice"][2]) > 1 / point.F_VTC:
            failures.append(f"crossing at vin {f['vin']} off by {(f['steps'][2] - f['ngspice'][2]) * 1e9:+.1f} ns")
    held_or_listed(f"{kit}_step_model_ramp", failures)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_first_order_formula_against_ngspice_ramps(fitted, kit):
    held_or_listed(f"{kit}_first_order_formula", fit_misses(fitted[kit], "formula"))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_step_model_clock_energy_against_ngspice(fitted, kit):
    # clock energy of both pumps to ngspice's crossing against the charge that its phases give at vdd, within 25 %
    pairs = [(f["vin"], f["steps"][3], f["ngspice"][3]) for f in fitted[kit]]
    held_or_listed(f"{kit}_clock_energy", ratio_misses(pairs, 0.8, 1.25))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_unfiltered_time_gain_against_ngspice(kit):
    # least time gain of the drawn pump without a filter at tt, within a factor of 2 of ngspice's
    drawn = point.DRAWN[kit]
    model = replace(point.pump(drawn, "tt"), filter_r=0.0, filter_c=0.0)
    pairs = [(vin, abs(point.convert(drawn, model, vin).least_gain) * 1e9, spice)
             for vin, spice in point.spice_gains(point.data(kit), "tt")]
    held_or_listed(f"{kit}_unfiltered_time_gain", ratio_misses(pairs, 0.5, 2))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_pump_offset_against_ngspice(kit):
    # the model's pump offset of the drawn cells at both ends of the range, within 25 % of 40 ngspice seeds
    drawn = point.DRAWN[kit]
    model = point.pump(drawn, "tt")
    measured = point.data(kit)
    spice = measured["pump_offset"]
    pairs = []
    for end in ("low", "high"):
        vin = spice[f"{end}_vin"]
        ours = point.pump_sigma(drawn, measured, model, point.first_order(model, vin)) * 1e3
        pairs.append((vin, ours, spice[f"{end}_sigma_mv"]))
    held_or_listed(f"{kit}_pump_offset", ratio_misses(pairs, 0.8, 1.25))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_corners_are_the_specification_s(kit):
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / f"{kit}.limits.toml").read_text())
    names = {"low": "low", "high": "high", "bcs": "low", "wcs": "high"}
    corners = {c["name"]: c for c in limits["corner"]}
    assert set(corners) == set(point.CORNERS)
    for name, corner in corners.items():
        assert point.CORNER_VDD[kit][name] == corner["vdd"]
        assert point.CORNER_CAP[name] == names.get(corner.get("cap"), "typical")


def test_mim_corners_read_back_from_the_kits():
    import re
    root = Path(os.environ["PDK_ROOT"])
    folder = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    for name, corner in (("low", "low"), ("nom", "typical"), ("high", "high")):
        text = (folder / f"parameters_cap_{name}.spice").read_text()
        ca = re.search(r"sw_cap_mim_ca = \{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}", text)
        dw = re.search(r"sw_cap_mim_dw = \{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}", text)
        area, edge, _ = point.MIM_CORNERS["sky130"][corner]
        assert area == pytest.approx((float(ca[1]) + float(ca[2])) * 1e15, abs=1e-9)
        assert edge == pytest.approx((float(dw[1]) + float(dw[2])) * 1e6, abs=1e-9)
    text = (root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib").read_text()
    for name, corner in (("cap_bcs", "low"), ("cap_typ", "typical"), ("cap_wcs", "high")):
        block = re.search(rf"\.LIB {name}\n(.*?)\.ENDL", text, re.S)[1]
        carea = re.search(r"cap_carea\s*=\s*(?:([0-9.]+)\*)?([0-9.eE+-]+)", block)
        cpara = re.search(r"cap_cpara\s*=\s*([0-9.]+)", block)
        area, _, perimeter = point.MIM_CORNERS["sg13g2"][corner]
        assert area == pytest.approx(float(carea[1] or 1) * float(carea[2]) * 1e15)
        assert perimeter == pytest.approx(kits.load("sg13g2").mim_perimeter_ff_um * float(cpara[1]))
