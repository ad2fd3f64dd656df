{%- from "devices.j2" import fet with context -%}
* output pair
{{- fet("mo1", "out", "vo1", "vdd", "vdd") }}
{{- fet("mo2", "out", "vo2", "vss", "vss") }}

* output current sensing
{{- fet("mo5", "q1", "vo1", "vdd", "vdd") }}
{{- fet("mo7", "q1", "q1", "vss", "vss") }}
{{- fet("mo6", "q2", "vo2", "vss", "vss") }}
{{- fet("mo8", "q2", "q2", "vdd", "vdd") }}
{{- fet("mo9", "q3", "q2", "vdd", "vdd") }}
{{- fet("mo10", "q3", "q3", "vss", "vss") }}

* minimum-current selector
{{- fet("mo11", "z", "q1", "mo11", "vss") }}
{{- fet("mo12", "mo11", "q3", "vss", "vss") }}
{{- fet("mo13", "z", "vbp", "vdd", "vdd") }}
{{- fet("mo14", "z", "z", "vss", "vss") }}

* current feedback into the gain nodes
{{- fet("mo15", "mo15", "z", "vss", "vss") }}
{{- fet("mo21", "vo1", "vcn", "mo15", "vss") }}
{{- fet("mo16", "r", "z", "vss", "vss") }}
{{- fet("mo17", "r", "r", "vdd", "vdd") }}
{{- fet("mo18", "mo18", "r", "vdd", "vdd") }}
{{- fet("mo22", "vo2", "vcp", "mo18", "vdd") }}

* output off while disabled
{{- fet("mo3", "vo1", "ena", "vdd", "vdd") }}
{{- fet("mo4", "vo2", "dis", "vss", "vss") }}
{{- fet("mo19", "r", "ena", "vdd", "vdd") }}
{{- fet("mo20", "z", "dis", "vss", "vss") }}
