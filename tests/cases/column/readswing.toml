# scratch signoff sim runs on the extracted netlists of the tree at commit f38dbfe: column_read and readswing at tt, ss_cold, ff_hot, sf and fs
# written by python -m nousel.analysis.readswing case
# the figures of a corner come from column_read, the currents and line_ff from the readswing deck,
# and swing_mv and swing_50mv_ns of a line from that line in the column_read waves

[tt]
time_ns = 20
swing_mv = 206.1
swing_50mv_ns = 1.308
read_na = 2623.14
read_bar_na = 2623.14
leakage_na = 0.00135975
leakage_bar_na = 0.00135975

[tt.dbl0]
line_ff = 53.1226
wire_ff = 36.091
swing_mv = 238.991
swing_50mv_ns = 0.862934
linear = false

[tt.dblb0]
line_ff = 52.3236
wire_ff = 35.2536
swing_mv = 231.454
swing_50mv_ns = 1.07289
linear = false

[tt.dbl1]
line_ff = 62.0752
wire_ff = 45.0184
swing_mv = 206.052
swing_50mv_ns = 1.30836
linear = false

[tt.dblb1]
line_ff = 59.4603
wire_ff = 42.3629
swing_mv = 209.981
swing_50mv_ns = 1.22816
linear = false

[ss_cold]
time_ns = 20
swing_mv = 96.8
swing_50mv_ns = 8.277
read_na = 385.826
read_bar_na = 385.826
leakage_na = 1.70529e-05
leakage_bar_na = 1.70529e-05

[ss_cold.dbl0]
line_ff = 53.2289
wire_ff = 36.091
swing_mv = 123.363
swing_50mv_ns = 5.26021
linear = false

[ss_cold.dblb0]
line_ff = 52.4161
wire_ff = 35.2536
swing_mv = 111.774
swing_50mv_ns = 6.76682
linear = false

[ss_cold.dbl1]
line_ff = 62.1712
wire_ff = 45.0184
swing_mv = 96.8244
swing_50mv_ns = 8.27659
linear = false

[ss_cold.dblb1]
line_ff = 59.5543
wire_ff = 42.3629
swing_mv = 100.306
swing_50mv_ns = 7.71263
linear = false

[ff_hot]
time_ns = 20
swing_mv = 357.2
swing_50mv_ns = 0.547
read_na = 7009.27
read_bar_na = 7009.27
leakage_na = 0.414712
leakage_bar_na = 0.414712

[ff_hot.dbl0]
line_ff = 50.9437
wire_ff = 36.091
swing_mv = 406.358
swing_50mv_ns = 0.380638
linear = false

[ff_hot.dblb0]
line_ff = 50.1496
wire_ff = 35.2536
swing_mv = 401.125
swing_50mv_ns = 0.440252
linear = false

[ff_hot.dbl1]
line_ff = 59.8991
wire_ff = 45.0184
swing_mv = 357.158
swing_50mv_ns = 0.54728
linear = false

[ff_hot.dblb1]
line_ff = 57.2891
wire_ff = 42.3629
swing_mv = 363.072
swing_50mv_ns = 0.50584
linear = false

[sf]
time_ns = 20
swing_mv = 183.2
swing_50mv_ns = 0.964
read_na = 4200.76
read_bar_na = 4200.76
leakage_na = 0.00683406
leakage_bar_na = 0.00683406

[sf.dbl0]
line_ff = 53.6666
wire_ff = 36.091
swing_mv = 213.253
swing_50mv_ns = 0.646201
linear = false

[sf.dblb0]
line_ff = 52.859
wire_ff = 35.2536
swing_mv = 205.616
swing_50mv_ns = 0.795344
linear = false

[sf.dbl1]
line_ff = 62.6219
wire_ff = 45.0184
swing_mv = 183.151
swing_50mv_ns = 0.964479
linear = false

[sf.dblb1]
line_ff = 60.0056
wire_ff = 42.3629
swing_mv = 186.75
swing_50mv_ns = 0.909335
linear = false

[fs]
time_ns = 20
swing_mv = 220.1
swing_50mv_ns = 2.129
read_na = 1499.28
read_bar_na = 1499.28
leakage_na = 0.000356354
leakage_bar_na = 0.000356354

[fs.dbl0]
line_ff = 55.6358
wire_ff = 36.091
swing_mv = 255.864
swing_50mv_ns = 1.40309
linear = false

[fs.dblb0]
line_ff = 54.8419
wire_ff = 35.2536
swing_mv = 248.133
swing_50mv_ns = 1.72772
linear = false

[fs.dbl1]
line_ff = 64.5776
wire_ff = 45.0184
swing_mv = 220.125
swing_50mv_ns = 2.12855
linear = false

[fs.dblb1]
line_ff = 61.9668
wire_ff = 42.3629
swing_mv = 224.52
swing_50mv_ns = 1.98746
linear = false
