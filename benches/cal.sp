Capacitive negative CAL of cal_driver, a read and then a write of group 0, with the cells of the 8x8 tile on every CAL line

xdut rd wr en0 en1 en2 en3 cal0 cal1 cal2 cal3 vn kick vdd vss cal_driver

* isolated p-well of vn, which extraction does not see
.include "$ROOT/build/netlist/cal_driver_wells.spice"

* supplies, and the cells' bitlines and wordlines in standby
vvdd vdd 0 {vdd}
vvss vss 0 0
vbl load_bl 0 {vdd}
vwl load_wl 0 0

* group 0 is selected throughout
ven0 en0 0 {vdd}
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0

* The write pulse of the wordline, which this bench leaves out, starts a setup time after wr
* rises and lasts 10 ns. wr falls at its end.
.param edge=100p read_start=2n read_length=30n write_start=50n setup=26n pulse=10n
vrd rd 0 pulse(0 {vdd} {read_start} {edge} {edge} {read_length-edge} 1u)
vwr wr 0 pulse(0 {vdd} {write_start} {edge} {edge} {setup+pulse-edge} 1u)

* cell loads, written by python -m nousel.benches.cal
xc0_0 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc0_1 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc0_2 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc0_3 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc0_4 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc0_5 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc0_6 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc0_7 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc1_0 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc1_1 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc1_2 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc1_3 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc1_4 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc1_5 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc1_6 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc1_7 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc2_0 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc2_1 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc2_2 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc2_3 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc2_4 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc2_5 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc2_6 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc2_7 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc3_0 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc3_1 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc3_2 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc3_3 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc3_4 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc3_5 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc3_6 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc3_7 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc4_0 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc4_1 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc4_2 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc4_3 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc4_4 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc4_5 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc4_6 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc4_7 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc5_0 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc5_1 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc5_2 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc5_3 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc5_4 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc5_5 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc5_6 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc5_7 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc6_0 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc6_1 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc6_2 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc6_3 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc6_4 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc6_5 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc6_6 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc6_7 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc7_0 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc7_1 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc7_2 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc7_3 load_bl load_bl load_wl cal3 vdd vss bitcell8t
xc7_4 load_bl load_bl load_wl cal0 vdd vss bitcell8t
xc7_5 load_bl load_bl load_wl cal1 vdd vss bitcell8t
xc7_6 load_bl load_bl load_wl cal2 vdd vss bitcell8t
xc7_7 load_bl load_bl load_wl cal3 vdd vss bitcell8t
* every CAL line holds eight cells of each value
.ic v(xc0_0.dn)={vdd} v(xc0_0.dnb)=0
.ic v(xc0_1.dnb)={vdd} v(xc0_1.dn)=0
.ic v(xc0_2.dn)={vdd} v(xc0_2.dnb)=0
.ic v(xc0_3.dnb)={vdd} v(xc0_3.dn)=0
.ic v(xc0_4.dn)={vdd} v(xc0_4.dnb)=0
.ic v(xc0_5.dnb)={vdd} v(xc0_5.dn)=0
.ic v(xc0_6.dn)={vdd} v(xc0_6.dnb)=0
.ic v(xc0_7.dnb)={vdd} v(xc0_7.dn)=0
.ic v(xc1_0.dnb)={vdd} v(xc1_0.dn)=0
.ic v(xc1_1.dn)={vdd} v(xc1_1.dnb)=0
.ic v(xc1_2.dnb)={vdd} v(xc1_2.dn)=0
.ic v(xc1_3.dn)={vdd} v(xc1_3.dnb)=0
.ic v(xc1_4.dnb)={vdd} v(xc1_4.dn)=0
.ic v(xc1_5.dn)={vdd} v(xc1_5.dnb)=0
.ic v(xc1_6.dnb)={vdd} v(xc1_6.dn)=0
.ic v(xc1_7.dn)={vdd} v(xc1_7.dnb)=0
.ic v(xc2_0.dn)={vdd} v(xc2_0.dnb)=0
.ic v(xc2_1.dnb)={vdd} v(xc2_1.dn)=0
.ic v(xc2_2.dn)={vdd} v(xc2_2.dnb)=0
.ic v(xc2_3.dnb)={vdd} v(xc2_3.dn)=0
.ic v(xc2_4.dn)={vdd} v(xc2_4.dnb)=0
.ic v(xc2_5.dnb)={vdd} v(xc2_5.dn)=0
.ic v(xc2_6.dn)={vdd} v(xc2_6.dnb)=0
.ic v(xc2_7.dnb)={vdd} v(xc2_7.dn)=0
.ic v(xc3_0.dnb)={vdd} v(xc3_0.dn)=0
.ic v(xc3_1.dn)={vdd} v(xc3_1.dnb)=0
.ic v(xc3_2.dnb)={vdd} v(xc3_2.dn)=0
.ic v(xc3_3.dn)={vdd} v(xc3_3.dnb)=0
.ic v(xc3_4.dnb)={vdd} v(xc3_4.dn)=0
.ic v(xc3_5.dn)={vdd} v(xc3_5.dnb)=0
.ic v(xc3_6.dnb)={vdd} v(xc3_6.dn)=0
.ic v(xc3_7.dn)={vdd} v(xc3_7.dnb)=0
.ic v(xc4_0.dn)={vdd} v(xc4_0.dnb)=0
.ic v(xc4_1.dnb)={vdd} v(xc4_1.dn)=0
.ic v(xc4_2.dn)={vdd} v(xc4_2.dnb)=0
.ic v(xc4_3.dnb)={vdd} v(xc4_3.dn)=0
.ic v(xc4_4.dn)={vdd} v(xc4_4.dnb)=0
.ic v(xc4_5.dnb)={vdd} v(xc4_5.dn)=0
.ic v(xc4_6.dn)={vdd} v(xc4_6.dnb)=0
.ic v(xc4_7.dnb)={vdd} v(xc4_7.dn)=0
.ic v(xc5_0.dnb)={vdd} v(xc5_0.dn)=0
.ic v(xc5_1.dn)={vdd} v(xc5_1.dnb)=0
.ic v(xc5_2.dnb)={vdd} v(xc5_2.dn)=0
.ic v(xc5_3.dn)={vdd} v(xc5_3.dnb)=0
.ic v(xc5_4.dnb)={vdd} v(xc5_4.dn)=0
.ic v(xc5_5.dn)={vdd} v(xc5_5.dnb)=0
.ic v(xc5_6.dnb)={vdd} v(xc5_6.dn)=0
.ic v(xc5_7.dn)={vdd} v(xc5_7.dnb)=0
.ic v(xc6_0.dn)={vdd} v(xc6_0.dnb)=0
.ic v(xc6_1.dnb)={vdd} v(xc6_1.dn)=0
.ic v(xc6_2.dn)={vdd} v(xc6_2.dnb)=0
.ic v(xc6_3.dnb)={vdd} v(xc6_3.dn)=0
.ic v(xc6_4.dn)={vdd} v(xc6_4.dnb)=0
.ic v(xc6_5.dnb)={vdd} v(xc6_5.dn)=0
.ic v(xc6_6.dn)={vdd} v(xc6_6.dnb)=0
.ic v(xc6_7.dnb)={vdd} v(xc6_7.dn)=0
.ic v(xc7_0.dnb)={vdd} v(xc7_0.dn)=0
.ic v(xc7_1.dn)={vdd} v(xc7_1.dnb)=0
.ic v(xc7_2.dnb)={vdd} v(xc7_2.dn)=0
.ic v(xc7_3.dn)={vdd} v(xc7_3.dnb)=0
.ic v(xc7_4.dnb)={vdd} v(xc7_4.dn)=0
.ic v(xc7_5.dn)={vdd} v(xc7_5.dnb)=0
.ic v(xc7_6.dnb)={vdd} v(xc7_6.dn)=0
.ic v(xc7_7.dn)={vdd} v(xc7_7.dnb)=0
* end of cell loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The largest step is 50 ps in place of 20 ps, for the CI budget on two cores. In scratch runs
* of signoff sim at every corner every level agreed within 0.5 mV, the settle error within 0.002
* percentage points and every time within 0.004 ns, from 2432 time points instead of 6032 (45 s
* against 80 s at tt). With 0.1 ns the forward bias at fs came out 1.8 mV low.
tran 0.05n 120n 0 0.05n
wrdata cal.txt v(cal0) v(cal1) v(cal2) v(cal3) v(vn) v(kick) v(wr) v(rd) v(vdd)
.endc

.end
