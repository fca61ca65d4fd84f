import importlib.util
from pathlib import Path

import numpy as np
import pytest

from coincidencetiler.model.fit import RampError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("arbiter_decision", ROOT / "benches" / "arbiter_decision.py")
arbiter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(arbiter)

VDD = 1.8
EDGE, RISE, FALL = 2e-9, 140e-12, 8e-9


def ramp(time, start, end=None, level=VDD, rise=RISE, base=0.0):
    """A pulse from base to level with linear edges, rising at start and falling at end."""
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - end) / rise, 0, 1) if end is not None else 0
    return base + (level - base) * (up - down)


def waves(s_first=True, dt=10e-12, delay=0.4e-9, loser_level=0.0, idle=0.0, winner=True):
    time = np.arange(10001) * 1e-12
    early, late = EDGE, EDGE + dt
    s_in = ramp(time, early if s_first else late, FALL)
    r_in = ramp(time, late if s_first else early, FALL)
    half = EDGE + RISE / 2
    high = ramp(time, half + delay - RISE / 2, FALL + 0.2e-9, base=idle) if winner else np.full_like(time, idle)
    low = np.full_like(time, idle) + ramp(time, half, FALL, level=loser_level)
    s_d, r_d = (high, low) if s_first else (low, high)
    return time, s_in, r_in, s_d, r_d


def test_signal_first_wins():
    figures = arbiter.decide(*waves(s_first=True), VDD)
    assert figures["one_high"] == 1 and figures["winner_s"] == 1
    assert figures["low_before"] == 1 and figures["low_after"] == 1
    assert figures["t_delay_ns"] == pytest.approx(0.4, abs=2e-3)


def test_reference_first_wins():
    figures = arbiter.decide(*waves(s_first=False, delay=0.7e-9), VDD)
    assert figures["one_high"] == 1 and figures["winner_s"] == 0
    assert figures["t_delay_ns"] == pytest.approx(0.7, abs=2e-3)


@pytest.mark.parametrize("s_first", [True, False])
def test_winner_just_past_the_settling_time(s_first):
    inside = arbiter.decide(*waves(s_first=s_first, delay=0.9e-9), VDD)
    late = arbiter.decide(*waves(s_first=s_first, delay=1.0e-9), VDD)
    assert inside["one_high"] == 1
    assert late["one_high"] == 0 and "winner_s" not in late
    assert late["t_delay_ns"] == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("level, expected", [(0.09 * VDD, 1), (0.11 * VDD, 0)])
def test_loser_just_past_its_low_level(level, expected):
    assert arbiter.decide(*waves(loser_level=level), VDD)["one_high"] == expected


@pytest.mark.parametrize("idle, expected", [(0.09 * VDD, 1), (0.11 * VDD, 0)])
def test_idle_outputs_just_past_their_low_level(idle, expected):
    figures = arbiter.decide(*waves(idle=idle), VDD)
    assert figures["low_before"] == expected and figures["low_after"] == expected


def test_undecided_run_prints_neither_winner_nor_delay():
    figures = arbiter.decide(*waves(winner=False), VDD)
    assert figures["one_high"] == 0
    assert "winner_s" not in figures and "t_delay_ns" not in figures


def test_input_that_never_rises_fails():
    time, s_in, r_in, s_d, r_d = waves()
    with pytest.raises(RampError, match="r_in never rises"):
        arbiter.decide(time, s_in, np.zeros_like(r_in), s_d, r_d, VDD)


def test_inputs_that_never_fall_fail():
    time, _, _, s_d, r_d = waves()
    with pytest.raises(RampError, match="never falls"):
        arbiter.decide(time, ramp(time, EDGE), ramp(time, EDGE), s_d, r_d, VDD)


def run(tmp_path, monkeypatch, capsys, text=None, vdd="1.8"):
    if text is not None:
        (tmp_path / "arbiter.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code = arbiter.main()
    return code, capsys.readouterr()


def wrdata(vectors):
    time = vectors[0]
    return "".join("".join(f" {t:.8e}  {v:.8e} " for v in row) + "\n" for t, row in zip(time, zip(*vectors[1:])))


def test_wrdata_file_gives_figures(tmp_path, monkeypatch, capsys):
    code, out = run(tmp_path, monkeypatch, capsys, wrdata(waves()))
    assert code == 0
    assert "winner_s = 1" in out.out and "one_high = 1" in out.out and "t_delay_ns = 0.4" in out.out


@pytest.mark.parametrize("text, message", [
    (None, "can't read"),
    ("", "is empty"),
    (" 0.0 0.0 0.0 garbled\n" * 20, "not a number"),
    (" 0.0 0.0 0.0\n" * 20, "columns"),
])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, capsys, text, message):
    code, out = run(tmp_path, monkeypatch, capsys, text)
    assert code == 1
    assert message in out.err and "=" not in out.out


def test_too_few_vectors_fail(tmp_path, monkeypatch, capsys):
    time, s_in, r_in, s_d, _ = waves()
    code, out = run(tmp_path, monkeypatch, capsys, wrdata((time, s_in, r_in, s_d)))
    assert code == 1 and out.out == ""


def test_missing_supply_fails(tmp_path, monkeypatch, capsys):
    code, out = run(tmp_path, monkeypatch, capsys, wrdata(waves()), vdd="")
    assert code == 1 and "SIGNOFF_VDD" in out.err
