Read cycle of column, group 0, cells xc0_0 (bit 0) and xc0_4 (bit 1) holding opposite values, 8 cells on every bitline

xcol en0 en1 en2 en3 pre_n rd wr sae din0 din1 dout0 dout1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 vdd vss column

* supplies, group 0 selected, no write
vvdd vdd 0 {vdd}
vvss vss 0 0
ven0 en0 0 {vdd}
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
vwr wr 0 0
vdin0 din0 0 0
vdin1 din1 0 0

* The precharge ends at pre, rd starts the self-timed discharge at read and takes cal0 to VDD,
* WL rises at wordline once the discharge is over, and sae latches dout at sense. The times suit
* the extracted column at ss_cold, the slowest corner (timing table of the column page).
.param edge=100p pre=1n read=15n wordline=52n sense=72n latch=100n
.param stop={sense+latch}
vpre pre_n 0 pulse(0 {vdd} {pre} {edge} {edge} 1u 2u)
vrd rd 0 pulse(0 {vdd} {read} {edge} {edge} 1u 2u)
vcal0 cal0 0 pulse(0 {vdd} {read} {edge} {edge} 1u 2u)
vcal1 cal1 0 0
vcal2 cal2 0 0
vcal3 cal3 0 0
vwl wl0 0 pulse(0 {1.3*vdd} {wordline} {edge} {edge} 1u 2u)
vwlu wlu 0 0
vsae sae 0 pulse(0 {vdd} {sense} {edge} {edge} 1u 2u)

* xc0_0 holds one and xc0_4 its complement. dout starts at the wrong value of each bit, so that
* the latch must switch.
.param one = 1
.ic v(xc0_0.dn)={one*vdd} v(xc0_0.dnb)={(1-one)*vdd}
.ic v(xc0_4.dn)={(1-one)*vdd} v(xc0_4.dnb)={one*vdd}
.ic v(dout0)={(1-one)*vdd} v(xcol.doutn0)={one*vdd}
.ic v(dout1)={one*vdd} v(xcol.doutn1)={(1-one)*vdd}

* cell loads, written by python -m nousel.benches.column
xc0_0 bl0 blb0 wl0 cal0 vdd vss bitcell8t
xc0_1 bl1 blb1 wl0 cal1 vdd vss bitcell8t
xc0_2 bl2 blb2 wl0 cal2 vdd vss bitcell8t
xc0_3 bl3 blb3 wl0 cal3 vdd vss bitcell8t
xc0_4 bl4 blb4 wl0 cal0 vdd vss bitcell8t
xc0_5 bl5 blb5 wl0 cal1 vdd vss bitcell8t
xc0_6 bl6 blb6 wl0 cal2 vdd vss bitcell8t
xc0_7 bl7 blb7 wl0 cal3 vdd vss bitcell8t
xc1_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc1_1 bl1 blb1 wlu cal1 vdd vss bitcell8t
xc1_2 bl2 blb2 wlu cal2 vdd vss bitcell8t
xc1_3 bl3 blb3 wlu cal3 vdd vss bitcell8t
xc1_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc1_5 bl5 blb5 wlu cal1 vdd vss bitcell8t
xc1_6 bl6 blb6 wlu cal2 vdd vss bitcell8t
xc1_7 bl7 blb7 wlu cal3 vdd vss bitcell8t
xc2_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc2_1 bl1 blb1 wlu cal1 vdd vss bitcell8t
xc2_2 bl2 blb2 wlu cal2 vdd vss bitcell8t
xc2_3 bl3 blb3 wlu cal3 vdd vss bitcell8t
xc2_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc2_5 bl5 blb5 wlu cal1 vdd vss bitcell8t
xc2_6 bl6 blb6 wlu cal2 vdd vss bitcell8t
xc2_7 bl7 blb7 wlu cal3 vdd vss bitcell8t
xc3_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc3_1 bl1 blb1 wlu cal1 vdd vss bitcell8t
xc3_2 bl2 blb2 wlu cal2 vdd vss bitcell8t
xc3_3 bl3 blb3 wlu cal3 vdd vss bitcell8t
xc3_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc3_5 bl5 blb5 wlu cal1 vdd vss bitcell8t
xc3_6 bl6 blb6 wlu cal2 vdd vss bitcell8t
xc3_7 bl7 blb7 wlu cal3 vdd vss bitcell8t
xc4_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc4_1 bl1 blb1 wlu cal1 vdd vss bitcell8t
xc4_2 bl2 blb2 wlu cal2 vdd vss bitcell8t
xc4_3 bl3 blb3 wlu cal3 vdd vss bitcell8t
xc4_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc4_5 bl5 blb5 wlu cal1 vdd vss bitcell8t
xc4_6 bl6 blb6 wlu cal2 vdd vss bitcell8t
xc4_7 bl7 blb7 wlu cal3 vdd vss bitcell8t
xc5_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc5_1 bl1 blb1 wlu cal1 vdd vss bitcell8t
xc5_2 bl2 blb2 wlu cal2 vdd vss bitcell8t
xc5_3 bl3 blb3 wlu cal3 vdd vss bitcell8t
xc5_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc5_5 bl5 blb5 wlu cal1 vdd vss bitcell8t
xc5_6 bl6 blb6 wlu cal2 vdd vss bitcell8t
xc5_7 bl7 blb7 wlu cal3 vdd vss bitcell8t
xc6_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc6_1 bl1 blb1 wlu cal1 vdd vss bitcell8t
xc6_2 bl2 blb2 wlu cal2 vdd vss bitcell8t
xc6_3 bl3 blb3 wlu cal3 vdd vss bitcell8t
xc6_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc6_5 bl5 blb5 wlu cal1 vdd vss bitcell8t
xc6_6 bl6 blb6 wlu cal2 vdd vss bitcell8t
xc6_7 bl7 blb7 wlu cal3 vdd vss bitcell8t
xc7_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc7_1 bl1 blb1 wlu cal1 vdd vss bitcell8t
xc7_2 bl2 blb2 wlu cal2 vdd vss bitcell8t
xc7_3 bl3 blb3 wlu cal3 vdd vss bitcell8t
xc7_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc7_5 bl5 blb5 wlu cal1 vdd vss bitcell8t
xc7_6 bl6 blb6 wlu cal2 vdd vss bitcell8t
xc7_7 bl7 blb7 wlu cal3 vdd vss bitcell8t
* the complement of the accessed cells in their columns, a checkerboard elsewhere
.ic v(xc0_1.dnb)={vdd} v(xc0_1.dn)=0
.ic v(xc0_2.dn)={vdd} v(xc0_2.dnb)=0
.ic v(xc0_3.dnb)={vdd} v(xc0_3.dn)=0
.ic v(xc0_5.dnb)={vdd} v(xc0_5.dn)=0
.ic v(xc0_6.dn)={vdd} v(xc0_6.dnb)=0
.ic v(xc0_7.dnb)={vdd} v(xc0_7.dn)=0
.ic v(xc1_0.dn)={(1-one)*vdd} v(xc1_0.dnb)={one*vdd}
.ic v(xc1_1.dn)={vdd} v(xc1_1.dnb)=0
.ic v(xc1_2.dnb)={vdd} v(xc1_2.dn)=0
.ic v(xc1_3.dn)={vdd} v(xc1_3.dnb)=0
.ic v(xc1_4.dn)={one*vdd} v(xc1_4.dnb)={(1-one)*vdd}
.ic v(xc1_5.dn)={vdd} v(xc1_5.dnb)=0
.ic v(xc1_6.dnb)={vdd} v(xc1_6.dn)=0
.ic v(xc1_7.dn)={vdd} v(xc1_7.dnb)=0
.ic v(xc2_0.dn)={(1-one)*vdd} v(xc2_0.dnb)={one*vdd}
.ic v(xc2_1.dnb)={vdd} v(xc2_1.dn)=0
.ic v(xc2_2.dn)={vdd} v(xc2_2.dnb)=0
.ic v(xc2_3.dnb)={vdd} v(xc2_3.dn)=0
.ic v(xc2_4.dn)={one*vdd} v(xc2_4.dnb)={(1-one)*vdd}
.ic v(xc2_5.dnb)={vdd} v(xc2_5.dn)=0
.ic v(xc2_6.dn)={vdd} v(xc2_6.dnb)=0
.ic v(xc2_7.dnb)={vdd} v(xc2_7.dn)=0
.ic v(xc3_0.dn)={(1-one)*vdd} v(xc3_0.dnb)={one*vdd}
.ic v(xc3_1.dn)={vdd} v(xc3_1.dnb)=0
.ic v(xc3_2.dnb)={vdd} v(xc3_2.dn)=0
.ic v(xc3_3.dn)={vdd} v(xc3_3.dnb)=0
.ic v(xc3_4.dn)={one*vdd} v(xc3_4.dnb)={(1-one)*vdd}
.ic v(xc3_5.dn)={vdd} v(xc3_5.dnb)=0
.ic v(xc3_6.dnb)={vdd} v(xc3_6.dn)=0
.ic v(xc3_7.dn)={vdd} v(xc3_7.dnb)=0
.ic v(xc4_0.dn)={(1-one)*vdd} v(xc4_0.dnb)={one*vdd}
.ic v(xc4_1.dnb)={vdd} v(xc4_1.dn)=0
.ic v(xc4_2.dn)={vdd} v(xc4_2.dnb)=0
.ic v(xc4_3.dnb)={vdd} v(xc4_3.dn)=0
.ic v(xc4_4.dn)={one*vdd} v(xc4_4.dnb)={(1-one)*vdd}
.ic v(xc4_5.dnb)={vdd} v(xc4_5.dn)=0
.ic v(xc4_6.dn)={vdd} v(xc4_6.dnb)=0
.ic v(xc4_7.dnb)={vdd} v(xc4_7.dn)=0
.ic v(xc5_0.dn)={(1-one)*vdd} v(xc5_0.dnb)={one*vdd}
.ic v(xc5_1.dn)={vdd} v(xc5_1.dnb)=0
.ic v(xc5_2.dnb)={vdd} v(xc5_2.dn)=0
.ic v(xc5_3.dn)={vdd} v(xc5_3.dnb)=0
.ic v(xc5_4.dn)={one*vdd} v(xc5_4.dnb)={(1-one)*vdd}
.ic v(xc5_5.dn)={vdd} v(xc5_5.dnb)=0
.ic v(xc5_6.dnb)={vdd} v(xc5_6.dn)=0
.ic v(xc5_7.dn)={vdd} v(xc5_7.dnb)=0
.ic v(xc6_0.dn)={(1-one)*vdd} v(xc6_0.dnb)={one*vdd}
.ic v(xc6_1.dnb)={vdd} v(xc6_1.dn)=0
.ic v(xc6_2.dn)={vdd} v(xc6_2.dnb)=0
.ic v(xc6_3.dnb)={vdd} v(xc6_3.dn)=0
.ic v(xc6_4.dn)={one*vdd} v(xc6_4.dnb)={(1-one)*vdd}
.ic v(xc6_5.dnb)={vdd} v(xc6_5.dn)=0
.ic v(xc6_6.dn)={vdd} v(xc6_6.dnb)=0
.ic v(xc6_7.dnb)={vdd} v(xc6_7.dn)=0
.ic v(xc7_0.dn)={(1-one)*vdd} v(xc7_0.dnb)={one*vdd}
.ic v(xc7_1.dn)={vdd} v(xc7_1.dnb)=0
.ic v(xc7_2.dnb)={vdd} v(xc7_2.dn)=0
.ic v(xc7_3.dn)={vdd} v(xc7_3.dnb)=0
.ic v(xc7_4.dn)={one*vdd} v(xc7_4.dnb)={(1-one)*vdd}
.ic v(xc7_5.dn)={vdd} v(xc7_5.dnb)=0
.ic v(xc7_6.dnb)={vdd} v(xc7_6.dn)=0
.ic v(xc7_7.dn)={vdd} v(xc7_7.dnb)=0
* end of cell loads

* The largest step is 0.15 ns in place of a fixed 20 ps, for the CI budget on two cores. In
* scratch runs of signoff sim at every corner the counts and swings were the same and every time
* within 0.04 ns, from 1187 time points instead of 8632 (58 s against 221 s at tt). With 0.2 ns,
* precharge_off_ns and sense_ns at ff_hot moved by 0.05 ns. The 0.1 ns edges of the sources are
* breakpoints.
.tran 0.1n {stop} 0 0.15n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata column_read_one.txt v(pre_n) v(rd) v(wl0) v(sae) v(xcol.pchn0) v(xcol.dis0) v(bl0) v(blb0) v(bl4) v(blb4) v(xcol.dbl0) v(xcol.dblb0) v(xcol.dbl1) v(xcol.dblb1) v(dout0) v(dout1) v(xc0_0.dn) v(xc0_0.dnb) v(xc0_4.dn) v(xc0_4.dnb) v(vdd)
alterparam one = 0
reset
run
wrdata column_read_zero.txt v(pre_n) v(rd) v(wl0) v(sae) v(xcol.pchn0) v(xcol.dis0) v(bl0) v(blb0) v(bl4) v(blb4) v(xcol.dbl0) v(xcol.dblb0) v(xcol.dbl1) v(xcol.dblb1) v(dout0) v(dout1) v(xc0_0.dn) v(xc0_0.dnb) v(xc0_4.dn) v(xc0_4.dnb) v(vdd)
.endc

.end
