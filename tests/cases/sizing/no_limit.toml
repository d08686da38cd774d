kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.6
temp = 27

[[spec]]
name = "hold_snm"
figure = "hold.snm_mv"
min = 120

[[spec]]
name = "dummy_read_snm"
figure = "dummy_read.snm_mv"
min = 60

[[spec]]
name = "write_margin"
figure = "write.margin_mv"
min = 100

[[spec]]
name = "write_pulse"
figure = "write_pulse.margin_mv"
min = 100

[[spec]]
name = "hold_snm_6t"
figure = "hold_6t.snm_mv"
min = 120

[[spec]]
name = "dummy_read_snm_6t"
figure = "dummy_read_6t.snm_mv"
min = 60

[[spec]]
name = "write_margin_6t"
figure = "write_6t.margin_mv"
