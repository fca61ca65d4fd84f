diode_w = "wide"
