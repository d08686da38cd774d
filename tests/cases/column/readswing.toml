# readswing and column_read on the schematic, WL rising 6 ns before sae
# current_na, leakage_na and line_ff: readswing; swing_mv and swing_50mv_ns: column_read

[tt]
current_na = 2623
leakage_na = 0.001409
line_ff = 19.27
time_ns = 6
swing_mv = 223.8
swing_50mv_ns = 0.370

[ss_cold]
current_na = 385.8
leakage_na = 2.402e-05
line_ff = 19.34
time_ns = 6
swing_mv = 101.5
swing_50mv_ns = 2.260

[ff_hot]
current_na = 7009
leakage_na = 0.415
line_ff = 19.45
time_ns = 6
swing_mv = 382.2
swing_50mv_ns = 0.167

[sf]
current_na = 4201
leakage_na = 0.006913
line_ff = 19.35
time_ns = 6
swing_mv = 197.2
swing_50mv_ns = 0.292

[fs]
current_na = 1499
leakage_na = 0.0003987
line_ff = 22.86
time_ns = 6
swing_mv = 240.1
swing_50mv_ns = 0.578
