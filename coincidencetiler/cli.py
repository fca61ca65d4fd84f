import argparse
import re
import sys
import tomllib
from pathlib import Path

from coincidencetiler import kits
from coincidencetiler.primitives import cell
from coincidencetiler.writers import gds, spice

PREFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


class BuildError(Exception):
    pass


def si(text, unit_scale, name):
    """A value such as 12f or 0.5u in the given unit (1e-15 for fF, 1e-6 for um); a bare number is in that unit."""
    match = NUMBER.match(text.strip())
    if not match:
        raise BuildError(f"--{name} {text!r} is not a number")
    value, prefix = float(match[1]), match[2]
    return value if not prefix else value * PREFIXES[prefix] / unit_scale


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise BuildError(message)


def parser():
    top = Parser(prog="coincidencetiler", description="matched primitives for time-domain flash-ADC slices")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    build = commands.add_parser("build", help="write the netlist and GDS of one cell under OUT/KIT")
    build.add_argument("--kit", required=True)
    build.add_argument("--cell", required=True)
    build.add_argument("--params", type=Path, help="TOML file of the cell's parameters")
    build.add_argument("--c", help="capacitor, 12f or a bare number in fF")
    build.add_argument("--diode-w", help="diode width, 1u or a bare number in um")
    build.add_argument("--diode-l", help="diode length")
    build.add_argument("--switch-w", help="switch width")
    build.add_argument("--switch-l", help="switch length")
    build.add_argument("--units", type=int, help="capacitor units a side (ct_mim_pair)")
    build.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                       help="any parameter of the cell, a bare number in the unit of its range or with a prefix "
                            "(1u, 12f)")
    build.add_argument("--name", help="name of the built cell, for a variant of the cell's own")
    build.add_argument("--out", type=Path, default=Path("build"))
    model = commands.add_parser("model", help="print the hand model's operating point of a kit with every margin")
    model.add_argument("--kit", required=True)
    model.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                       help="another value of the operating point, in SI units (hold=1.5e-12, stages=7)")
    return top


def read_params(path):
    try:
        text = path.read_text()
    except OSError as problem:
        raise BuildError(f"can't read the parameter file {path}: {problem.strerror}")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise BuildError(f"the parameter file {path} is not valid TOML: {problem}")
    if not table:
        raise BuildError(f"the parameter file {path} holds no parameter")
    return table


UNIT_SCALES = {" um": 1e-6, " fF": 1e-15}


def named(texts, module):
    """--param NAME=VALUE pairs, each checked against the cell's own parameters and read in its unit."""
    params = {}
    for text in texts:
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or not name:
            raise BuildError(f"--param {text!r} is not NAME=VALUE")
        if name not in module.DEFAULTS:
            raise BuildError(f"unknown parameter {name}; known: {', '.join(sorted(module.DEFAULTS))}")
        unit = module.LARGEST.get(name, (None, ""))[1]
        if unit in UNIT_SCALES:
            params[name] = si(value, UNIT_SCALES[unit], f"param {name}")
        else:
            try:
                params[name] = int(value)
            except ValueError:
                raise BuildError(f"--param {name} {value!r} is not a whole number")
    return params


def given(args, module=None):
    params = read_params(args.params) if args.params else {}
    for option, name, scale in (("c", "c_ff", 1e-15), ("diode_w", "diode_w", 1e-6), ("diode_l", "diode_l", 1e-6),
                                ("switch_w", "switch_w", 1e-6), ("switch_l", "switch_l", 1e-6)):
        value = getattr(args, option)
        if value is not None:
            params[name] = si(value, scale, option.replace("_", "-"))
    if args.units is not None:
        params["units"] = args.units
    if args.param:
        params.update(named(args.param, module or cell(args.cell)))
    return params


def build(args):
    kit = kits.load(args.kit)
    module = cell(args.cell)
    params = given(args, module)
    if args.name is not None and not CELL_NAME.match(args.name):
        raise BuildError(f"--name {args.name!r} is not a cell name")
    record = module.build(kit, params)
    record.cell = args.name or record.cell
    netlist = spice.netlist(record)
    layout = gds.layout(record)

    folder = args.out / kit.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{record.cell}.spice").write_text(netlist)
    layout.write(str(folder / f"{record.cell}.gds"))
    return folder / record.cell


def operating_point(args):
    from dataclasses import fields, replace
    from coincidencetiler.model import point
    if args.kit not in point.CHOICES:
        raise BuildError(f"no operating point for kit {args.kit!r}; known: {', '.join(sorted(point.CHOICES))}")
    choice = point.CHOICES[args.kit]
    kinds = {f.name: f.type for f in fields(choice)}
    changes = {}
    known = sorted(n for n, kind in kinds.items() if kind in (float, int)) + ["body", "start"]
    for text in args.param:
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or name not in known:
            raise BuildError(f"--param {text!r} is not NAME=VALUE of the operating point; known: {', '.join(known)}")
        if kinds[name] is str:
            changes[name] = value.strip()
            continue
        try:
            changes[name] = int(value) if kinds[name] is int else float(value)
        except ValueError:
            raise BuildError(f"--param {text!r}: {value!r} is not a number")
    text, rows = point.table(args.kit, replace(choice, **changes))
    print(text)
    return 0 if all(row["meets"] for row in rows if row["gates"]) else 1


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        if args.command == "model":
            return operating_point(args)
        stem = build(args)
    except (BuildError, kits.KitError, ValueError) as problem:
        print(f"coincidencetiler: error: {problem}", file=sys.stderr)
        return 2
    print(f"wrote {stem}.spice and {stem}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
