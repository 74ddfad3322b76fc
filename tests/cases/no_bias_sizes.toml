# A dac8 sizes file cut off before its [bias] table.

[target]
file = "design/dac8.target.toml"
process = "design/process.toml"
kit = "ihp-sg13g2"

[unit]
device = "sg13_hv_nmos"
w_um = 2.35
l_um = 5.435
i_ua = 7.8431
overdrive_tt_v = 0.5833
aspect_eq12 = 0.4366
area_eq10_um2 = 12.6463

[cascode]
device = "sg13_hv_nmos"
w_um = 2.35
l_um = 0.45

[switch]
device = "sg13_hv_nmos"
w_um = 2.35
l_um = 0.45

[latch]
wn_um = 0.6
ln_um = 0.45
wp_um = 1.0
lp_um = 0.4

[driver]
wn_um = 1.0
ln_um = 0.45
wp_um = 2.0
lp_um = 0.4
