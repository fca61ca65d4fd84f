from coincidencetiler.devices import mim
from coincidencetiler.geometry import snap_up


def positive(params, names):
    for name in names:
        value = params[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"parameter {name} must be a number, not {value!r}")
        if not value > 0:
            raise ValueError(f"parameter {name} must be positive, not {value:g}")


def at_most(params, largest):
    """Upper ends of a cell's ranges, as {name: (value, unit)}; the devices hold the lower ends."""
    for name, (limit, unit) in largest.items():
        if params[name] > limit * (1 + 1e-9):
            raise ValueError(f"parameter {name} must be at most {limit:g}{unit}, not {params[name]:g}{unit}")


def merged(defaults, given):
    unknown = set(given) - set(defaults)
    if unknown:
        raise ValueError(f"unknown parameter {sorted(unknown)[0]}; known: {', '.join(sorted(defaults))}")
    return {**defaults, **given}


def checked(defaults, largest, given):
    """The cell's parameters, the given ones over its defaults, each a positive number within its range."""
    params = merged(defaults, given or {})
    positive(params, defaults)
    at_most(params, largest)
    return params


def plate_clearance(kit):
    """Distance from the axis to a bottom plate's inner edge, so that the plates across the axis keep their
    spacing, each MIM keeps its spacing to the other side's plate, and the top plate metals keep theirs at the
    smallest MIM."""
    enclosure = kit.nm("mim.bottom_enclosure")
    overhang = mim.top_overhang(kit, round(kit.smallest_mim_side_um() * 1000))
    top = kit.mim_metals[2]
    gap = max(kit.nm("mim.bottom_space"), kit.nm_if("mim.unrelated_space") - enclosure,
              kit.nm(f"{top}.space") + 2 * (overhang - enclosure))
    return snap_up(gap, 2 * kit.grid) // 2


def shape(shapes, layer):
    return next(box for name, box in shapes if name == layer)
