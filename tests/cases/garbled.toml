diode_w = 1.5
c_ff = = 20
