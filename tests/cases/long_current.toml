# The dac8 target at 0.2 mA full scale, which needs a unit longer than 10 um.

[converter]
resolution_bits = 8
unary_bits = 6
binary_bits = 2
full_scale_ma = 0.2
unary_weight = 4          # units in each thermometer cell

[linearity]
inl_lsb = 0.5
yield = 0.9973
unit_sigma_max = 0.010    # specification bound on sigma/I of one unit
unit_sigma_design = 0.008 # design target, leaves room for the 60-sample estimate
sizing_corner = "ff"
sizing_temp_c = -40

[supply]
vdda_min_v = 3.0
vdda_nom_v = 3.3
vdda_max_v = 3.6
vddd_min_v = 3.0
output_swing_v = 0.5      # each output sits between VDDA - 0.5 V and VDDA
saturation_margin_v = 0.25

[output]
load_ohm = 250
z_lsb_design_mohm = 16

[devices]
kit = "ihp-sg13g2"
source = "sg13_hv_nmos"
logic_n = "sg13_hv_nmos"
logic_p = "sg13_hv_pmos"

[cost]
unit_area_um2 = 41
slice_area_um2 = 165
decoder_3to7_area_um2 = 500
