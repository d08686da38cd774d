dummy-read static noise margin of bitcell8t, WL at VPP = 1.3 VDD, CAL at ground

xdut bl blb wl cal vdd vss bitcell8t

* dummy-read bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {1.3*vdd}
vcal cal 0 0

* storage node drivers
* Each storage node is driven through a resistor that is switched between 1 mohm
* and 1e18 ohm, because a voltage source cannot be taken out between the two sweeps.
vforce_dn force_dn 0 0
rforce_dn force_dn xdut.dn 1m
vforce_dnb force_dnb 0 0
rforce_dnb force_dnb xdut.dnb 1e18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vvdd[dc]
let step = supply / 600

* curve a, dn forced
dc vforce_dn 0 $&supply $&step
wrdata vtc_a.txt v(xdut.dnb)

* curve b, dnb forced
alter rforce_dn = 1e18
alter rforce_dnb = 1m
dc vforce_dnb 0 $&supply $&step
wrdata vtc_b.txt v(xdut.dn)
.endc

.end
