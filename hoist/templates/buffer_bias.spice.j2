{%- from "devices.j2" import fet, chain with context -%}
* bias rails
{{- fet("mb10", "vbp", "vbp", "vdd", "vdd") }}
{{- fet("mb11", "vbn", "vbn", "vss", "vss") }}
{{- fet("mb13", "vbq", "vbq", "vdd", "vdd") }}
{{- fet("mb14", "vbn", "vbq", "vdd", "vdd") }}
{{- fet("mb19", "vbu", "vbu", "vdd", "vdd") }}

* cascode gates
{{- fet("mb15", "vcp", "vbn", "vss", "vss") }}
{{- fet("mb16", "vcp", "vcp", "vdd", "vdd") }}
{{- fet("mb17", "vcn", "vbp", "vdd", "vdd") }}
{{- chain("mb18", "vcn", "vcn", "vss", "vss") }}

* power-down clamps
{{- fet("mb21", "vbp", "pdb", "vdd", "vdd") }}
{{- fet("mb22", "vbq", "pdb", "vdd", "vdd") }}
{{- fet("mb23", "vcp", "pdb", "vdd", "vdd") }}
{{- fet("mb26", "vbu", "pdb", "vdd", "vdd") }}
{{- fet("mb24", "vbn", "pd", "vss", "vss") }}
{{- fet("mb25", "vcn", "pd", "vss", "vss") }}
