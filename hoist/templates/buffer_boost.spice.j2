{%- from "devices.j2" import fet, chain with context -%}
* boost replica pairs on the unboosted rail
{{- fet("ms19", "ts2", "vbu", "vdd", "vdd") }}
{{- fet("ms2", "dr", "inp", "ts2", "wp") }}
{{- fet("ms3", "dl", "inn", "ts2", "wp") }}
{{- fet("ms29", "nsw2", "vsw", "ts2", "vdd") }}
{{- fet("ms28", "nsw2", "nsw2", "vss", "vss") }}
{{- fet("ms27", "psw2", "nsw2", "vss", "vss") }}
{{- fet("ms30", "psw2", "psw2", "vdd", "vdd") }}
{{- fet("ms20", "ts3", "psw2", "vdd", "vdd") }}
{{- fet("ms36", "psw2", "pdb", "vdd", "vdd") }}
{{- fet("ms8", "dr2", "sp", "ts3", "vdd") }}
{{- fet("ms9", "dl2", "sn", "ts3", "vdd") }}

* replica loads, one pair for each replica
{{- fet("ms10", "dl", "dl", "vss", "vss") }}
{{- fet("ms13", "dr", "dr", "vss", "vss") }}
{{- fet("ms16", "dl2", "dl2", "vss", "vss") }}
{{- fet("ms17", "dr2", "dr2", "vss", "vss") }}

* minimum-current selector and threshold
{{- fet("ms12", "vb", "dl", "ms12", "vss") }}
{{- fet("ms21", "vb", "dl2", "ms12", "vss") }}
{{- fet("ms15", "ms12", "dr", "vss", "vss") }}
{{- fet("ms22", "ms12", "dr2", "vss", "vss") }}
{{- fet("ms18", "vb", "vbu", "vdd", "vdd") }}

* hysteresis while the boost is on
{{- fet("ms31", "vbi", "vb", "vdd", "vdd") }}
{{- fet("ms32", "vbi", "vb", "vss", "vss") }}
{{- fet("ms11", "ms11", "vbu", "vdd", "vdd") }}
{{- fet("ms14", "vb", "vbi", "ms11", "vdd") }}

* boost current, inhibited unless enabled
{{- fet("ms23", "ms23", "vbu", "vdd", "vdd") }}
{{- fet("ms33", "ms33", "bstb", "ms23", "vdd") }}
{{- fet("ms24", "d25", "vbi", "ms33", "vdd") }}
{{- fet("ms25", "d25", "vbb", "vss", "vss") }}
{{- fet("ms40", "d25", "vbi", "vbb", "vdd") }}
{{- fet("ms34", "vbb", "bstb", "vss", "vss") }}
{{- fet("ms35", "vb", "bstb", "vss", "vss") }}

* decay diode, left alone on vbb once the boost lets go
{{- chain("ms42", "vbb", "vbb", "vss", "vss") }}

* boost into both rails
{{- fet("ms26", "vbp", "vbb", "vss", "vss") }}
{{- fet("ms26p", "vbq", "vbb", "vss", "vss") }}
