"""Plots the pump ramp of ngspice against the step model and the first-order fit, for doc/hand_model.rst.

usage: python doc/plot_ramps.py KIT FOLDER VIN...  where FOLDER holds the ramp.txt of pump_ramp runs at tt,
one per VIN, as tt_vin_VIN.txt or tt_vin_VIN/ramp.txt
"""
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from coincidencetiler.model import point
from coincidencetiler.model.fit import fit_ramp, read_ramp
from coincidencetiler.model.pump import run

START = 2e-9


def ramp_file(folder, vin):
    for path in (folder / f"tt_vin_{vin}.txt", folder / f"tt_vin_{vin}" / "ramp.txt"):
        if path.exists():
            return path
    sys.exit(f"no ramp of vin {vin} in {folder}")


def main(kit, folder, inputs):
    choice = point.CHOICES[kit]
    model = replace(point.pump(choice, "tt"), filter_r=0.0, filter_c=0.0)
    figure, axes = plt.subplots(figsize=(7.5, 4.2))
    for vin, colour in zip(inputs, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        time, ramp = read_ramp(ramp_file(folder, vin), 0)
        keep = time <= START + 100e-9
        fit = fit_ramp(time, ramp, t_start=START, t_end=START + point.HIGH_TIME)
        axes.plot((time[keep] - START) * 1e9, ramp[keep], color=colour, lw=0.8, label=f"ngspice, vin {vin} V")
        steps = run(model, float(vin), 100e-9)
        axes.plot(np.array(steps.times) * 1e9, steps.ramp, color=colour, lw=0.8, ls="--",
                  label=f"step model, vin {vin} V")
        t = np.linspace(0, 100e-9, 400)
        axes.plot(t * 1e9, fit.v_s + (fit.v_0 - fit.v_s) * np.exp(-t / fit.tau), color=colour, lw=1.6, alpha=0.35)
    axes.axhline(model.vdd, color="black", lw=0.6)
    axes.set_xlabel("time after the first clock edge (ns)")
    axes.set_ylabel("RAMP (V)")
    axes.set_title(f"{kit}, tt: pump ramp; pale lines are the first-order fit of ngspice over 80 ns")
    axes.set_xlim(0, 100)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / f"hand_model_ramp_{kit}.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    main(sys.argv[1], Path(sys.argv[2]), sys.argv[3:])
