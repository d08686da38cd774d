read window of a column half-selected bitcell8t: WL at ground, CAL at VDD for the read, then back to ground

xdut bl blb wl cal vdd vss bitcell8t

* During a read of another row, CAL holds both pass devices off and the high storage node
* leaks. The bitline on the high node's side sits at ground, which drags its pn node, and
* the other at VDD, which feeds the low side's pnb node: the worst of the levels that a
* bitline takes between its discharge and standby.
.param one = 1
.param window = 1u
vvdd vdd 0 {vdd}
vvss vss 0 0
vbl bl 0 {(1-one)*vdd}
vblb blb 0 {one*vdd}
vwl wl 0 0
vcal cal 0 dc 0 pulse(0 {vdd} 1n 1n 1n {window} {2*window + 1})
.ic v(xdut.dn)={one*vdd} v(xdut.dnb)={(1-one)*vdd}
.option method=gear

* A probe keeps the data when the cell holds it after CAL is back at ground for 1 us, or
* for 2e-4 of the window where that is longer. The stop time goes to tran with six digits,
* and the longer tail keeps the rounding from cutting the probe short.
* The first probe is the longest window searched, 10000 s, the second the shortest, 10 ns;
* then bisection in log scale.
.control
set num_threads=1
setplot const
let supply = @vvdd[dc]
let longest = 1e4
let shortest = 1e-8
let value = 1
while value >= 0
  alterparam one = $&value
  let kept = 0
  let lost = 0
  let probe = 0
  let window = longest
  while probe < 14
    alterparam window = $&window
    reset
    let tail = 1e-6
    if window * 2e-4 > tail
      let tail = window * 2e-4
    end
    let stop = window + 3e-9 + tail
    let step = stop / 200
    let most = stop / 2000
    tran $&step $&stop 0 $&most
    let high_end = v(xdut.dn)[length(v(xdut.dn)) - 1]
    let low_end = v(xdut.dnb)[length(v(xdut.dnb)) - 1]
    if value = 0
      let high_end = v(xdut.dnb)[length(v(xdut.dnb)) - 1]
      let low_end = v(xdut.dn)[length(v(xdut.dn)) - 1]
    end
    echo "retention_probe $&value $&window $&high_end $&low_end"
    if probe = 0
      meas tran open_high find v(xdut.dn) at=$&window
      meas tran open_low find v(xdut.dnb) at=$&window
      if value = 0
        meas tran open_high find v(xdut.dnb) at=$&window
        meas tran open_low find v(xdut.dn) at=$&window
      end
    end
    if high_end > 0.9 * supply and low_end < 0.1 * supply
      let kept = window
    else
      let lost = window
    end
    if probe = 0 and kept > 0
      break
    end
    if probe = 0
      let window = shortest
    else
      if kept = 0
        break
      end
      let window = sqrt(kept * lost)
    end
    let probe = probe + 1
  end
  echo "retention_kept $&value $&kept"
  let value = value - 1
end
.endc

.end
