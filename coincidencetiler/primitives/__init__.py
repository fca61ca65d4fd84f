from coincidencetiler.primitives import mim_pair, pfet_pair, pump_pair

CELLS = {"ct_pump_pair": pump_pair, "ct_mim_pair": mim_pair, "ct_pfet_pair": pfet_pair}


def cell(name):
    if name not in CELLS:
        raise ValueError(f"unknown cell {name!r}; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[name]
