lowest supply at which one bitcell8t sample holds, reads and writes

* xs is the sample; the other 15 cells of its column store the other value
xs bl blb wl cal vdd vss bitcell8t
xu1 bl blb wlu cal vdd vss bitcell8t
xu2 bl blb wlu cal vdd vss bitcell8t
xu3 bl blb wlu cal vdd vss bitcell8t
xu4 bl blb wlu cal vdd vss bitcell8t
xu5 bl blb wlu cal vdd vss bitcell8t
xu6 bl blb wlu cal vdd vss bitcell8t
xu7 bl blb wlu cal vdd vss bitcell8t
xu8 bl blb wlu cal vdd vss bitcell8t
xu9 bl blb wlu cal vdd vss bitcell8t
xu10 bl blb wlu cal vdd vss bitcell8t
xu11 bl blb wlu cal vdd vss bitcell8t
xu12 bl blb wlu cal vdd vss bitcell8t
xu13 bl blb wlu cal vdd vss bitcell8t
xu14 bl blb wlu cal vdd vss bitcell8t
xu15 bl blb wlu cal vdd vss bitcell8t

* levels follow vdd, so that alterparam vdd moves every source
.param one = 1
.param wl_factor = 0 wl_width = 1
.param cal_start = 0 cal_factor = 0 cal_width = 1
.param bl_factor = 1 blb_factor = 1 bl_r = 1m
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 dc 0 pulse(0 {wl_factor*vdd} 1n 50p 50p {wl_width} 1)
vwlu wlu 0 0
vcal cal 0 dc {cal_start*vdd} pulse({cal_start*vdd} {cal_factor*vdd} 1n 50p 50p {cal_width} 1)
vbl bl_drive 0 {bl_factor*vdd}
rbl bl_drive bl {bl_r}
vblb blb_drive 0 {blb_factor*vdd}
rblb blb_drive blb {bl_r}
.ic v(bl)={bl_factor*vdd} v(blb)={blb_factor*vdd}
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

* Each probe level runs eight tests on xs and passes when all pass: hold and dummy read
* for 1 us with each stored value, a 10 ns write of each value judged 100 ns after the
* pulse, and a read of each value giving 50 mV of swing 50 ns after WL rises. The search
* checks the nominal supply first, then halves the interval down to 0.2 V seven times,
* which leaves the lowest passing level within 3.2 mV of the lowest supply that passes.
.control
set num_threads=1
setplot const
let top = @vvdd[dc]
let high = top
let low = 0.2
let probe = 0
while probe < 8
  let level = top
  if probe > 0
    let level = (low + high) / 2
  end
  alterparam vdd = $&level
  let pass = 1
  let test = 0
  while test < 8
    let value = 1 - (test - 2 * floor(test / 2))
    let stop = 1.001e-6
    * Hold, dummy read and read take stop/50 as their step, against stop/200 before, for the
    * CI budget on two cores, and the write keeps stop/200, because its slow flips near vmin
    * moved by up to 6 mV with the coarser step. In scratch runs of signoff sim every sample
    * (8 at tt and ss_cold, 4 at ff_hot, sf and fs) gave the same vmin with both steps. One
    * run took 25 s instead of 36 s at ss_cold and 26 to 29 s instead of 30 to 31 s at tt.
    let points = 50
    alterparam one = $&value
    alterparam wl_factor = 0
    alterparam wl_width = 1
    alterparam cal_start = 0
    alterparam cal_factor = 0
    alterparam cal_width = 1
    alterparam bl_factor = 1
    alterparam blb_factor = 1
    alterparam bl_r = 1m
    if test >= 2 and test < 4
      alterparam wl_factor = 1.3
    end
    if test >= 4 and test < 6
      let stop = 111.1e-9
      * finer step for the write
      let points = 200
      alterparam wl_factor = 1.3
      alterparam wl_width = 10n
      alterparam cal_factor = -0.9
      alterparam cal_width = 10n
      let other = 1 - value
      alterparam bl_factor = $&other
      alterparam blb_factor = $&value
    end
    if test >= 6
      let stop = 51e-9
      alterparam wl_factor = 1.3
      alterparam cal_start = 1
      alterparam cal_factor = 1
      alterparam bl_factor = 0
      alterparam blb_factor = 0
      alterparam bl_r = 1e18
    end
    reset
    * step from the point count of the test
    let step = stop / points
    tran $&step $&stop
    let last = length(v(xs.dn)) - 1
    let high_node = v(xs.dn)[last]
    let low_node = v(xs.dnb)[last]
    if value = 0
      let high_node = v(xs.dnb)[last]
      let low_node = v(xs.dn)[last]
    end
    let ok = 0
    let swing = 0
    if test < 4
      if high_node > 0.9 * level and low_node < 0.1 * level
        let ok = 1
      end
    end
    if test >= 4 and test < 6
      if high_node < 0.1 * level and low_node > 0.9 * level
        let ok = 1
      end
    end
    if test >= 6
      let swing = v(bl)[last] - v(blb)[last]
      if value = 0
        let swing = v(blb)[last] - v(bl)[last]
      end
      if swing >= 0.05
        let ok = 1
      end
    end
    echo "vmin_test $&level $&test $&high_node $&low_node $&swing $&ok"
    if ok = 0
      let pass = 0
      break
    end
    let test = test + 1
  end
  echo "vmin_probe $&level $&pass"
  if pass = 1
    let high = level
  else
    let low = level
  end
  if probe = 0 and pass = 0
    break
  end
  let probe = probe + 1
end
.endc

.end
