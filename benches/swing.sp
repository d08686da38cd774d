subthreshold swing of the access device N3 of bitcell8t, WL swept up with BL at ground

xdut bl blb wl cal vdd vss bitcell8t

* dn high and the pass devices on, so P1 holds pn near VDD while N3 conducts from pn into BL
vvdd vdd 0 {vdd}
vvss vss 0 0
vbl bl 0 0
vblb blb 0 {vdd}
vwl wl 0 0
vcal cal 0 0
.nodeset v(xdut.dn)={vdd} v(xdut.dnb)=0

* the sweep stops at 0.75 VDD, well below the WL level at which N3 overpowers P1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vvdd[dc]
let stop = 0.75 * supply
let step = supply / 120
dc vwl 0 $&stop $&step
wrdata swing.txt i(vbl) v(xdut.dn)
.endc

.end
