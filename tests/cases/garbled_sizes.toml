# A dac8 sizes file whose unit width has lost its value.

[unit]
device = "sg13_hv_nmos"
w_um =
l_um = 5.435
