{%- from "devices.j2" import fet with context -%}
* folding sinks and cascodes
{{- fet("mf1", "fn1", "vbn", "vss", "vss") }}
{{- fet("mf2", "fn2", "vbn", "vss", "vss") }}
{{- fet("mc1", "nd1", "vcn", "fn1", "vss") }}
{{- fet("mc2", "vo2", "vcn", "fn2", "vss") }}

* cascoded mirror
{{- fet("mf3", "pc1", "nd1", "vdd", "vdd") }}
{{- fet("mf4", "pc2", "nd1", "vdd", "vdd") }}
{{- fet("mc3", "nd1", "vcp", "pc1", "vdd") }}
{{- fet("mc4", "vo1", "vcp", "pc2", "vdd") }}

* Miller capacitors, one each way so that one of them is in accumulation
{{- fet("mcc1", "vo2", "out", "vo2", "vo2") }}
{{- fet("mcc2", "out", "vo1", "out", "out") }}
