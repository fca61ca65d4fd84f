gate_w = 1.0
