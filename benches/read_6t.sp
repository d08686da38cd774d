read swing of bitcell6t, 16 cells on one bitline pair, BLs precharged to VDD and floating, WL at VDD

* xs is read; the 15 unselected cells store the other value, which leaks against the read
xs bl blb wl vdd vss bitcell6t
xu1 bl blb wlu vdd vss bitcell6t
xu2 bl blb wlu vdd vss bitcell6t
xu3 bl blb wlu vdd vss bitcell6t
xu4 bl blb wlu vdd vss bitcell6t
xu5 bl blb wlu vdd vss bitcell6t
xu6 bl blb wlu vdd vss bitcell6t
xu7 bl blb wlu vdd vss bitcell6t
xu8 bl blb wlu vdd vss bitcell6t
xu9 bl blb wlu vdd vss bitcell6t
xu10 bl blb wlu vdd vss bitcell6t
xu11 bl blb wlu vdd vss bitcell6t
xu12 bl blb wlu vdd vss bitcell6t
xu13 bl blb wlu vdd vss bitcell6t
xu14 bl blb wlu vdd vss bitcell6t
xu15 bl blb wlu vdd vss bitcell6t

* read bias, WL rises at 1 ns with a 50 ps edge
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 dc 0 pulse(0 {vdd} 1n 50p 50p 1u 2u)
vwlu wlu 0 0

* stored values: one is dn high in the read cell, which pulls BLB down, zero is dn low
.param one = 1
.ic v(bl)={vdd} v(blb)={vdd}
.ic v(xs.dn)={one*vdd} v(xs.dnb)={(1-one)*vdd}
.ic v(xu1.dn)={(1-one)*vdd} v(xu1.dnb)={one*vdd}
.ic v(xu2.dn)={(1-one)*vdd} v(xu2.dnb)={one*vdd}
.ic v(xu3.dn)={(1-one)*vdd} v(xu3.dnb)={one*vdd}
.ic v(xu4.dn)={(1-one)*vdd} v(xu4.dnb)={one*vdd}
.ic v(xu5.dn)={(1-one)*vdd} v(xu5.dnb)={one*vdd}
.ic v(xu6.dn)={(1-one)*vdd} v(xu6.dnb)={one*vdd}
.ic v(xu7.dn)={(1-one)*vdd} v(xu7.dnb)={one*vdd}
.ic v(xu8.dn)={(1-one)*vdd} v(xu8.dnb)={one*vdd}
.ic v(xu9.dn)={(1-one)*vdd} v(xu9.dnb)={one*vdd}
.ic v(xu10.dn)={(1-one)*vdd} v(xu10.dnb)={one*vdd}
.ic v(xu11.dn)={(1-one)*vdd} v(xu11.dnb)={one*vdd}
.ic v(xu12.dn)={(1-one)*vdd} v(xu12.dnb)={one*vdd}
.ic v(xu13.dn)={(1-one)*vdd} v(xu13.dnb)={one*vdd}
.ic v(xu14.dn)={(1-one)*vdd} v(xu14.dnb)={one*vdd}
.ic v(xu15.dn)={(1-one)*vdd} v(xu15.dnb)={one*vdd}

.control
set num_threads=1
tran 50p 51n
let diff = v(bl) - v(blb)
meas tran swing_one_v find diff at=51n
meas tran t50_one_s trig at=1n targ diff val=50m rise=1
meas tran early_one_v find diff at=3n
meas tran late_one_v find diff at=4n
meas tran bl_mid_one_v find v(bl) at=3.5n
meas tran blb_mid_one_v find v(blb) at=3.5n
let rate_one_mv_ns = 1e3 * (late_one_v - early_one_v)
print rate_one_mv_ns
set swing_one = $&swing_one_v
alterparam one = 0
reset
tran 50p 51n
let diff = v(blb) - v(bl)
meas tran swing_zero_v find diff at=51n
meas tran t50_zero_s trig at=1n targ diff val=50m rise=1
let swing_mv = 1e3 * swing_zero_v
if $swing_one < swing_zero_v
  let swing_mv = 1e3 * $swing_one
end
print swing_mv
.endc

.end
