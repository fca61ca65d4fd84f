"""Plots both chains' ramps at the latch input across one conversion, for doc/slice.rst.

usage: python doc/plot_chain.py FOLDER OUT.png  where FOLDER is the run folder of one chain_ramp run, holding
its chain.raw (for example build/signoff/sg13g2/spec/chain_ramp/tt_vref_pos_0/)
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from chain_figures import FigureError, read_log, read_raw  # noqa: E402


def main(folder, out):
    folder = Path(folder)
    try:
        waves = read_raw(folder / "chain.raw")
        found = read_log(folder / "run.log", ["t_smp_at"])
        if "t_smp_at" not in found:
            raise FigureError(f"{folder / 'run.log'} gives no t_smp_at")
        start = found["t_smp_at"]
        ramps = {net: waves.voltage(net) for net in ("s_latch", "r_latch", "s_ramp", "s_hold")}
    except FigureError as problem:
        sys.exit(f"plot_chain: {problem}")

    time_ns = (waves.time - start) * 1e9
    figure, axes = plt.subplots(figsize=(7, 3.6))
    axes.plot(time_ns, ramps["s_ramp"], color="0.7", lw=0.8, label="signal RAMP (before the filter)")
    axes.plot(time_ns, ramps["s_latch"], lw=1.2, label="signal latch input")
    axes.plot(time_ns, ramps["r_latch"], lw=1.2, ls="--", label="reference latch input (+1 mV)")
    axes.plot(time_ns, ramps["s_hold"], lw=0.8, label="signal hold node")
    axes.set_xlim(-2, 100)
    axes.set_xlabel("time from CLK_SMP rising (ns)")
    axes.set_ylabel("V")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=130)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
