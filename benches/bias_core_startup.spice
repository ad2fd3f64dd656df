bias_core start-up after a supply ramp and restart after power-down

* Ramp the supply over 10 ms from zero, then pulse pd from 12 ms to 12.5 ms
.param ramp=10m window=2m pulse=0.5m

* Use gear integration, since trapezoidal steps ring on nanoamp nodes after the pd edge
.options method=gear
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vpd pd 0 pwl(0 0 {ramp+window} 0 {ramp+window+1u} {vdd} {ramp+window+pulse} {vdd} {ramp+window+pulse+1u} 0)
vsrc isrc 0 pwl(0 0 {ramp} {vdd/2})
vsnk isnk 0 pwl(0 0 {ramp} {vdd/2})
xdut vdd vss pd isrc isnk bias_core

.control
set num_threads=1
tran 2u 14.5m 0 2u

* Mark the windows after the ramp and after the release of pd
let ramp_end = 10e-3
let pd_rise = 12e-3
let pd_fall = 12.5e-3
let stop = 14.5e-3
let first = time lt pd_rise
let second = time gt (pd_fall + 1e-6)

* Judge started from the band of row bias_reference and half the settled supply current
let iref = -i(vsnk)
let iq = -i(vdd) - i(vsrc)
let iref_min = 4.5e-9
let iref_max = 23.7e-9
let tail_first = (time gt (pd_rise - 0.5e-3)) * first
let tail_second = time gt (stop - 0.5e-3)
let iq_first = mean(iq * tail_first) / mean(tail_first)
let iq_second = mean(iq * tail_second) / mean(tail_second)
let band = (iref ge iref_min) * (iref le iref_max)
let started_first = band * (iq gt 0.5*iq_first)
let started_second = band * (iq gt 0.5*iq_second)

* Take the last time that each window was not started
let late_first = vecmax((1 - started_first) * first * time)
let late_second = vecmax((1 - started_second) * second * time)
let start_us = 1e6 * (late_first - ramp_end)
let restart_us = 1e6 * (late_second - pd_fall)
if start_us lt 0
  let start_us = 0
end
if restart_us lt 0
  let restart_us = 0
end
echo "start_us = $&start_us"
echo "restart_us = $&restart_us"
.endc
.end
