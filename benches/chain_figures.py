import os
import re
import sys
from pathlib import Path

import numpy as np

RAW = "chain.raw"
LOG = "run.log"
NETLISTS = ("run.sp", "cells.spice")

MODELS = {"sg13_lv_nmos": "sg13g2", "sg13_lv_pmos": "sg13g2",
          "sky130_fd_pr__nfet_01v8": "sky130", "sky130_fd_pr__pfet_01v8": "sky130"}
RATINGS = {"sg13g2": 1.65, "sky130": 1.95}  # V
TERMINALS = ("d", "g", "s", "b")
PAIRS = (("g", "s", "gate and source"), ("g", "d", "gate and drain"), ("d", "s", "drain and source"))
GROUNDS = ("0", "vss")

# the reset residue covers every net of these cells but their control lines and supplies
RESET_CELLS = ("ct_stage_pair", "ct_output_pair")
CONTROLS = {"s_boost", "s_reset", "r_boost", "r_reset", "s_phi", "r_phi", "vdd", "vss"}

VALUE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


class FigureError(ValueError):
    """A run whose files cannot give a figure."""


class Waves:
    def __init__(self, path, time, voltages):
        self.path, self.time, self.voltages = path, time, voltages

    def voltage(self, net):
        if net in self.voltages:
            return self.voltages[net]
        if net in GROUNDS:
            return np.zeros_like(self.time)
        raise FigureError(f"net {net} is not in {self.path}")

    def covers(self, t, what):
        if not self.time[0] <= t <= self.time[-1] * (1 + 1e-9):
            raise FigureError(f"{what} at {t * 1e9:.6g} ns lies outside {self.path}, which runs from "
                              f"{self.time[0] * 1e9:.6g} to {self.time[-1] * 1e9:.6g} ns")


def read_raw(path):
    """Time and node voltages of the first plot of an ngspice binary raw file, voltages by net name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise FigureError(f"can't read {path}: {error.strerror or error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise FigureError(f"{path} is not an ngspice binary raw file, as it has no Binary: line")
    lines = data[:marker].decode("ascii", errors="replace").splitlines()

    # header
    fields, listed = {}, None
    for n, line in enumerate(lines):
        if line.strip().lower() == "variables:":
            listed = lines[n + 1:]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise FigureError(f"the header of {path} gives no number of variables and points") from None
    if "complex" in fields.get("flags", "").lower():
        raise FigureError(f"{path} holds complex data, not a transient run")
    if listed is None or len(listed) != count:
        raise FigureError(f"{path} lists {0 if listed is None else len(listed)} variables, "
                          f"not the {count} of its header")
    names, kinds = [], []
    for k, line in enumerate(listed):
        words = line.split()
        if len(words) < 3 or words[0] != str(k):
            raise FigureError(f"variable line {k} of {path} reads '{line.strip()}'")
        names.append(words[1].lower())
        kinds.append(words[2].lower())
    if count < 2 or names[0] != "time":
        raise FigureError(f"{path} does not begin with time and hold a vector")

    # values, one row a point
    if points < 2:
        raise FigureError(f"{path} holds {points} points, too few for a transient run")
    size = count * points * 8
    if len(data) - marker - 8 < size:
        raise FigureError(f"{path} is truncated, as it holds {len(data) - marker - 8} bytes of values, "
                          f"not the {size} of {points} points")
    values = np.frombuffer(data, "<f8", count * points, marker + 8).reshape(points, count)
    time = values[:, 0].copy()
    if not np.isfinite(time).all() or (np.diff(time) < 0).any():
        raise FigureError(f"the time in {path} is not finite and rising")
    voltages = {}
    for k, (name, kind) in enumerate(zip(names, kinds)):
        if kind == "voltage":
            net = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            voltages.setdefault(net, values[:, k].copy())
    return Waves(path, time, voltages)


def read_log(path, names):
    """The values that run.log gives under the asked names; a name it lacks is left out."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise FigureError(f"can't read {path}: {error.strerror or error}") from None
    found = {}
    for n, line in enumerate(lines, 1):
        match = VALUE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name, text = match[1].lower(), match[2]
        if text.lower() == "failed":
            raise FigureError(f"the measure {name} failed ({path} line {n})")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path} line {n} gives {name} as '{text}', which is not a number") from None
        if not np.isfinite(value):
            raise FigureError(f"{path} line {n} gives {name} as {text}")
        if found.setdefault(name, value) != value:
            raise FigureError(f"{path} gives {name} twice, as {found[name]:g} and {value:g}")
    return found


def need(found, name, path, why=None):
    if name not in found:
        raise FigureError(why or f"{path} gives no {name}; the deck must print it")
    return found[name]


def logical_lines(path, title):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"can't read {path}: {error.strerror or error}") from None
    joined = []
    for line in text.lower().splitlines()[1 if title else 0:]:
        line = re.split(r"\s[;$]\s|;", line, maxsplit=1)[0].rstrip()
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def tokens(line):
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match[0]), line)
    return re.sub(r"\s*=\s*", "=", line).split()


def read_netlists(folder):
    """Top-level element lines of run.sp and {name: (ports, element lines)} of the subcircuits of both files."""
    top, cells = [], {}
    for name in NETLISTS:
        path = folder / name
        inside, control = None, False
        for line in logical_lines(path, title=name == "run.sp"):
            words = tokens(line)
            head = words[0]
            if head == ".control":
                control = True
            elif head == ".endc":
                control = False
            elif control:
                continue
            elif head == ".subckt":
                if len(words) < 2 or inside is not None:
                    raise FigureError(f"{path} holds a .subckt line that can't be read: {line}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                inside = words[1]
                cells[inside] = (ports, [])
            elif head == ".ends":
                if inside is None:
                    raise FigureError(f"{path} holds an .ends without its .subckt")
                inside = None
            elif inside is not None and not head.startswith("."):
                cells[inside][1].append(words)
            elif name == "run.sp" and not head.startswith("."):
                top.append(words)
        if inside is not None:
            raise FigureError(f"{path} ends inside subcircuit {inside}")
    return top, cells


def element(words):
    """(model or subcircuit, nets) of one element line; the model is None for a plain element."""
    kind = words[0][0]
    if kind == "x":
        rest = [word for word in words[1:] if "=" not in word and word != "params:"]
        if len(rest) < 2:
            raise FigureError(f"the instance line '{' '.join(words)}' names no subcircuit")
        return rest[-1], rest[:-1]
    if kind == "m":
        if len(words) < 6:
            raise FigureError(f"the device line '{' '.join(words)}' has fewer than four terminals")
        return words[5], words[1:5]
    return None, words[1:3]


def expand(path, outer, cell, cells):
    """Every element inside one instance as (instance path, model, nets), nets by their names in the raw file."""
    ports, lines = cells[cell]
    if len(outer) != len(ports):
        raise FigureError(f"instance {path} gives {len(outer)} nets to {cell}, which has {len(ports)} ports")
    names = dict(zip(ports, outer))
    for words in lines:
        model, nets = element(words)
        nets = [names.get(net, net if net == "0" else f"{path}.{net}") for net in nets]
        name = f"{path}.{words[0]}"
        if model in cells:
            yield from expand(name, nets, model, cells)
        else:
            yield name, model, nets


def top_elements(top, cells):
    for words in top:
        model, nets = element(words)
        if model in cells:
            yield from expand(words[0], nets, model, cells)
        else:
            yield words[0], model, nets


def mos_devices(top, cells):
    devices = []
    for name, model, nets in top_elements(top, cells):
        if model in MODELS:
            if len(nets) != len(TERMINALS):
                raise FigureError(f"device {name} has {len(nets)} terminals, not d g s b")
            devices.append((name, model, dict(zip(TERMINALS, nets))))
    return devices


def reset_nets(top, cells):
    """Every net of the stage and output instances but their boost, reset and phase lines and supplies."""
    found = []
    for words in top:
        model, outer = element(words)
        if model not in RESET_CELLS:
            continue
        if model not in cells:
            raise FigureError(f"instance {words[0]} is a {model}, which neither netlist defines")
        ports, _ = cells[model]
        found += [net for port, net in zip(ports, outer) if port not in CONTROLS]

        # internal nets, where an extracted piece of a control line is named after it (S_BOOST__1)
        inner = words[0] + "."
        for _, _, nets in expand(words[0], outer, model, cells):
            found += [net for net in nets if net.startswith(inner) and net[len(inner):].split("__")[0] not in CONTROLS]
    if not found:
        raise FigureError(f"run.sp holds no instance of {' or '.join(RESET_CELLS)}")
    return list(dict.fromkeys(found))


def crossings(time, value, level):
    """Times at which value passes level in either direction, by linear interpolation."""
    above = value >= level
    k = np.flatnonzero(above[1:] != above[:-1])
    share = (level - value[k]) / (value[k + 1] - value[k])
    return time[k] + share * (time[k + 1] - time[k])


def ramp_figures(folder):
    log = read_log(folder / LOG, ("t_sc", "t_rc", "dvin_run"))
    t_signal = need(log, "t_sc", LOG, f"{LOG} gives no t_sc, so s_latch never crosses vdd")
    t_reference = need(log, "t_rc", LOG, f"{LOG} gives no t_rc, so r_latch never crosses vdd")
    dvin = need(log, "dvin_run", LOG)
    if dvin == 0:
        raise FigureError("dvin_run is 0, so the two sides convert the same input and give no gain")
    waves = read_raw(folder / RAW)
    time, clock = waves.time, waves.voltage("clk_vtc")
    signal, reference = waves.voltage("s_latch"), waves.voltage("r_latch")
    waves.covers(t_signal, "the crossing t_sc")

    # half period of clk_vtc that holds the crossing
    edges = crossings(time, clock, (clock.min() + clock.max()) / 2)
    k = np.searchsorted(edges, t_signal, side="right") - 1
    if k < 0 or k + 1 >= edges.size:
        raise FigureError(f"the crossing at {t_signal * 1e9:.6g} ns is not between two edges of clk_vtc "
                          f"in {waves.path}")
    begin, end = edges[k], edges[k + 1]
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise FigureError(f"the half period from {begin * 1e9:.6g} to {end * 1e9:.6g} ns holds "
                          f"{inside.sum()} samples of s_latch, fewer than two")
    steps = np.diff(time[inside])
    slopes = np.diff(signal[inside])[steps > 0] / steps[steps > 0]
    steepest = slopes.max(initial=-np.inf)
    if not steepest > 0:
        raise FigureError(f"s_latch does not rise in the half period from {begin * 1e9:.6g} to {end * 1e9:.6g} ns")

    share = (np.interp(t_signal, time, reference) - np.interp(t_signal, time, signal)) / dvin
    return {"least_gain_ps_mv": share / steepest * 1e9,
            "local_gain_ps_mv": (t_signal - t_reference) / dvin * 1e9}, []


def reset_figures(folder):
    log = read_log(folder / LOG, ("t_end_at", "next_run"))
    t_end, settle = need(log, "t_end_at", LOG), need(log, "next_run", LOG)
    nets = reset_nets(*read_netlists(folder))
    waves = read_raw(folder / RAW)
    waves.covers(t_end, "t_end")

    residues = [(abs(np.interp(t_end, waves.time, waves.voltage(net)) - settle), net) for net in nets]
    worst, net = max(residues, key=lambda pair: pair[0])
    note = f"largest reset residue {worst * 1e3:.4g} mV on {net}, against next = {settle:g} V at {t_end * 1e9:.6g} ns"
    return {"reset_worst_mv": worst * 1e3}, [note]


def stress_figures(folder, vdd):
    if not vdd > 0:
        raise FigureError(f"SIGNOFF_VDD must be a positive supply, not {vdd:g}")
    log = read_log(folder / LOG, ("t_smp_at", "t_end_at"))
    t_start, t_end = need(log, "t_smp_at", LOG), need(log, "t_end_at", LOG)
    devices = mos_devices(*read_netlists(folder))
    kits = sorted({MODELS[model] for _, model, _ in devices})
    if len(kits) != 1:
        raise FigureError("the netlists hold no MOS device of a known kit" if not kits else
                          f"the netlists mix the devices of {' and '.join(kits)}")
    rating = RATINGS[kits[0]]
    waves = read_raw(folder / RAW)
    waves.covers(t_start, "t_smp")
    waves.covers(t_end, "t_end")
    window = (waves.time >= t_start) & (waves.time <= t_end)
    if not window.any():
        raise FigureError(f"{waves.path} holds no sample from t_smp to t_end")
    time = waves.time[window]

    # largest difference of each terminal pair over the run
    worst, body = (-1.0, None, None, None), (-1.0, None, None)
    for name, _, nets in devices:
        volts = {terminal: waves.voltage(net)[window] for terminal, net in nets.items()}
        for a, b, pair in PAIRS:
            stress = np.abs(volts[a] - volts[b])
            k = int(np.argmax(stress))
            if stress[k] > worst[0]:
                worst = (float(stress[k]), name, pair, float(time[k]))
        stress = np.abs(volts["g"] - volts["b"])
        k = int(np.argmax(stress))
        if stress[k] > body[0]:
            body = (float(stress[k]), name, float(time[k]))

    notes = [f"largest stress {worst[0]:.4g} V between {worst[2]} of {worst[1]} at {worst[3] * 1e9:.6g} ns",
             f"largest gate to body {body[0]:.4g} V on {body[1]} at {body[2] * 1e9:.6g} ns"]
    return {"stress_ratio": worst[0] / max(rating, vdd), "stress_worst_v": worst[0], "stress_gb_v": body[0]}, notes


def main(argv):
    figures = ("ramp", "reset", "stress")
    if len(argv) != 2 or argv[1] not in figures:
        print(f"chain_figures: give one of {', '.join(figures)}", file=sys.stderr)
        return 2
    figure = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if figure == "stress":
            try:
                vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError) as problem:
                raise FigureError(f"SIGNOFF_VDD must hold a number ({problem})") from None
            values, notes = stress_figures(folder, vdd)
        else:
            values, notes = (ramp_figures if figure == "ramp" else reset_figures)(folder)
    except FigureError as problem:
        print(f"chain_{figure}: {problem}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"chain_{figure}: {note}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
