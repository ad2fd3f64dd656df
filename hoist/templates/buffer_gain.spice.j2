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

* Miller capacitors, a pair facing both ways on each gate node so that the sum stays level as out moves
{{- fet("mcc1", "vo2", "out", "vo2", "vo2") }}
{{- fet("mcc2", "out", "vo2", "out", "out") }}
{{- fet("mcc3", "vo1", "out", "vo1", "vo1") }}
{{- fet("mcc4", "out", "vo1", "out", "out") }}
