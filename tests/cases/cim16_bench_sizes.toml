[column]
rows = 16
mirror_ratio = 16
code_low = 16
code_high = 255
