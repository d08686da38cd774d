Write of column, group 0, din into cells xc0_0 (bit 0) and xc0_4 (bit 1) that hold its complement, 8 cells on every bitline

xcol en0 en1 en2 en3 pre_n rd wr sae din0 din1 dout0 dout1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 vdd vss column

* supplies, group 0 selected, no read
vvdd vdd 0 {vdd}
vvss vss 0 0
ven0 en0 0 {vdd}
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
vrd rd 0 0
vsae sae 0 0

* The precharge ends at pre and wr rises at write. WL at VPP and cal0 at NVGG follow a setup time
* later for the 10 ns pulse, and wr falls at its end. The setup is what the CAL driver of the tile
* needs at ss_cold to bring CAL within band. The cells then settle before their state is read. At
* ss_cold the extracted column has the precharge off 11.9 ns after pre_n and the written bitline
* below the write level 13.7 ns after wr.
.param edge=100p pre=1n write=15n setup=26n pulse=10n settle=20n
.param stop={write+setup+pulse+settle}
vpre pre_n 0 pulse(0 {vdd} {pre} {edge} {edge} 1u 2u)
vwr wr 0 pulse(0 {vdd} {write} {edge} {edge} {setup+pulse-edge} 2u)
vwl wl0 0 pulse(0 {1.3*vdd} {write+setup} {edge} {edge} {pulse-edge} 2u)
vcal0 cal0 0 pulse(0 {-0.9*vdd} {write+setup} {edge} {edge} {pulse-edge} 2u)
vcal1 cal1 0 0
vcal2 cal2 0 0
vcal3 cal3 0 0
vwlu wlu 0 0

* xc0_0 holds one and xc0_4 its complement, and din writes the complement of each
.param one = 1
vdin0 din0 0 {(1-one)*vdd}
vdin1 din1 0 {one*vdd}
.ic v(xc0_0.dn)={one*vdd} v(xc0_0.dnb)={(1-one)*vdd}
.ic v(xc0_4.dn)={(1-one)*vdd} v(xc0_4.dnb)={one*vdd}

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

* The largest step is 0.2 ns in place of a fixed 20 ps, for the CI budget on two cores. In
* scratch runs of signoff sim at every corner the counts and stored levels were the same,
* held_mv within 0.5 mV and drive_ns within 0.005 ns, against 0.04 ns with 0.5 ns steps (29 s
* against 104 s at tt).
.tran 0.1n {stop} 0 0.2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata column_write_one.txt v(pre_n) v(xcol.pchn0) v(wr) v(wl0) v(din0) v(din1) v(bl0) v(blb0) v(bl4) v(blb4) v(xc0_0.dn) v(xc0_0.dnb) v(xc0_4.dn) v(xc0_4.dnb) v(vdd)
alterparam one = 0
reset
run
wrdata column_write_zero.txt v(pre_n) v(xcol.pchn0) v(wr) v(wl0) v(din0) v(din1) v(bl0) v(blb0) v(bl4) v(blb4) v(xc0_0.dn) v(xc0_0.dnb) v(xc0_4.dn) v(xc0_4.dnb) v(vdd)
.endc

.end
