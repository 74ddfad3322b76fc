# A cim16 sizes file cut off in its [bias] table, as by an interrupted write.

[target]
file = "design/cim16.target.toml"
process = "design/process.toml"
dac_sizes = "design/dac8.sizes.toml"
kit = "ihp-sg13g2"

[column]
rows = 16
mirror_ratio = 16
code_low = 16
code_high = 255
i_u_ua = 7.8431
i_col_low_ua = 7.8431        # code 16
i_col_nominal_high_ua = 125.0 # code 255 at 2.0 mA
i_col_high_ua = 137.5        # code 255 at the DAC's upper full scale, 2.2 mA
cl_below_vdda_v = 0.5        # the bench holds CL here

[row_source]
device = "sg13_hv_nmos"
w_um = 7.5
l_um = 3.0
aspect = 2.5

[switch]                     # x, w and dump switches of a row
device = "sg13_hv_nmos"
w_um = 4.0
l_um = 0.45

[row_inverter]               # X to the dump switch's gate
wn_um = 1.0
ln_um = 0.45
wp_um = 2.0
lp_um = 0.4

[latch]
wn_um = 1.0
ln_um = 0.45
wp_um = 0.5
lp_um = 1.0

[access]
w_um = 1.0
l_um = 0.45

[driver]                     # write drivers of BL and BLB
wn_um = 4.0
ln_um = 0.45
wp_um = 8.0
lp_um = 0.4

[foot]
series = 4
parallel = 4

[mirror]                     # one unit; 16 on the input side, 1 on the output side
device = "sg13_hv_pmos"
w_um = 120.0                 # total width of the unit's fingers
l_um = 1.0
fingers = 12
input_units = 16
output_units = 1

[cascode]
w_um = 100.0
l_um = 0.5
fingers = 10

[replica]
w_um = 7.3
l_um = 0.5

[amplifier]
follower_w_um = 4.0
follower_l_um = 1.0
pair_w_um = 4.0
pair_l_um = 1.0
load_w_um = 4.0
load_l_um = 2.0

[bias]
w_um = 8.0                   # nmos diode, tail and sinks, all 1:1
l_um = 2.0
resistor = "rhigh"
resistor_w_um = 1.0
bias_resistor_l_um = 173.0   # VDDA to the diode, about 9.7 uA
