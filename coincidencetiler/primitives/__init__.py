from coincidencetiler.primitives import (arbiter, clock_gate_pair, enable_pair, latch_pair, mim_pair, output_pair,
                                         pfet_pair, pump_pair, sampler_pair, stage_pair)

CELLS = {"ct_pump_pair": pump_pair, "ct_mim_pair": mim_pair, "ct_pfet_pair": pfet_pair,
         "ct_latch_pair": latch_pair,
         "ct_enable_pair": enable_pair, "ct_clock_gate_pair": clock_gate_pair, "ct_arbiter": arbiter,
         "ct_stage_pair": stage_pair, "ct_output_pair": output_pair, "ct_sampler_pair": sampler_pair}


def cell(name):
    if name not in CELLS:
        raise ValueError(f"unknown cell {name!r}; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[name]
