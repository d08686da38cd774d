standby leakage of bitcell6t, WL at ground, BL and BLB at VDD, worst of both stored values

xdut bl blb wl vdd vss bitcell6t

* standby bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0

* stored values: one is dn high, zero is dn low
.param one = 1
.nodeset v(xdut.dn)={one*vdd} v(xdut.dnb)={(1-one)*vdd}

* The supply current of a cell is all that the sources at VDD deliver, the bitlines'
* precharge included. An operating point that missed the stored value voids the run.
.control
set num_threads=1
let supply = @vvdd[dc]
op
if v(xdut.dn) < 0.9 * supply or v(xdut.dnb) > 0.1 * supply
  echo "Error: the operating point did not hold dn high"
  quit 1
end
let one_pa = -1e12 * (i(vvdd) + i(vbl) + i(vblb))
print one_pa
set one = $&one_pa
alterparam one = 0
reset
op
if v(xdut.dn) > 0.1 * supply or v(xdut.dnb) < 0.9 * supply
  echo "Error: the operating point did not hold dn low"
  quit 1
end
let zero_pa = -1e12 * (i(vvdd) + i(vbl) + i(vblb))
print zero_pa
let cell_pa = zero_pa
if $one > zero_pa
  let cell_pa = $one
end
print cell_pa
.endc

.end
