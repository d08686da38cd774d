sense amplifier of column at the least read swing of 50 mV over a grounded data line, both signs on both bits, group 0 selected and the cell loads of the sensed columns

xcol en0 en1 en2 en3 pre_n rd wr sae din0 din1 dout0 dout1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 vdd vss column

* supplies and group select
vvdd vdd 0 {vdd}
vvss vss 0 0
ven0 en0 0 {vdd}
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
vwr wr 0 0
vdin0 din0 0 0
vdin1 din1 0 0

* read: precharge off, then rd starts the discharge pulse and stays high
.param edge=100p precharge_end=1n read_start=2n
vpre pre_n 0 pulse(0 {vdd} {precharge_end} {edge} {edge} 1 2)
vrd rd 0 pulse(0 {vdd} {read_start} {edge} {edge} 1 2)

* cell bias of a read, every wordline low
vcal0 cal0 0 pulse(0 {vdd} {read_start} {edge} {edge} 1 2)
vcal1 cal1 0 0
vcal2 cal2 0 0
vcal3 cal3 0 0
vwl0 wl0 0 0
vwlu wlu 0 0

* sae cycles
* The first sae starts at first, then one every period, each high for sense. Ideal switches
* hold the accessed bitline pairs at their levels for drive and let go lead before sae, so
* that the kickback of the sense amplifier acts on the floating load. The discharge must
* have ended when the first drive starts, and at ss_cold on the extracted column it ends
* 32.5 ns after rd rises (18.6 ns on the schematic). sae stays low for 20 ns between cycles,
* so that the sense amplifier has reset before the next decision (oa, ob and the tail are
* below 10 mV 13 ns after sae falls at ss_cold on the extracted column). An incomplete reset
* slows or flips the next decision, which the alternating signs then catch.
.param first=48n period=60n sense=40n drive=2n lead=1n cycles=3
.param low=0 swing=50m
.csparam first={first}
.csparam period={period}
.csparam lead={lead}
.csparam cycles={cycles}
vsae sae 0 pulse(0 {vdd} {first} {edge} {edge} {sense-edge} {period})
vhold hold 0 pulse(0 {vdd} {first-lead-drive} {edge} {edge} {drive-edge} {period})

* bit 0 (column 0) reads high in the odd cycles, bit 1 (column 4) in the even ones
vodd odd 0 pulse({low+swing} {low} {first-lead-drive+period} {edge} {edge} {period-edge} {2*period})
veven even 0 pulse({low} {low+swing} {first-lead-drive+period} {edge} {edge} {period-edge} {2*period})
sbl0 bl0 odd hold 0 force
sblb0 blb0 even hold 0 force
sbl4 bl4 even hold 0 force
sblb4 blb4 odd hold 0 force
.model force sw vt={vdd/2} vh=0 ron=100 roff=1e15

* each dout starts on the other side of its first decision
.ic v(dout0)=0 v(xcol.doutn0)={vdd} v(dout1)={vdd} v(xcol.doutn1)=0

* xc0_0 holds one and xc0_4 its complement, and the other cells of each column the complement
* of its accessed cell
.param one=1
.ic v(xc0_0.dn)={one*vdd} v(xc0_0.dnb)={(1-one)*vdd}
.ic v(xc0_4.dn)={(1-one)*vdd} v(xc0_4.dnb)={one*vdd}

* cell loads, written by python -m nousel.benches.column
xc0_0 bl0 blb0 wl0 cal0 vdd vss bitcell8t
xc0_4 bl4 blb4 wl0 cal0 vdd vss bitcell8t
xc1_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc1_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc2_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc2_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc3_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc3_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc4_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc4_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc5_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc5_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc6_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc6_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
xc7_0 bl0 blb0 wlu cal0 vdd vss bitcell8t
xc7_4 bl4 blb4 wlu cal0 vdd vss bitcell8t
* the complement of the accessed cells in their columns, a checkerboard elsewhere
.ic v(xc1_0.dn)={(1-one)*vdd} v(xc1_0.dnb)={one*vdd}
.ic v(xc1_4.dn)={one*vdd} v(xc1_4.dnb)={(1-one)*vdd}
.ic v(xc2_0.dn)={(1-one)*vdd} v(xc2_0.dnb)={one*vdd}
.ic v(xc2_4.dn)={one*vdd} v(xc2_4.dnb)={(1-one)*vdd}
.ic v(xc3_0.dn)={(1-one)*vdd} v(xc3_0.dnb)={one*vdd}
.ic v(xc3_4.dn)={one*vdd} v(xc3_4.dnb)={(1-one)*vdd}
.ic v(xc4_0.dn)={(1-one)*vdd} v(xc4_0.dnb)={one*vdd}
.ic v(xc4_4.dn)={one*vdd} v(xc4_4.dnb)={(1-one)*vdd}
.ic v(xc5_0.dn)={(1-one)*vdd} v(xc5_0.dnb)={one*vdd}
.ic v(xc5_4.dn)={one*vdd} v(xc5_4.dnb)={(1-one)*vdd}
.ic v(xc6_0.dn)={(1-one)*vdd} v(xc6_0.dnb)={one*vdd}
.ic v(xc6_4.dn)={one*vdd} v(xc6_4.dnb)={(1-one)*vdd}
.ic v(xc7_0.dn)={(1-one)*vdd} v(xc7_0.dnb)={one*vdd}
.ic v(xc7_4.dn)={one*vdd} v(xc7_4.dnb)={(1-one)*vdd}
* end of cell loads

* The 200 ps step gives the time to full swing within 0.11 ns of a 20 ps run at tt, ss_cold
* and ff_hot (5 % at ff_hot, where the time is shortest), at a tenth of the cost.
.tran 200p {first+cycles*period}

* dout is read lead before the next sae. Its crossing of 90 % (or 10 %) of VDD is measured
* only where dout starts short of that level at sae and ends past it, so that the crossing
* exists and no measure fails. Otherwise the record holds -1 in its place.
.control
set num_threads=1
run
let supply = @vvdd[dc]
let half = supply / 2
let full = 0.9 * supply
let empty = 0.1 * supply
let cycle = 1
while cycle <= cycles
  let sae_at = -1
  meas tran sae_at when v(sae)=$&half rise=$&cycle
  let read_at = first + cycle * period - lead
  let bit = 0
  while bit < 2
    let expected = (cycle + bit) % 2
    let dout_start = -1
    let dout_level = -1
    let dout_at = -1
    meas tran dout_start find v(dout$&bit) at=$&sae_at
    meas tran dout_level find v(dout$&bit) at=$&read_at
    if expected = 1
      if dout_start < full and dout_level >= full
        meas tran dout_at when v(dout$&bit)=$&full rise=1 td=$&sae_at
      end
    else
      if dout_start > empty and dout_level <= empty
        meas tran dout_at when v(dout$&bit)=$&empty fall=1 td=$&sae_at
      end
    end
    echo "sense_decision $&cycle $&bit $&expected $&sae_at $&read_at $&dout_level $&dout_at"
    let bit = bit + 1
  end
  let cycle = cycle + 1
end
.endc

.end
