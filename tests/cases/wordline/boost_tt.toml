# written by python -m nousel.analysis.boost case
run = "the .ci/run of commit 4962d22 (signoff run of signoff/sram8t.toml, row vppn_peak at tt)"
vdd = 0.6
vppn_peak_v = 0.7938
cb_ff = 78.912
# wiring from the boosted nets to kick, which adds to cb
kick_ff = 1.96099

[load_ff]
driver_wiring = 17.4788
driver_channels = 5.20243
driver_overlaps = 27.2022
driver_junctions = 10.0534
wells = 80.1907
cell_wiring = 10.5066
cell_gates = 3.98468
