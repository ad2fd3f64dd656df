bias_core settled reference, supply current and power-down current

* Hold pd high, release it at 10 us and let the core settle for 5 ms
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 10u {vdd} 11u 0)
vsrc isrc 0 {vdd/2}
vsnk isnk 0 {vdd/2}
vsnk2 isnk2 0 {vdd/2}
xdut vdd vss pd isrc isnk isnk2 bias_core

* Use gear integration, since trapezoidal steps ring on nanoamp nodes
.options method=gear

.control
set num_threads=1

* Solve the power-down point that the transient starts from
op
let ipd_na = abs(i(vdd))*1e9
echo "ipd_na = $&ipd_na"

* Take the largest distance of an inner node from its nearer rail
let float_uv = 0
foreach node pg ng ns st sx sk ms3_1 pr mb1_1 mb2_1 mb2_2
  let volts = v(xdut.$node)
  let distance = 1e6 * min(abs(volts), abs(v(vdd) - volts))
  if distance gt float_uv
    let float_uv = distance
  end
end
echo "pd_float_uv = $&float_uv"

* Release pd and average the last millisecond
tran 2u 5m 0 2u
let last = time gt 4e-3
let iref_na = -1e9 * mean(i(vsnk) * last) / mean(last)
let isrc_na = 1e9 * mean(i(vsrc) * last) / mean(last)
let iq_na = -1e9 * mean(i(vdd) * last) / mean(last) - isrc_na
let dv_mv = 1e3 * mean((v(vdd) - v(xdut.ns)) * last) / mean(last)
echo "iref_na = $&iref_na"
echo "isrc_na = $&isrc_na"
echo "iq_na = $&iq_na"
echo "dv_mv = $&dv_mv"
.endc
.end
