# A dac8 target whose linearity table has no closing bracket.

[converter]
resolution_bits = 8
unary_bits = 6
[linearity
inl_lsb = 0.5
