# A cim16 sizes file whose row source width has lost its value.

[row_source]
device = "sg13_hv_nmos"
w_um =
l_um = 3.0
