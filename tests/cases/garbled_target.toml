# A dac8 target whose linearity table has no closing bracket.

[converter]
resolution_bits = 8
unary_bits = 6
[linearity
inl_lsb = 0.5

[cost]
unit_area_um2 = 41
slice_area_um2 = 165
decoder_3to7_area_um2 = 500
