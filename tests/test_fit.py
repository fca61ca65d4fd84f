import math
from pathlib import Path

import numpy as np
import pytest

from coincidencetiler.model.fit import RampError, crossing_time, fit_ramp, read_ramp

CASES = Path(__file__).parent / "cases"
V_S, V_0, TAU, T_START = 2.4, 0.3, 20e-9, 2e-9


def ramp(t, v_s=V_S, v_0=V_0, tau=TAU, t_start=T_START):
    return v_s + (v_0 - v_s) * np.exp(-np.maximum(t - t_start, 0) / tau)


def staircase(t, t_start=T_START, period=5e-9, step=0.04, droop=0.01):
    phase = np.mod(t - t_start, period) / period
    return step * (0.5 - phase) + droop * np.where(phase < 0.5, 0.5, -0.5)


def wrdata(path, time, vectors, names=False, singlescale=False):
    rows = []
    if names:
        header = ["time"] if singlescale else []
        for name in vectors:
            header += [name] if singlescale else ["time", name]
        rows.append("".join(f" {name:<15}" for name in header))
    for k, t in enumerate(time):
        columns = [t] if singlescale else []
        for v in vectors.values():
            columns += [v[k]] if singlescale else [t, v[k]]
        rows.append("".join(f" {x:.8e} " for x in columns))
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def time():
    return np.arange(6001) * 10e-12


def test_crossing_time_by_hand():
    # 20 ns * ln(2.1 / 0.6) = 20 ns * 1.252763
    assert crossing_time(2.4, 0.3, 20e-9, 1.8) == pytest.approx(25.05526e-9, rel=1e-6)
    assert crossing_time(2.4, 0.3, 20e-9, 1.8, t_start=2e-9) == pytest.approx(27.05526e-9, rel=1e-6)
    assert crossing_time(2.4, 0.3, 20e-9, 0.3) == 0.0


def test_crossing_time_limit():
    assert crossing_time(1.8 + 1e-6, 0.3, 20e-9, 1.8) == pytest.approx(20e-9 * math.log(1.500001 / 1e-6), rel=1e-6)
    for v_s, v_0, tau, level in [(1.8, 0.3, 20e-9, 1.8), (2.4, 0.3, 20e-9, 0.29), (2.4, 0.3, 0.0, 1.8),
                                 (2.4, 0.3, -20e-9, 1.8), (0.3, 2.4, 20e-9, 0.3), (0.3, 0.3, 20e-9, 0.3)]:
        with pytest.raises(ValueError):
            crossing_time(v_s, v_0, tau, level)


def test_fit_recovers_exact_ramp(time):
    fit = fit_ramp(time, ramp(time), t_start=T_START, cout=1e-12)
    assert fit.v_s == pytest.approx(V_S, rel=1e-3)
    assert fit.v_0 == pytest.approx(V_0, rel=1e-3)
    assert fit.tau == pytest.approx(TAU, rel=1e-3)
    assert fit.r_s == pytest.approx(20e3, rel=1e-3)
    assert fit.rms < 1e-6 and fit.points == np.count_nonzero(time >= T_START)


def test_fit_through_staircase(time):
    # the ripple has zero mean over each clock period, so only the first step and the part period at
    # the window end bias the fit. that leaves a few mV of its 50 mV, which these limits cover twice.
    fit = fit_ramp(time, ramp(time) + staircase(time), t_start=T_START)
    assert fit.v_s == pytest.approx(V_S, rel=0.01)
    assert fit.v_0 == pytest.approx(V_0, rel=0.05)
    assert fit.tau == pytest.approx(TAU, rel=0.02)
    assert fit.r_s is None and 0.005 < fit.rms < 0.05


@pytest.mark.parametrize("names, singlescale, column", [
    (False, False, 1), (True, False, "v(s_ramp)"), (True, True, "V(S_RAMP)"), (False, True, 1)])
def test_wrdata_file_is_read_and_fitted(tmp_path, time, names, singlescale, column):
    path = tmp_path / "ramp.txt"
    clock = np.where(np.mod(time, 5e-9) < 2.5e-9, 1.8, 0.0)
    wrdata(path, time, {"v(phi1)": clock, "v(s_ramp)": ramp(time)}, names, singlescale)
    t, v = read_ramp(path, column, singlescale=singlescale if not names else None)
    assert np.allclose(t, time, rtol=1e-8, atol=0) and np.allclose(v, ramp(time), rtol=1e-8)
    fit = fit_ramp(t, v, t_start=T_START)
    assert fit.tau == pytest.approx(TAU, rel=1e-3) and fit.v_s == pytest.approx(V_S, rel=1e-3)


def test_singlescale_file_read_as_pairs_fails(tmp_path, time):
    path = tmp_path / "ramp.txt"
    wrdata(path, time, {"a": ramp(time), "b": ramp(time), "c": ramp(time)}, singlescale=True)
    with pytest.raises(RampError, match="not a copy of the time"):
        read_ramp(path, 2)


def short(path, time):
    wrdata(path, time[:9], {"v(s_ramp)": ramp(time[:9])})


def backwards(path, time):
    t = time[:20].copy()
    t[12] = t[11]
    wrdata(path, t, {"v(s_ramp)": ramp(t)})


def not_finite(path, time):
    v = ramp(time[:20])
    v[7] = np.nan
    wrdata(path, time[:20], {"v(s_ramp)": v})


@pytest.mark.parametrize("case, message", [
    ("ramp_missing.txt", "can't read the ramp file"),
    ("ramp_empty.txt", "is empty"),
    ("ramp_garbled.txt", "line 7 holds 'doAnalyses:', which is not a number"),
    ("ramp_truncated.txt", "line 12 has 2 columns, not 4"),
    (short, "holds 9 points"),
    (backwards, "line 13 has"),
    (not_finite, "line 8 holds a value that is not finite"),
])
def test_bad_ramp_file_fails(tmp_path, time, case, message):
    path = CASES / case if isinstance(case, str) else tmp_path / "ramp.txt"
    if callable(case):
        case(path, time)
    with pytest.raises(RampError, match=message):
        read_ramp(path, 0)


@pytest.mark.parametrize("value, t_end, message", [
    (np.full(6001, 0.3), None, "flat"),
    (ramp(np.arange(6001) * 10e-12), 2.05e-9, "fewer than the 10"),
    (ramp(np.arange(6001) * 10e-12, tau=10e-6), None, "search bound"),
    (ramp(np.arange(6001) * 10e-12, tau=1e-12), None, "search bound"),
])
def test_fit_fails_rather_than_guess(time, value, t_end, message):
    with pytest.raises(RampError, match=message):
        fit_ramp(time, value, t_start=T_START, t_end=t_end)
