bias_core reference current across the supply range

* Ends of the specification's supply range
.param vlow=1.14 vhigh=1.26

* Hold the supply at the corner's value, then at the low end, then at the high end, for 5 ms each
* Move it over 100 us, since a fast edge couples into the core and kicks the reference
.param hold=5m edge=100u
vdd vdd 0 pwl(0 {vdd} {hold} {vdd} {hold+edge} {vlow} {2*hold} {vlow} {2*hold+edge} {vhigh})
vss vss 0 0

* Hold pd high and release it at 10 us
vpd pd 0 pwl(0 {vdd} 10u {vdd} 11u 0)

* Keep isrc and isnk at half the supply, as bias_core_op does
vsrc isrc 0 pwl(0 {vdd/2} {hold} {vdd/2} {hold+edge} {vlow/2} {2*hold} {vlow/2} {2*hold+edge} {vhigh/2})
vsnk isnk 0 pwl(0 {vdd/2} {hold} {vdd/2} {hold+edge} {vlow/2} {2*hold} {vlow/2} {2*hold+edge} {vhigh/2})
vsnk2 isnk2 0 pwl(0 {vdd/2} {hold} {vdd/2} {hold+edge} {vlow/2} {2*hold} {vlow/2} {2*hold+edge} {vhigh/2})
xdut vdd vss pd isrc isnk isnk2 bias_core

* Use gear integration, since trapezoidal steps ring on nanoamp nodes
.options method=gear

.control
set num_threads=1
tran 2u 15m 0 2u

* Average the last millisecond of each plateau
let iref = -1e9 * i(vsnk)
let nominal = (time gt 4e-3) * (time lt 5e-3)
let low = (time gt 9e-3) * (time lt 10e-3)
let high = time gt 14e-3
let iref_na = mean(iref * nominal) / mean(nominal)
let iref_low_na = mean(iref * low) / mean(low)
let iref_high_na = mean(iref * high) / mean(high)
echo "iref_na = $&iref_na"
echo "iref_low_na = $&iref_low_na"
echo "iref_high_na = $&iref_high_na"

* Take the spread of the three over the value at the corner's supply
* Give 1000 % when that value is not positive, because the ratio would pass a dead or reversed core.
let greatest = max(max(iref_na, iref_low_na), iref_high_na)
let least = min(min(iref_na, iref_low_na), iref_high_na)
let line_pct = 1000
if iref_na gt 0
  let line_pct = 100 * (greatest - least) / iref_na
end
echo "line_pct = $&line_pct"
.endc
.end
