10 ns pulsed write of bitcell8t as in write_pulse, CAL at the level that cal_driver reaches at the end of its write, bisection on the BL level

xdut bl blb wl cal vdd vss bitcell8t
xdriver rd wr en0 en1 en2 en3 cal0 cal1 cal2 cal3 vn kick vdd vss cal_driver

* isolated p-well of vn, which extraction does not see
.include "$ROOT/build/netlist/cal_driver_wells.spice"

vvdd vdd 0 {vdd}
vvss vss 0 0

* write bias of the cell, the pulse starts at 1 ns with 50 ps edges. The control block
* replaces the CAL level with the one the driver reaches.
vbl bl 0 0
vblb blb 0 {vdd}
vwl wl 0 dc 0 pulse(0 {1.3*vdd} 1n 50p 50p 10n 1u)
vcal cal 0 dc 0 pulse(0 {-0.9*vdd} 1n 50p 50p 10n 1u)

* the cell holds dn high before the pulse
.ic v(xdut.dn)={vdd} v(xdut.dnb)=0

* driver with its cell loads in standby, group 0 written as in the cal bench
vload_bl load_bl 0 {vdd}
vload_wl load_wl 0 0
ven0 en0 0 {vdd}
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
vrd rd 0 0
.param edge=100p write_start=2n setup=26n pulse=10n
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

* The driver writes first, and its CAL level at the end of the write pulse becomes the cell's.
* The end is read from the wr source so that the timing stays in the .param line. wr is then
* held at 0, and the bisection runs as in write_pulse.
* A probe writes when the cell holds the new value 100 ns after the pulse. A cell that has
* not resolved by then counts as unwritten, because a read of its column opens its latch.
* The loop vectors live in the const plot, since each tran makes a new current plot.
.control
set num_threads=1
let shape = @vwr[pulse]
let write_end = shape[2] + shape[3] + shape[5]
let stop = write_end + 2n
* The driver's run takes the bisection's 0.5 ns step in place of 20 ps, for the CI budget on two
* cores. In scratch runs of signoff sim at every corner the margin was the same and the CAL level
* within 0.21 mV, from 127 time points instead of 2030. Most of the run is the eight probes.
tran 0.5n $&stop 0 0.5n
meas tran cal_level_v find v(cal0) at=$&write_end
let shape[1] = 0
alter @vwr[pulse] = [ $&shape ]
let level = @vcal[pulse]
let level[1] = cal_level_v
alter @vcal[pulse] = [ $&level ]

setplot const
let supply = @vvdd[dc]
let low = 0
let high = supply
let probe = 0
let bl_level = 0
let dn_end = 0
let dnb_end = 0
while probe < 8
  if probe = 0
    let bl_level = 0
  else
    let bl_level = (low + high) / 2
  end
  alter vbl dc = bl_level
  tran 0.5n 111.1n
  let dn_end = v(xdut.dn)[length(v(xdut.dn)) - 1]
  let dnb_end = v(xdut.dnb)[length(v(xdut.dnb)) - 1]
  echo "pulse_probe $&bl_level $&dn_end $&dnb_end"
  if dn_end < 0.1 * supply and dnb_end > 0.9 * supply
    let low = bl_level
  else
    let high = bl_level
  end
  let probe = probe + 1
end
.endc

.end
