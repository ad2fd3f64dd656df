bias_core start-up after a supply ramp, restart after power-down and recovery after a supply dip

* Ramp the supply from zero over ramp, wait a window, then pulse pd high pulses times, each followed by a window
.param ramp=10m window=2m pulse=0.5m pulses=1

* Dip the supply to dip_level for dip_low with dip_edge edges after the last window, then wait a window
.param dip_level=0.6 dip_low=100u dip_edge=10u
.param dip_start={ramp+pulses*(window+pulse)+window}
.param dip_end={dip_start+2*dip_edge+dip_low}

* Copy the times to constant vectors, since .control cannot read a .param
.csparam ramp_end={ramp}
.csparam first_rise={ramp+window}
.csparam last_fall={ramp+pulses*(window+pulse)}
.csparam restart_end={dip_start}
.csparam recovered={dip_end}
.csparam stop={dip_end+window}
.csparam tail={window/4}

* Use gear integration, since trapezoidal steps ring on nanoamp nodes after the pd edge
.options method=gear
vdd vdd 0 pwl(0 0 {ramp} {vdd} {dip_start} {vdd} {dip_start+dip_edge} {dip_level}
+ {dip_start+dip_edge+dip_low} {dip_level} {dip_end} {vdd})
vss vss 0 0
vsrc isrc 0 pwl(0 0 {ramp} {vdd/2})
vsnk isnk 0 pwl(0 0 {ramp} {vdd/2})
vsnk2 isnk2 0 pwl(0 0 {ramp} {vdd/2})
xdut vdd vss pd isrc isnk isnk2 bias_core

* Give each pulse a flat top 1 us short of pulse, so that its fall starts pulse after its 1 us rise starts
vpd pd 0 pulse(0 {vdd} {ramp+window} 1u 1u {pulse-1u} {window+pulse} {pulses})

.control
set num_threads=1
tran 2u $&stop 0 2u

* Mark the window after the ramp
let first = time lt first_rise

* Judge restart after the last pulse only, so a miss after an earlier pulse goes unseen if the last one restarts
let second = (time gt (last_fall + 1e-6)) * (time lt restart_end)
let third = time gt recovered

* Judge started from the band of row bias_reference and half the supply current over a window's last quarter
let iref = -i(vsnk)
let iq = -i(vdd) - i(vsrc)
let iref_min = 4.5e-9
let iref_max = 23.7e-9
let tail_first = (time gt (first_rise - tail)) * first
let tail_second = (time gt (restart_end - tail)) * second
let tail_third = time gt (stop - tail)
let iq_first = mean(iq * tail_first) / mean(tail_first)
let iq_second = mean(iq * tail_second) / mean(tail_second)
let iq_third = mean(iq * tail_third) / mean(tail_third)
let band = (iref ge iref_min) * (iref le iref_max)
let started_first = band * (iq gt 0.5*iq_first)
let started_second = band * (iq gt 0.5*iq_second)
let started_third = band * (iq gt 0.5*iq_third)

* Take the last time that each window was not started
* A core that never returns is late at the window's last point, so the figure is the window itself.
let late_first = vecmax((1 - started_first) * first * time)
let late_second = vecmax((1 - started_second) * second * time)
let late_third = vecmax((1 - started_third) * third * time)
let start_us = 1e6 * (late_first - ramp_end)
let restart_us = 1e6 * (late_second - last_fall)
let brownout_us = 1e6 * (late_third - recovered)
if start_us lt 0
  let start_us = 0
end
if restart_us lt 0
  let restart_us = 0
end
if brownout_us lt 0
  let brownout_us = 0
end
echo "start_us = $&start_us"
echo "restart_us = $&restart_us"
echo "brownout_us = $&brownout_us"
.endc
.end
