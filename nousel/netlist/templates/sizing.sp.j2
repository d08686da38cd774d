sizing point {{ point }} of {{ cell }} at {{ corner.name }}{{ " sample %d" % seed if seed is not none else "" }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ corner.process }}{{ "_mismatch" if seed is not none else "" }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.temp {{ corner.temp }}
.include cell.spice

xdut bl blb wl {{ "cal " if assist else "" }}vdd vss {{ cell }}
vvdd vdd 0 {{ level.vdd }}
vvss vss 0 0
vbl bl 0 {{ level.vdd }}
vblb blb 0 {{ level.vdd }}
vwl wl 0 dc 0 pulse(0 {{ level.write_wl }} 1n 50p 50p 10n 1u)
{% if assist %}
vcal cal 0 dc 0 pulse(0 {{ level.nvgg }} 1n 50p 50p 10n 1u)
{% endif %}

* storage node drivers, switched between 1 mohm and 1e18 ohm by alter
vforce_dn force_dn 0 0
rforce_dn force_dn xdut.dn 1e18
vforce_dnb force_dnb 0 0
rforce_dnb force_dnb xdut.dnb 1e18

* the write analyses start from dn high
.nodeset v(xdut.dn)={{ level.vdd }} v(xdut.dnb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% if "hold" in analyses %}

* hold butterfly
alter vwl dc = 0
alter rforce_dn = 1m
dc vforce_dn 0 {{ level.vdd }} {{ level.step }}
wrdata hold_a.txt v(xdut.dnb)
alter rforce_dn = 1e18
alter rforce_dnb = 1m
dc vforce_dnb 0 {{ level.vdd }} {{ level.step }}
wrdata hold_b.txt v(xdut.dn)
alter rforce_dnb = 1e18
{% endif %}
{% if "read" in analyses %}

* dummy-read butterfly
alter vwl dc = {{ level.read_wl }}
alter rforce_dn = 1m
dc vforce_dn 0 {{ level.vdd }} {{ level.step }}
wrdata read_a.txt v(xdut.dnb)
alter rforce_dn = 1e18
alter rforce_dnb = 1m
dc vforce_dnb 0 {{ level.vdd }} {{ level.step }}
wrdata read_b.txt v(xdut.dn)
alter rforce_dnb = 1e18
alter vwl dc = 0
{% endif %}
{% if "ncurve" in analyses %}

* n-curve of dn in the dummy-read condition
alter vwl dc = {{ level.read_wl }}
alter rforce_dn = 1m
dc vforce_dn 0 {{ level.vdd }} {{ level.step }}
let injected = -i(vforce_dn)
wrdata ncurve.txt injected
alter rforce_dn = 1e18
alter vwl dc = 0
{% endif %}
{% if "write" in analyses %}

* write trip, bl swept down against dn high
alter vwl dc = {{ level.write_wl }}
{% if assist %}
alter vcal dc = {{ level.nvgg }}
{% endif %}
dc vbl {{ level.vdd }} 0 -{{ level.step }}
wrdata write.txt v(xdut.dn)
alter vwl dc = 0
{% if assist %}
alter vcal dc = 0
{% endif %}
alter vbl dc = {{ level.vdd }}
{% endif %}
{% if "current" in analyses %}

* read current at {{ level.read_bl }} V on the bitlines
alter vwl dc = {{ level.read_wl }}
{% if assist %}
alter vcal dc = {{ level.vdd }}
{% endif %}
alter vbl dc = {{ level.read_bl }}
alter vblb dc = {{ level.read_bl }}
alter vforce_dn dc = {{ level.read_dn }}
alter vforce_dnb dc = {{ level.read_dnb }}
alter rforce_dn = 1m
alter rforce_dnb = 1m
op
let iread_ua = {{ level.read_sign }} * i(vbl) * 1e6
print iread_ua
alter rforce_dn = 1e18
alter rforce_dnb = 1e18
alter vforce_dn dc = 0
alter vforce_dnb dc = 0
alter vwl dc = 0
{% if assist %}
alter vcal dc = 0
{% endif %}
alter vbl dc = {{ level.vdd }}
alter vblb dc = {{ level.vdd }}
{% endif %}
{% if "pulse" in analyses %}

* 10 ns write pulse, bisection on the bl level
* A probe writes when the cell holds the new value 100 ns after the pulse. A cell that has
* not resolved by then counts as unwritten, because a read of its column opens its latch.
* The loop vectors live in the const plot, since each tran makes a new current plot.
setplot const
let low = 0
let high = {{ level.vdd }}
let probe = 0
let bl_level = 0
let dn_end = 0
let dnb_end = 0
while probe < {{ level.rounds }}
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
  if dn_end < {{ level.written_low }} and dnb_end > {{ level.written_high }}
    let low = bl_level
  else
    let high = bl_level
  end
  let probe = probe + 1
end
{% endif %}
.endc

.end
