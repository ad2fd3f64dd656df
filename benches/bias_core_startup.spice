bias_core start-up after a supply ramp and restart after power-down

* Ramp the supply from zero over ramp, wait a window, then pulse pd high pulses times, each followed by a window
.param ramp=10m window=2m pulse=0.5m pulses=1

* Copy the times to constant vectors, since .control cannot read a .param
.csparam ramp_end={ramp}
.csparam first_rise={ramp+window}
.csparam last_fall={ramp+pulses*(window+pulse)}
.csparam stop={ramp+pulses*(window+pulse)+window}
.csparam tail={window/4}

* Use gear integration, since trapezoidal steps ring on nanoamp nodes after the pd edge
.options method=gear
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vsrc isrc 0 pwl(0 0 {ramp} {vdd/2})
vsnk isnk 0 pwl(0 0 {ramp} {vdd/2})
xdut vdd vss pd isrc isnk bias_core

* Give each pulse a flat top 1 us short of pulse, so that its fall starts pulse after its 1 us rise starts
vpd pd 0 pulse(0 {vdd} {ramp+window} 1u 1u {pulse-1u} {window+pulse} {pulses})

.control
set num_threads=1
tran 2u $&stop 0 2u

* Mark the window after the ramp
let first = time lt first_rise

* Judge restart after the last pulse only, so a miss after an earlier pulse goes unseen if the last one restarts
let second = time gt (last_fall + 1e-6)

* Judge started from the band of row bias_reference and half the supply current over a window's last quarter
let iref = -i(vsnk)
let iq = -i(vdd) - i(vsrc)
let iref_min = 4.5e-9
let iref_max = 23.7e-9
let tail_first = (time gt (first_rise - tail)) * first
let tail_second = time gt (stop - tail)
let iq_first = mean(iq * tail_first) / mean(tail_first)
let iq_second = mean(iq * tail_second) / mean(tail_second)
let band = (iref ge iref_min) * (iref le iref_max)
let started_first = band * (iq gt 0.5*iq_first)
let started_second = band * (iq gt 0.5*iq_second)

* Take the last time that each window was not started
let late_first = vecmax((1 - started_first) * first * time)
let late_second = vecmax((1 - started_second) * second * time)
let start_us = 1e6 * (late_first - ramp_end)
let restart_us = 1e6 * (late_second - last_fall)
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
