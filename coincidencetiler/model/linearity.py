import math
from numbers import Integral

import numpy as np

BATCH = 50_000


def _checked(thresholds):
    t = np.asarray(thresholds, dtype=float)
    if t.ndim != 1:
        raise ValueError(f"thresholds must be a flat sequence, not an array of shape {t.shape}")
    if t.size < 3:
        raise ValueError(f"linearity needs at least 3 thresholds, not {t.size}")
    if not np.all(np.isfinite(t)):
        raise ValueError(f"threshold {int(np.flatnonzero(~np.isfinite(t))[0])} is not finite")
    falls = np.flatnonzero(np.diff(t) <= 0)
    if falls.size:
        k = int(falls[0])
        raise ValueError(f"thresholds must rise strictly, but T{k + 1} = {t[k + 1]:g} V is not above T{k} = {t[k]:g} V")
    return t


def _step(t):
    return (t[..., -1:] - t[..., :1]) / (t.shape[-1] - 1)


def _dnl(t):
    return np.diff(t, axis=-1) / _step(t) - 1


def _inl(t):
    s = _step(t)
    return (t - t[..., :1] - np.arange(t.shape[-1]) * s) / s


def _limit(limit):
    if not (math.isfinite(limit) and limit > 0):
        raise ValueError(f"limit must be a positive number of LSB, not {limit}")
    return float(limit)


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def dnl(thresholds):
    """Endpoint-fit DNL in LSB, one value per step between neighbouring thresholds."""
    return _dnl(_checked(thresholds))


def inl(thresholds):
    """Endpoint-fit INL in LSB, one value per threshold."""
    return _inl(_checked(thresholds))


def worst(values):
    """The value of greatest magnitude, with its sign, and its index."""
    v = np.asarray(values, dtype=float).ravel()
    if v.size == 0:
        raise ValueError("no values to pick the worst from")
    if not np.all(np.isfinite(v)):
        raise ValueError("a value is not finite, so the worst cannot be picked")
    k = int(np.argmax(np.abs(v)))
    return float(v[k]), k


def array_passes(thresholds, limit=1.0):
    limit = _limit(limit)
    t = _checked(thresholds)
    return bool(np.max(np.abs(_dnl(t))) <= limit and np.max(np.abs(_inl(t))) <= limit)


def chance_both_pass(sigma_mv, lsb_mv, levels=32, arrays=2, draws=100_000, seed=1, limit=1.0):
    """Chance that every one of the arrays meets the DNL and INL limit, with its standard error.

    Each threshold sits at k * lsb_mv plus its own Gaussian offset of sigma_mv.
    """
    if not (math.isfinite(sigma_mv) and sigma_mv >= 0):
        raise ValueError(f"sigma must be a finite number of mV, at least 0, not {sigma_mv}")
    if not (math.isfinite(lsb_mv) and lsb_mv > 0):
        raise ValueError(f"the LSB must be a positive number of mV, not {lsb_mv}")
    levels = _count("levels", levels, 3)
    arrays = _count("arrays", arrays, 1)
    draws = _count("draws", draws, 1)
    limit = _limit(limit)

    # offsets in LSB
    rng = np.random.default_rng(seed)
    ideal = np.arange(levels, dtype=float)
    passed = 0
    for start in range(0, draws, BATCH):
        rows = min(BATCH, draws - start)
        t = ideal + rng.normal(0.0, sigma_mv / lsb_mv, size=(rows, levels))

        # a draw that does not rise strictly fails, as it would in array_passes
        ok = np.all(np.diff(t, axis=1) > 0, axis=1)
        ok &= np.max(np.abs(_dnl(t)), axis=1) <= limit
        ok &= np.max(np.abs(_inl(t)), axis=1) <= limit
        passed += int(np.count_nonzero(ok))

    one = passed / draws
    error = arrays * one ** (arrays - 1) * math.sqrt(one * (1 - one) / draws)
    return one ** arrays, error
