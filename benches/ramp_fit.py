import os
import sys
from pathlib import Path

import numpy as np

from coincidencetiler.model.fit import RampError, fit_ramp, read_ramp

START = 2e-9
WINDOW = 80e-9


def steepest(time, ramp, vdd, period):
    """Steepest rise of the ramp in the half period in which it first crosses vdd, in V/s."""
    above = np.nonzero(ramp >= vdd)[0]
    if not above.size:
        raise RampError(f"the ramp never reaches {vdd} V")
    half = np.floor((time[above[0]] - START) / (period / 2))
    begin = START + half * period / 2
    inside = (time >= begin) & (time <= begin + period / 2)
    if inside.sum() < 2:
        raise RampError("the half period of the crossing holds fewer than two samples")
    return float(np.max(np.diff(ramp[inside]) / np.diff(time[inside])))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        period = 1 / float(os.environ["SIGNOFF_F_VTC"])
    except (KeyError, ValueError) as problem:
        print(f"ramp_fit: SIGNOFF_VDD and SIGNOFF_F_VTC must hold numbers ({problem})", file=sys.stderr)
        return 1
    try:
        time, ramp = read_ramp(folder / "ramp.txt", 0)
        fit = fit_ramp(time, ramp, t_start=START, t_end=START + WINDOW)
        slope = steepest(time, ramp, vdd, period)
    except RampError as problem:
        print(f"ramp_fit: {problem}", file=sys.stderr)
        return 1

    # the first-order ramp over the 80 ns that a conversion lasts
    print(f"vs_fit = {fit.v_s:.5g}")
    print(f"v0_fit = {fit.v_0:.5g}")
    print(f"tau_fit_ns = {fit.tau * 1e9:.5g}")
    print(f"rms_fit_mv = {fit.rms * 1e3:.4g}")
    print(f"steepest_mv_ps = {slope * 1e-9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
