diode_w = 1.5
diode_l = 0.5
switch_w = 0.84
switch_l = 0.15
c_ff = 20.0
