import math
from dataclasses import dataclass
from numbers import Integral
from pathlib import Path

import numpy as np

MIN_POINTS = 10
FLAT_SWING = 1e-6  # V
TAU_LOW, TAU_HIGH = 1e-3, 10.0  # times the window
GRID = 81
LOG_TAU_TOLERANCE = 1e-7
LEAST_RISE_TO_RMS = 10.0
GOLDEN = (math.sqrt(5) - 1) / 2


class RampError(ValueError):
    """A ramp file or a ramp fit that cannot give a trustworthy result."""


@dataclass(frozen=True)
class RampFit:
    v_s: float
    v_0: float
    tau: float
    r_s: float | None
    rms: float
    points: int


def _number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _layout(path, names, singlescale):
    if names[0].lower() != "time":
        raise RampError(f"{path} line 1 is neither numbers nor a wrdata header that starts with time")
    scales = [k for k, name in enumerate(names) if name.lower() == "time"]
    pairs = len(names) % 2 == 0 and scales == list(range(0, len(names), 2))
    single = scales == [0]
    if not pairs and not single:
        raise RampError(f"the header of {path} has time in columns {[k + 1 for k in scales]}, "
                        "which is neither time/value pairs nor a single time column")
    if singlescale is None:
        return single and not pairs
    if (singlescale and not single) or (not singlescale and not pairs):
        layout = "a single time column" if singlescale else "time/value pairs"
        raise RampError(f"{path} was asked for as {layout}, but its header says otherwise")
    return bool(singlescale)


def _rows(path, lines, width):
    numbers, where = [], []
    for n, tokens in lines:
        row = []
        for token in tokens:
            try:
                row.append(float(token))
            except ValueError:
                raise RampError(f"{path} line {n} holds '{token}', which is not a number") from None
        if len(row) != width:
            raise RampError(f"{path} line {n} has {len(row)} columns, not {width}")
        numbers.append(row)
        where.append(n)
    return np.array(numbers, dtype=float).reshape(-1, width), np.array(where)


def _pick(path, names, vectors, column):
    if isinstance(column, str):
        if names is None:
            raise RampError(f"{path} has no header line, so vector {column!r} must be given by its index")
        found = [k for k, name in enumerate(names) if name.lower() == column.lower()]
        if len(found) != 1:
            known = ", ".join(names)
            reason = "is not" if not found else "appears more than once"
            raise RampError(f"vector {column!r} {reason} in {path} (it holds {known})")
        return found[0]
    if isinstance(column, bool) or not isinstance(column, Integral) or not 0 <= column < len(vectors):
        raise RampError(f"{path} holds vectors 0 to {len(vectors) - 1}, so there is no vector {column!r}")
    return int(column)


def read_ramp(path, column=0, singlescale=None):
    """Time and value of one vector from a file that ngspice's wrdata has written.

    The default layout has a time column before each vector. A file written with wr_singlescale has
    one time column, and singlescale must then be True unless a wr_vecnames header line shows it.
    A vector is chosen by its index (0 is the first vector) or, when the header is present, by name.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise RampError(f"{path} is not a text file") from None
    except OSError as error:
        raise RampError(f"can't read the ramp file {path}: {error.strerror or error}") from None
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise RampError(f"{path} is empty")

    # header and layout
    names = None
    if not _number(lines[0][1][0]):
        names = lines[0][1]
        lines = lines[1:]
        single = _layout(path, names, singlescale)
        width = len(names)
    else:
        single = bool(singlescale)
        width = len(lines[0][1])
    if not lines:
        raise RampError(f"{path} holds a header but no data")
    if not single and width % 2:
        raise RampError(f"{path} has {width} columns, which cannot be time/value pairs "
                        "(a file written with wr_singlescale needs singlescale=True)")
    if width < 2:
        raise RampError(f"{path} has a single column, so it holds no vector")
    data, where = _rows(path, lines, width)

    # vectors as (time column, value column)
    if single:
        vectors = [(0, k) for k in range(1, width)]
    else:
        vectors = [(k, k + 1) for k in range(0, width, 2)]
        for k, _ in vectors[1:]:
            if not np.array_equal(data[:, k], data[:, 0], equal_nan=True):
                raise RampError(f"column {k + 1} of {path} is not a copy of the time in column 1, so the file "
                                "is not in time/value pairs (was it written with wr_singlescale?)")
    value_names = None if names is None else [names[v] for _, v in vectors]
    scale, index = vectors[_pick(path, value_names, vectors, column)]
    time, value = data[:, scale].copy(), data[:, index].copy()

    if time.size < MIN_POINTS:
        raise RampError(f"{path} holds {time.size} points, fewer than the {MIN_POINTS} a ramp needs")
    _finite_and_rising(time, value, lambda k: f"{path} line {where[k]}")
    return time, value


def _finite_and_rising(t, v, place):
    bad = np.flatnonzero(~(np.isfinite(t) & np.isfinite(v)))
    if bad.size:
        raise RampError(f"{place(bad[0])} holds a value that is not finite")
    falls = np.flatnonzero(np.diff(t) <= 0)
    if falls.size:
        k = falls[0]
        raise RampError(f"time does not increase strictly, {place(k + 1)} has {t[k + 1]:g} s after {t[k]:g} s")


def _solve(t, v, tau):
    e = np.exp(-t / tau)
    de = e - e.mean()
    dv = v - v.mean()
    spread = de @ de
    if not spread > 0:
        return math.nan, math.nan, math.inf
    slope = (de @ dv) / spread
    v_s = v.mean() - slope * e.mean()
    residual = dv - slope * de
    return float(v_s), float(v_s + slope), float(residual @ residual)


def _samples(time, value):
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise RampError(f"time and value must be flat arrays of one length, not of shapes {t.shape} and {v.shape}")
    _finite_and_rising(t, v, lambda k: f"sample {k} of the ramp")
    return t, v


def fit_ramp(time, value, t_start=0.0, t_end=None, cout=None):
    """Least-squares fit of the first-order charge pump ramp to the samples from t_start to t_end.

    The model is V(t) = V_S + (V_0 - V_S) exp(-(t - t_start) / tau), with tau = R_S C_out, as given in
    section III.A of "A 0.36-V 5-MS/s Time-Mode Flash ADC With Dickson-Charge-Pump-Based Comparators
    in 28-nm CMOS". V_S and V_0 are solved linearly for each tau, and tau is searched on a log scale
    from a thousandth of the window to ten times the window, which runs from t_start to the last sample
    used. A best tau on either bound raises RampError, as does a flat ramp or a window of too few samples.
    """
    t, v = _samples(time, value)
    if not math.isfinite(t_start):
        raise RampError(f"t_start must be a finite time, not {t_start}")
    if t_end is None:
        t_end = float(t[-1])
    if not math.isfinite(t_end) or not t_end > t_start:
        raise RampError(f"t_end must be a finite time after t_start = {t_start:g} s, not {t_end}")
    if cout is not None and not (math.isfinite(cout) and cout > 0):
        raise RampError(f"cout must be a positive capacitance in farads, not {cout}")

    # window
    inside = (t >= t_start) & (t <= t_end)
    points = int(np.count_nonzero(inside))
    if points < MIN_POINTS:
        raise RampError(f"the window from {t_start:g} s to {t_end:g} s holds {points} samples, "
                        f"fewer than the {MIN_POINTS} a fit needs")
    t, v = t[inside] - t_start, v[inside]
    if np.ptp(v) < FLAT_SWING:
        raise RampError(f"the ramp is flat (it moves {np.ptp(v):.3g} V over the window)")
    span = float(t[-1])
    low, high = math.log(TAU_LOW * span), math.log(TAU_HIGH * span)

    # coarse grid on log(tau)
    grid = np.linspace(low, high, GRID)
    errors = [_solve(t, v, math.exp(x))[2] for x in grid]
    k = int(np.argmin(errors))
    if k == 0 or k == GRID - 1:
        raise RampError(f"the best tau lies on the search bound of {math.exp(grid[k]):.3g} s "
                        f"({TAU_LOW:g} to {TAU_HIGH:g} times the {span:.3g} s window), so the ramp does not fix it")

    # golden section between the neighbours
    a, b = grid[k - 1], grid[k + 1]
    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    fc, fd = _solve(t, v, math.exp(c))[2], _solve(t, v, math.exp(d))[2]
    while b - a > LOG_TAU_TOLERANCE:
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - GOLDEN * (b - a)
            fc = _solve(t, v, math.exp(c))[2]
        else:
            a, c, fc = c, d, fd
            d = a + GOLDEN * (b - a)
            fd = _solve(t, v, math.exp(d))[2]
    best = (a + b) / 2
    if best - low <= LOG_TAU_TOLERANCE or high - best <= LOG_TAU_TOLERANCE:
        raise RampError(f"the best tau lies on the search bound of {math.exp(best):.3g} s, so the ramp does not fix it")

    tau = math.exp(best)
    v_s, v_0, error = _solve(t, v, tau)
    rms = math.sqrt(error / points)
    r_s = None if cout is None else tau / cout
    if not all(math.isfinite(x) for x in (v_s, v_0, tau, rms)) or (r_s is not None and not math.isfinite(r_s)):
        raise RampError(f"the fit is not finite (V_S = {v_s} V, V_0 = {v_0} V, tau = {tau} s)")

    # a fit that explains no more than the residual is no ramp
    rise = abs(v_s - v_0) * -math.expm1(-span / tau)
    if rise < LEAST_RISE_TO_RMS * rms or rise < FLAT_SWING:
        raise RampError(f"the fitted ramp moves {rise:.3g} V over the window, too little against "
                        f"its rms residual of {rms:.3g} V, so the ramp is flat")
    return RampFit(v_s=v_s, v_0=v_0, tau=tau, r_s=r_s, rms=rms, points=points)


def crossing_time(v_s, v_0, tau, level, t_start=0.0):
    """Time at which the ramp from V_0 towards V_S passes level, t_start - tau ln((level - V_S) / (V_0 - V_S)).

    This is the crossing time of the same section III.A as the model in fit_ramp.
    """
    for name, x in (("v_s", v_s), ("v_0", v_0), ("tau", tau), ("level", level), ("t_start", t_start)):
        if not math.isfinite(x):
            raise ValueError(f"{name} must be finite, not {x}")
    if not tau > 0:
        raise ValueError(f"tau must be positive, not {tau:g} s")
    if v_s == v_0:
        raise ValueError(f"a flat ramp at {v_0:g} V never reaches {level:g} V")

    share = (level - v_s) / (v_0 - v_s)
    if not 0 < share <= 1:
        if v_s > v_0:
            where = f"settles at {v_s:g} V" if level >= v_s else f"starts above it at {v_0:g} V"
            raise ValueError(f"a ramp rising from {v_0:g} V never reaches {level:g} V, because it {where}")
        where = f"settles at {v_s:g} V" if level <= v_s else f"starts below it at {v_0:g} V"
        raise ValueError(f"a ramp falling from {v_0:g} V never reaches {level:g} V, because it {where}")
    return t_start - tau * math.log(share)
