write margin of bitcell8t, BL or BLB swept down from VDD, WL at VPP = 1.3 VDD, CAL at NVGG = -0.9 VDD

xdut bl blb wl cal vdd vss bitcell8t

* write bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {1.3*vdd}
vcal cal 0 {-0.9*vdd}

* a write of each value: dn starts high and BL is swept down, then dnb starts high and BLB
* is swept down, so a mismatched cell is judged in its harder direction; the cell flips where
* the overwritten node falls below the other one
.param one = 1
.nodeset v(xdut.dn)={one*vdd} v(xdut.dnb)={(1-one)*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vvdd[dc]
let step = supply / 600
dc vbl $&supply 0 -$&step
wrdata write.txt v(xdut.dn) v(xdut.dnb)
alterparam one = 0
reset
dc vblb $&supply 0 -$&step
wrdata write_b.txt v(xdut.dnb) v(xdut.dn)
.endc

.end
