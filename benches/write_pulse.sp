10 ns pulsed write of bitcell8t, WL at VPP = 1.3 VDD and CAL at NVGG = -0.9 VDD for 10 ns, bisection on the BL level

xdut bl blb wl cal vdd vss bitcell8t

* write bias, the pulse starts at 1 ns with 50 ps edges
vvdd vdd 0 {vdd}
vvss vss 0 0
vbl bl 0 0
vblb blb 0 {vdd}
vwl wl 0 dc 0 pulse(0 {1.3*vdd} 1n 50p 50p 10n 1u)
vcal cal 0 dc 0 pulse(0 {-0.9*vdd} 1n 50p 50p 10n 1u)

* the cell holds dn high before the pulse
.ic v(xdut.dn)={vdd} v(xdut.dnb)=0

* A probe writes when the cell holds the new value 100 ns after the pulse. A cell that has
* not resolved by then counts as unwritten, because a read of its column opens its latch.
* The loop vectors live in the const plot, since each tran makes a new current plot.
.control
set num_threads=1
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
