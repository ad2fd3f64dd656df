bias_core operating point and power-down current

* supply, power-down and reference loads
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vsrc isrc 0 {vdd/2}
vsnk isnk 0 {vdd/2}
xdut vdd vss pd isrc isnk bias_core

.control
set num_threads=1

* Solve the enabled operating point
op
let iref_na = -i(vsnk)*1e9
let isrc_na = i(vsrc)*1e9
let iq_na = -i(vdd)*1e9 - isrc_na
let dv_mv = (v(vdd) - v(xdut.ns))*1e3
let vsg_pr_v = v(vdd) - v(xdut.pr)
echo "iref_na = $&iref_na"
echo "isrc_na = $&isrc_na"
echo "iq_na = $&iq_na"
echo "dv_mv = $&dv_mv"
echo "vsg_pr_v = $&vsg_pr_v"

* Assert pd and solve again
let supply = v(vdd)
alter vpd dc = $&supply
op
let ipd_na = abs(i(vdd))*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
