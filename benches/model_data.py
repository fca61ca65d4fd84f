"""Runs the hand model's benches through signoff sim and writes its device data for one kit."""
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CURRENTS = ("0.02u", "0.2u", "2u", "20u", "200u")
SOURCES = ("0.25", "1.0", "2.0")
SPREAD_CURRENT = "2u"
SAMPLES = 40
CELLS = {"default": "ct_pump_pair", "stage": "ct_pump_pair_stage"}
DROP_GUESS = {"sky130": 0.75, "sg13g2": 0.3}
OFF_DROP = -0.5
GAIN_STEP = 0.005
RAMP_INPUTS = {"sky130": "0.3,0.5,0.7,0.9,1.1", "sg13g2": "0.1,0.2,0.3,0.4,0.5,0.6"}
RAMP_CORNERS = ("tt", "ss_cold", "ff_cold")

# the drawn pumps on both kits, and the chosen sg13g2 point with its filter
BENCHES = {"sky130": [("pump_ramp", "")], "sg13g2": [("pump_ramp", ""), ("pump_point", "point_")]}
LINE = re.compile(r"^(\w+) (\S+)((?: \w+=\S+)*?)( mismatch)?: (.*)$")


def sim(config, bench, *arguments):
    command = ["signoff", "sim", config, bench, "--schematic", *arguments]
    done = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith(bench + " ")]
    if done.returncode != 0 or not lines:
        sys.exit(f"{' '.join(command)} failed:\n{done.stdout}\n{done.stderr}")
    return lines, " ".join(command)


def figures(text):
    found = {}
    for item in text.split(", "):
        name, _, value = item.partition("=")
        found[name] = value
    return found


def main(kit):
    config = f"signoff/{kit}.toml"
    out = [f"# device data of the hand model for {kit}, written by benches/model_data.py; do not edit", ""]

    for corner in CORNERS:
        lines, command = sim(config, "diode_spread", "--corner", corner, "--at", "idiode=" + ",".join(CURRENTS),
                             "--at", "vsource=" + ",".join(SOURCES))
        table = {}
        for line in lines:
            match = LINE.match(line)
            if not match or match[2] != corner:
                sys.exit(f"unparsed line from {command}: {line}")
            at = dict(item.split("=") for item in match[3].split())
            values = figures(match[5])
            for name in CELLS:
                value = values.get(f"von_{name}_mv")
                if value in (None, "none"):
                    sys.exit(f"{command} printed no von_{name}_mv at {at}")
                table[(name, at["idiode"], at["vsource"])] = float(value) / 1000
        for name in CELLS:
            out += [f"[{corner}.{name}]", f"# {command}"]
            out.append("currents = [" + ", ".join(c.replace("u", "e-6") for c in CURRENTS) + "]")
            out.append("sources = [" + ", ".join(SOURCES) + "]")
            rows = []
            for current in CURRENTS:
                missing = [s for s in SOURCES if (name, current, s) not in table]
                if missing:
                    sys.exit(f"{command} gave no drop at {current} and vsource {missing}")
                rows.append("[" + ", ".join(f"{table[(name, current, s)]:.5f}" for s in SOURCES) + "]")
            out.append("drops = [" + ", ".join(rows) + "]")
            out.append("")

    lines, command = sim(config, "diode_spread", "--corner", "tt", "--samples", str(SAMPLES),
                         "--at", f"idiode={SPREAD_CURRENT}")
    spread = re.search(r"mismatch: (.*)$", lines[-1])
    if not spread:
        sys.exit(f"unparsed line from {command}: {lines[-1]}")
    out += ["[spread]", f"# {command}", f"current = {SPREAD_CURRENT.replace('u', 'e-6')}", f"samples = {SAMPLES}"]
    for name in CELLS:
        match = re.search(rf"dvon_{name}_mv=\S+\(sigma ([0-9.eE+-]+)\)", spread[1])
        if not match:
            sys.exit(f"{command} printed no sigma of dvon_{name}_mv")
        out.append(f"{name}_pair_sigma_mv = {float(match[1])}")

    lines, command = sim(config, "cap_spread", "--corner", "tt", "--samples", str(SAMPLES))
    match = re.search(r"ratio_pct=\S+\(sigma ([0-9.eE+-]+)\)", lines[-1])
    if not match:
        sys.exit(f"{command} printed no sigma of ratio_pct")
    out += ["", "[cap_spread]", f"# {command}", f"stage_pair_sigma_pct = {float(match[1])}"]

    out += ["", "[node_cap]"]
    for state, drop in (("on", DROP_GUESS[kit]), ("off", OFF_DROP)):
        lines, command = sim(config, "node_cap", "--corner", "tt", "--at", f"vdrop={drop}",
                             "--at", "vnode=1.0", "--at", "moved=0,1")
        shares = {}
        for line in lines:
            match = LINE.match(line)
            if not match:
                sys.exit(f"unparsed line from {command}: {line}")
            at = dict(item.split("=") for item in match[3].split())
            shares[float(at["moved"])] = float(figures(match[5])["share"])
        if set(shares) != {0.0, 1.0}:
            sys.exit(f"{command} did not print both shares")
        out += [f"# {command}", f"{state}_held = {shares[0.0]}", f"{state}_moved = {shares[1.0]}"]

    for bench, prefix in BENCHES[kit]:
        start = len(out)
        for corner in RAMP_CORNERS:
            out += ramps(kit, config, corner, bench, prefix)
        nominal = [line for line in out[start:] if line.startswith(("vin = ", "t_cross_ns = "))][:2]
        out += offsets(config, nominal, bench, prefix)
    Path(f"coincidencetiler/model/data/{kit}.toml").write_text("\n".join(out) + "\n")


def ramps(kit, config, corner, bench, prefix):
    lines, command = sim(config, bench, "--corner", corner, "--at", f"vin={RAMP_INPUTS[kit]}")
    out = ["", f"[{prefix}ramp.{corner}]", f"# {command}"]
    rows = {"vin": [], "t_cross_ns": [], "vs_fit": [], "v0_fit": [], "tau_fit_ns": [], "steepest_mv_ps": [],
            "e_clock_pj": [], "e_driver_pj": [], "e_input_pj": [], "node_peak": [],
            "blocking_peak": [], "analysis_s": []}
    for line in lines:
        match = LINE.match(line)
        if not match:
            sys.exit(f"unparsed line from {command}: {line}")
        at = dict(item.split("=") for item in match[3].split())
        values = figures(match[5])
        folder = Path(f"build/signoff/{kit}.sim.{bench}/spec/{bench}/{corner}_vin_{at['vin']}")
        peaks = stress(folder / "ramp.txt")
        cost = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", (folder / "run.log").read_text())
        if not cost:
            sys.exit(f"{folder}/run.log holds no analysis time")
        rows["vin"].append(at["vin"])
        for name in ("t_cross_ns", "vs_fit", "v0_fit", "tau_fit_ns", "steepest_mv_ps", "e_clock_pj", "e_driver_pj",
                     "e_input_pj"):
            if values.get(name) in (None, "none"):
                sys.exit(f"{command} printed no {name} at vin {at['vin']}")
            rows[name].append(values[name])
        rows["node_peak"].append(f"{peaks[0]:.4f}")
        rows["blocking_peak"].append(f"{peaks[1]:.4f}")
        rows["analysis_s"].append(cost[1])
    for name, values in rows.items():
        out.append(f"{name} = [" + ", ".join(values) + "]")
    return out


def offsets(config, nominal, bench, prefix):
    """Pump offset of 40 seeds at both ends of the range: the ramps' difference when the signal ramp first
    crosses VDD, over the ramp's gain from its input just before that crossing."""
    vins = [float(v) for v in nominal[0].split("[")[1].rstrip("]").split(", ")]
    crossings = [float(v) for v in nominal[1].split("[")[1].rstrip("]").split(", ")]
    out = ["", f"[{prefix}pump_offset]"]
    ends = {"low": (vins[0], crossings[0]), "high": (vins[-1], crossings[-1])}
    lines, command = sim(config, bench, "--corner", "tt", "--samples", str(SAMPLES),
                         "--at", f"vin={ends['low'][0]},{ends['high'][0]}")
    out.append(f"# {command}")
    for end, (vin, crossing) in ends.items():
        line = next((l for l in lines if f"vin={vin}" in l), None)
        match = re.search(r"dv_mv=\S+\(sigma ([0-9.eE+-]+)\)", line or "")
        if not match:
            sys.exit(f"{command} printed no sigma of dv_mv at vin {vin}")
        probe = f"{max(crossing - 2.0, 0.5):.1f}n"
        gains, gain_command = sim(config, bench, "--corner", "tt", "--at", f"t_probe={probe}",
                                  "--at", f"vin={vin},{vin + GAIN_STEP:g}")
        probes = [float(figures(LINE.match(l)[5])["v_probe"]) for l in gains]
        if len(probes) != 2:
            sys.exit(f"{gain_command} printed {len(probes)} probes, not 2")
        gain = (probes[1] - probes[0]) / GAIN_STEP
        out += [f"# {gain_command}", f"{end}_vin = {vin}", f"{end}_dv_sigma_mv = {float(match[1])}",
                f"{end}_gain = {gain:.4f}", f"{end}_sigma_mv = {float(match[1]) / gain:.4f}"]
    return out


def stress(path):
    """Highest pump node and highest reverse voltage across a diode, from the ramp file of one run."""
    import numpy
    data = numpy.loadtxt(path)
    ramp, nodes = data[:, 1], data[:, 5::2]
    chain = numpy.column_stack([nodes, ramp])
    reverse = numpy.diff(chain, axis=1).max()
    return float(chain.max()), float(reverse)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/model_data.py KIT")
    main(sys.argv[1])
