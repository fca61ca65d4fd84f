import math

import numpy as np
import pytest

from coincidencetiler.model.linearity import array_passes, chance_both_pass, dnl, inl, worst

# endpoint step 0.2 V, steps 0.25, 0.1, 0.35 and 0.1 V
HAND = [0.0, 0.25, 0.35, 0.7, 0.8]


def test_dnl_by_hand():
    assert dnl(HAND) == pytest.approx([0.25, -0.5, 0.75, -0.5])


def test_inl_by_hand():
    assert inl(HAND) == pytest.approx([0.0, 0.25, -0.25, 0.5, 0.0])


@pytest.mark.parametrize("thresholds, expected", [
    ([0.0, 0.5, 2.5, 3.25, 4.0], True),
    ([0.0, 0.5, 2.501, 3.2505, 4.0], False),
])
def test_dnl_limit(thresholds, expected):
    assert worst(dnl(thresholds))[0] == (1.0 if expected else pytest.approx(1.001))
    assert np.max(np.abs(inl(thresholds))) < 0.51
    assert array_passes(thresholds) is expected


@pytest.mark.parametrize("thresholds, expected", [
    ([0.0, 1.5, 3.0, 3.5, 4.0], True),
    ([0.0, 1.5005, 3.001, 3.5005, 4.0], False),
])
def test_inl_limit(thresholds, expected):
    assert worst(inl(thresholds))[0] == (1.0 if expected else pytest.approx(1.001))
    assert np.max(np.abs(dnl(thresholds))) < 0.51
    assert array_passes(thresholds) is expected


def test_limit_is_an_argument():
    assert not array_passes(HAND, limit=0.5)
    assert array_passes(HAND, limit=0.75)


@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.7, 0.5], (-0.7, 1)),
    ([0.5, -0.7, 0.2], (-0.7, 1)),
    ([0.3, 0.9, -0.4], (0.9, 1)),
    ([-0.4, 0.9, 0.3], (0.9, 1)),
    ([-0.1, 0.6, -0.8], (-0.8, 2)),
    ([-0.8, 0.6, -0.1], (-0.8, 0)),
])
def test_worst(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, math.nan]])
def test_worst_needs_finite_values(values):
    with pytest.raises(ValueError):
        worst(values)


@pytest.mark.parametrize("thresholds", [
    [],
    [0.0, 1.0],
    [0.0, math.nan, 2.0, 3.0],
    [0.0, 1.0, math.inf, 3.0],
    [0.0, 2.0, 1.0, 3.0],
    [0.0, 1.0, 1.0, 3.0],
    [3.0, 2.0, 1.0, 0.0],
    [[0.0, 1.0, 2.0], [3.0, 4.0, 5.0]],
])
@pytest.mark.parametrize("check", [dnl, inl, array_passes])
def test_garbled_thresholds_raise(check, thresholds):
    with pytest.raises(ValueError):
        check(thresholds)


def test_chance_against_direct_count():
    sigma, lsb, levels, trials = 4.0, 15.6, 32, 40_000
    rng = np.random.default_rng(7)
    t = np.arange(levels) * lsb + rng.normal(0.0, sigma, size=(trials, 2, levels))

    step = (t[:, :, -1] - t[:, :, 0]) / (levels - 1)
    steps = t[:, :, 1:] - t[:, :, :-1]
    linear_dnl = steps / step[:, :, None] - 1
    linear_inl = (t - t[:, :, :1] - np.arange(levels) * step[:, :, None]) / step[:, :, None]
    good = (np.abs(linear_dnl).max(axis=2) <= 1) & (np.abs(linear_inl).max(axis=2) <= 1) & (steps > 0).all(axis=2)
    both = np.count_nonzero(good.all(axis=1)) / trials
    direct_error = math.sqrt(both * (1 - both) / trials)

    chance, error = chance_both_pass(sigma, lsb)
    assert abs(chance - both) < 4 * math.hypot(error, direct_error)


# the design review's figures for a 15.6 mV LSB and two arrays
@pytest.mark.parametrize("sigma, expected", [(3.0, 0.98), (3.5, 0.89), (4.0, 0.66)])
def test_chance_meets_design_review_figures(sigma, expected):
    assert chance_both_pass(sigma, 15.6)[0] == pytest.approx(expected, abs=0.02)


def test_chance_is_one_without_offset():
    assert chance_both_pass(0.0, 15.6) == (1.0, 0.0)


def test_chance_is_repeatable():
    assert chance_both_pass(3.5, 15.6, draws=5_000, seed=3) == chance_both_pass(3.5, 15.6, draws=5_000, seed=3)


@pytest.mark.parametrize("arguments", [
    dict(sigma_mv=-0.1),
    dict(sigma_mv=math.nan),
    dict(lsb_mv=0.0),
    dict(lsb_mv=-15.6),
    dict(levels=2),
    dict(levels=32.0),
    dict(arrays=0),
    dict(draws=0),
    dict(limit=0.0),
])
def test_chance_bad_arguments_raise(arguments):
    with pytest.raises(ValueError):
        chance_both_pass(**{"sigma_mv": 3.5, "lsb_mv": 15.6, "draws": 100, **arguments})
