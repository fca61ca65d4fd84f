import math

from coincidencetiler.model.fit import crossing_time


class ModelError(ValueError):
    """A ramp that never crosses its threshold, or an error scenario outside the model's reach."""


def crossing(vdd, v_s, v_0, tau):
    """Time for V(t) = V_S + (V_0 - V_S) exp(-t/tau) to reach VDD from V_0."""
    return crossing_time(v_s, v_0, tau, vdd)


def time_difference(vdd, signal, reference):
    """t_sig - t_ref for two ramps given as (V_S, V_0, tau)."""
    return crossing(vdd, *signal) - crossing(vdd, *reference)


def tau_mismatch(vdd, v_s, delta_tau):
    """Time error of a time-constant mismatch, tau_ref = tau_sig + delta_tau, both ramps from 0 V."""
    if v_s <= vdd:
        raise ModelError(f"the asymptote {v_s:.4f} V never reaches {vdd:.4f} V")
    return delta_tau * math.log(1 - vdd / v_s)


def asymptote_mismatch(vdd, v_s_ref, delta_v_s, tau):
    """Time error of V_S,sig = V_S,ref + delta_v_s, both ramps from 0 V."""
    if v_s_ref <= vdd or v_s_ref + delta_v_s <= vdd:
        raise ModelError(f"an asymptote of {v_s_ref:.4f} V or {v_s_ref + delta_v_s:.4f} V never reaches {vdd:.4f} V")
    return tau * math.log((1 - vdd / v_s_ref) * (v_s_ref + delta_v_s) / (v_s_ref + delta_v_s - vdd))


def start_mismatch(v_s, v_0_ref, delta_v_0, tau):
    """Time error of V_0,sig = V_0,ref + delta_v_0, the clock-skew scenario."""
    if delta_v_0 >= v_s - v_0_ref:
        raise ModelError(f"a start of {v_0_ref + delta_v_0:.4f} V is at or past the asymptote {v_s:.4f} V")
    return tau * math.log(1 - delta_v_0 / (v_s - v_0_ref))


def gain(vdd, v_s, v_0, tau, start):
    """dt/dVIN of the crossing, with V_S moving one for one with VIN and V_0 too when the pump starts from it."""
    if start not in ("vss", "held"):
        raise ModelError(f"unknown start {start!r}; the pump starts from 'vss' or 'held'")
    crossing(vdd, v_s, v_0, tau)
    by_asymptote = -tau * (vdd - v_0) / ((v_s - vdd) * (v_s - v_0))
    by_start = -tau / (v_s - v_0) if start == "held" else 0.0
    return by_asymptote + by_start


def referred(delta_t, time_gain):
    """The input step that cancels a time error delta_t = t_sig - t_ref."""
    if time_gain == 0 or not math.isfinite(time_gain):
        raise ModelError(f"a time gain of {time_gain} s/V refers no error to the input")
    return -delta_t / time_gain

