import os
import sys
from pathlib import Path

import numpy as np

from coincidencetiler.model.fit import RampError, read_ramp

# logic levels as shares of vdd
LOW, HIGH = 0.1, 0.9
# the arbiter's 1 ns design target for its delay, from the first input edge
SETTLE = 1e-9
# outputs must be low from this long after both inputs are low again until the end of the run
RESET = 1e-9
VECTORS = ("s_in", "r_in", "s_d", "r_d")


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value >= level
    k = np.flatnonzero(above[1:] != above[:-1])
    k = k[above[k + 1]] if rising else k[~above[k + 1]]
    share = (level - value[k]) / (value[k + 1] - value[k])
    return time[k] + share * (time[k + 1] - time[k])


def falls(time, value, level, after):
    later = time > after
    return crossings(time[later], value[later], level, False)


def first(times, what):
    if not times.size:
        raise RampError(what)
    return float(times[0])


def decide(time, s_in, r_in, s_d, r_d, vdd):
    """Figures of one arbiter run: the two outputs before, during and after the two input edges."""
    if not vdd > 0:
        raise RampError(f"vdd must be positive, not {vdd:g}")
    low, high, half = LOW * vdd, HIGH * vdd, vdd / 2

    # input edges
    rises = [first(crossings(time, v, half, True), f"{name} never rises through vdd/2")
             for name, v in (("s_in", s_in), ("r_in", r_in))]
    start = min(first(crossings(time, v, low, True), "an input never leaves its low level") for v in (s_in, r_in))
    edge = min(rises)
    held_until = min(first(falls(time, v, half, t), f"{name} never falls back through vdd/2")
                     for name, v, t in (("s_in", s_in, rises[0]), ("r_in", r_in, rises[1])))
    released = max(first(falls(time, v, low, held_until), "an input never returns low") for v in (s_in, r_in))

    # both outputs low while both inputs are low
    before = time < start
    after = time >= released + RESET
    if before.sum() < 2 or after.sum() < 2:
        raise RampError("the run holds too few points before the input edges or after the inputs return low")
    figures = {
        "low_before": int(max(s_d[before].max(), r_d[before].max()) < low),
        "low_after": int(max(s_d[after].max(), r_d[after].max()) < low),
    }

    # one output high and the other low from the settling time to the end of the input pulse
    judged = edge + SETTLE
    if not judged < held_until:
        raise RampError("the inputs fall before the arbiter's settling time")
    window = (time >= judged) & (time < held_until)
    if not window.any():
        raise RampError("the run holds no point between the settling time and the end of the input pulse")
    s_won = bool((s_d[window] > high).all() and (r_d[window] < low).all())
    r_won = bool((r_d[window] > high).all() and (s_d[window] < low).all())
    figures["one_high"] = int(s_won or r_won)
    if s_won or r_won:
        figures["winner_s"] = int(s_won)

    # delay to the output that holds high at the end of the pulse, printed even when it misses the settling time
    end = np.flatnonzero(time < held_until)[-1]
    for output, other in ((s_d, r_d), (r_d, s_d)):
        if output[end] > high and other[end] < low:
            rising = crossings(time[:end + 1], output[:end + 1], half, True)
            figures["t_delay_ns"] = (rising[-1] - edge) * 1e9
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"arbiter_decision: SIGNOFF_VDD must hold a number ({problem})", file=sys.stderr)
        return 1
    try:
        waves = [read_ramp(folder / "arbiter.txt", k) for k in range(len(VECTORS))]
        figures = decide(waves[0][0], *(value for _, value in waves), vdd)
    except RampError as problem:
        print(f"arbiter_decision: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
