from coincidencetiler.devices import mim, mos

GENERATORS = {"nfet": mos.NFET, "pfet": mos.PFET, "mim": mim}


def generator(kind):
    if kind not in GENERATORS:
        raise ValueError(f"no generator for device kind {kind}")
    return GENERATORS[kind]
