[supply]
output_swing_v = 0.5
