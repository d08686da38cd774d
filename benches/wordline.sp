Bootstrapped wordline of wl_driver, row 3 selected for the longest pulse with its cells and the seven idle rows as in the 8x8 tile

xdut en0 en1 en2 en3 en4 en5 en6 en7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 boost kick vppn vdd vss wl_driver

* n-well junction of vppn, which extraction does not see
.include "$ROOT/build/netlist/wl_driver_wells.spice"

* supplies, and bitlines held at vdd as in standby
vvdd vdd 0 {vdd}
vvss vss 0 0
vcal cal 0 0
vbl bl 0 {vdd}

* row 3 is enabled at 2 ns for 50 ns, the longest wordline pulse; boost follows 1 ns later
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 pulse(0 {vdd} 2n 100p 100p 50n 1u)
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0
vboost boost 0 pulse(0 {vdd} 3n 100p 100p 49n 1u)

* cell loads, written by python -m nousel.benches.wordline
xc0_0 bl bl wl0 cal vdd vss bitcell8t
xc0_1 bl bl wl0 cal vdd vss bitcell8t
xc0_2 bl bl wl0 cal vdd vss bitcell8t
xc0_3 bl bl wl0 cal vdd vss bitcell8t
xc0_4 bl bl wl0 cal vdd vss bitcell8t
xc0_5 bl bl wl0 cal vdd vss bitcell8t
xc0_6 bl bl wl0 cal vdd vss bitcell8t
xc0_7 bl bl wl0 cal vdd vss bitcell8t
xc1_0 bl bl wl1 cal vdd vss bitcell8t
xc1_1 bl bl wl1 cal vdd vss bitcell8t
xc1_2 bl bl wl1 cal vdd vss bitcell8t
xc1_3 bl bl wl1 cal vdd vss bitcell8t
xc1_4 bl bl wl1 cal vdd vss bitcell8t
xc1_5 bl bl wl1 cal vdd vss bitcell8t
xc1_6 bl bl wl1 cal vdd vss bitcell8t
xc1_7 bl bl wl1 cal vdd vss bitcell8t
xc2_0 bl bl wl2 cal vdd vss bitcell8t
xc2_1 bl bl wl2 cal vdd vss bitcell8t
xc2_2 bl bl wl2 cal vdd vss bitcell8t
xc2_3 bl bl wl2 cal vdd vss bitcell8t
xc2_4 bl bl wl2 cal vdd vss bitcell8t
xc2_5 bl bl wl2 cal vdd vss bitcell8t
xc2_6 bl bl wl2 cal vdd vss bitcell8t
xc2_7 bl bl wl2 cal vdd vss bitcell8t
xc3_0 bl bl wl3 cal vdd vss bitcell8t
xc3_1 bl bl wl3 cal vdd vss bitcell8t
xc3_2 bl bl wl3 cal vdd vss bitcell8t
xc3_3 bl bl wl3 cal vdd vss bitcell8t
xc3_4 bl bl wl3 cal vdd vss bitcell8t
xc3_5 bl bl wl3 cal vdd vss bitcell8t
xc3_6 bl bl wl3 cal vdd vss bitcell8t
xc3_7 bl bl wl3 cal vdd vss bitcell8t
xc4_0 bl bl wl4 cal vdd vss bitcell8t
xc4_1 bl bl wl4 cal vdd vss bitcell8t
xc4_2 bl bl wl4 cal vdd vss bitcell8t
xc4_3 bl bl wl4 cal vdd vss bitcell8t
xc4_4 bl bl wl4 cal vdd vss bitcell8t
xc4_5 bl bl wl4 cal vdd vss bitcell8t
xc4_6 bl bl wl4 cal vdd vss bitcell8t
xc4_7 bl bl wl4 cal vdd vss bitcell8t
xc5_0 bl bl wl5 cal vdd vss bitcell8t
xc5_1 bl bl wl5 cal vdd vss bitcell8t
xc5_2 bl bl wl5 cal vdd vss bitcell8t
xc5_3 bl bl wl5 cal vdd vss bitcell8t
xc5_4 bl bl wl5 cal vdd vss bitcell8t
xc5_5 bl bl wl5 cal vdd vss bitcell8t
xc5_6 bl bl wl5 cal vdd vss bitcell8t
xc5_7 bl bl wl5 cal vdd vss bitcell8t
xc6_0 bl bl wl6 cal vdd vss bitcell8t
xc6_1 bl bl wl6 cal vdd vss bitcell8t
xc6_2 bl bl wl6 cal vdd vss bitcell8t
xc6_3 bl bl wl6 cal vdd vss bitcell8t
xc6_4 bl bl wl6 cal vdd vss bitcell8t
xc6_5 bl bl wl6 cal vdd vss bitcell8t
xc6_6 bl bl wl6 cal vdd vss bitcell8t
xc6_7 bl bl wl6 cal vdd vss bitcell8t
xc7_0 bl bl wl7 cal vdd vss bitcell8t
xc7_1 bl bl wl7 cal vdd vss bitcell8t
xc7_2 bl bl wl7 cal vdd vss bitcell8t
xc7_3 bl bl wl7 cal vdd vss bitcell8t
xc7_4 bl bl wl7 cal vdd vss bitcell8t
xc7_5 bl bl wl7 cal vdd vss bitcell8t
xc7_6 bl bl wl7 cal vdd vss bitcell8t
xc7_7 bl bl wl7 cal vdd vss bitcell8t
* the selected row holds both values
.ic v(xc3_0.dn)={vdd} v(xc3_0.dnb)=0
.ic v(xc3_1.dnb)={vdd} v(xc3_1.dn)=0
.ic v(xc3_2.dn)={vdd} v(xc3_2.dnb)=0
.ic v(xc3_3.dnb)={vdd} v(xc3_3.dn)=0
.ic v(xc3_4.dn)={vdd} v(xc3_4.dnb)=0
.ic v(xc3_5.dnb)={vdd} v(xc3_5.dn)=0
.ic v(xc3_6.dn)={vdd} v(xc3_6.dnb)=0
.ic v(xc3_7.dnb)={vdd} v(xc3_7.dn)=0
* end of cell loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The largest step is 0.1 ns in place of 20 ps, for the CI budget on two cores. In scratch runs
* of signoff sim at every corner the boost and write errors agreed within 0.07 percentage points,
* every level within 0.7 mV and the rise and kick within 0.006 ns, from 626 time points instead
* of 3026 (9 s against 32 s at tt). With 0.2 ns the boost error at fs moved by 0.16 points.
tran 0.1n 60n 0 0.1n
wrdata wordline.txt v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(vppn) v(kick)
.endc

.end
