# written by python -m nousel.analysis.calboost case
run = "ngspice 45 transient at tt 27 C of signoff's Magic extraction of the uncommitted cal_driver layout on b35b151 with its isolbox element and 16 bitcell8t on each cal line, write of group 0, least vn after the kick (11.1 ns), scratch deck /tmp/calboost/kick_tt.sp until the bench cal prints this level"
vdd = 0.6
vn_v = -0.51261
cb_ff = 1430.59
# wiring from the following nets to kick, which adds to cb
kick_ff = 8.00069

[load_ff]
cell_gates = 12.4255
cell_wiring = 27.6968
driver_wiring = 42.0454
driver_junctions = 11.0849
driver_overlaps = 18.2687
driver_channels = 5.76379
well = 124.538
