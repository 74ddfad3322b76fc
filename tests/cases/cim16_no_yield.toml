# The cim16 target without linearity.yield.

[column]
rows = 16
mirror_ratio = 16                         # I_col = IOUTP / 16
code_low = 16                             # the DAC codes that the column serves
code_high = 255
dac_sizes = "design/dac8.sizes.toml"      # I_u comes from its [unit] i_ua
dac_full_scale_tolerance = 0.10           # the DAC's full scale reaches 2.2 mA

[linearity]
inl_lsb = 0.5
row_sigma_max = 0.040     # specification bound on sigma/I of one row at code 16
row_sigma_design = 0.032  # design review R15, 0.8 of the bound
sizing_corner = "ff"
sizing_temp_c = -40

[supply]
vdda_min_v = 3.0
vdda_max_v = 3.6
cl_below_vdda_v = 0.5     # the bench holds CL here

[row_source]
margin_v = 0.4            # V_DS over V_DSsat of the row source at ss and the top of the range, R16
aspect_steps = [1.0, 1.6, 2.5, 4.0, 6.3]  # Renard series R5; the sizing keeps the smallest that holds the margin
lengths_um = [2.0, 3.0, 4.0]               # tried after the length of equation 10

[mirror]
l_um = 1.0
reference_drop_v = 0.30   # VDDA - VREF at ss, the least of the corners

[devices]
kit = "ihp-sg13g2"
row = "sg13_hv_nmos"
mirror = "sg13_hv_pmos"
logic_n = "sg13_hv_nmos"
logic_p = "sg13_hv_pmos"
