# written by python -m nousel.analysis.calboost case
run = "the .ci/run of commit f4cee6b (row cal_level at tt: cal[0] at the end of the write pulse, on vn through Msel)"
vdd = 0.6
vn_v = -0.513373
cb_ff = 1570.13
# wiring from the following nets to kick, which adds to cb
kick_ff = 8.90243

[load_ff]
cell_gates = 12.4255
cell_wiring = 27.6968
driver_wiring = 43.4973
driver_junctions = 13.7279
driver_overlaps = 22.4356
driver_channels = 7.14848
well = 135.156
