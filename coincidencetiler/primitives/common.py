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


def plate_clearance(kit):
    """Distance from the axis to a bottom plate's inner edge, so that plates across the axis keep capm.2b
    and each capm keeps capm.11 from the other side's plate."""
    gap = max(kit.nm("capm.2b"), kit.nm("capm.11") - kit.nm("capm.3"))
    return snap_up(gap, 2 * kit.grid) // 2


def shape(shapes, layer):
    return next(box for name, box in shapes if name == layer)
