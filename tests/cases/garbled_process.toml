# Process data cut off inside a list.

kit = "ihp-sg13g2"
sweep_width_um = 2.0

[device.sg13_hv_nmos]
l_um = [0.45, 0.6, 1.0,
