{%- from "devices.j2" import fet with context -%}
* primary pair, well held by the generator
{{- fet("mi19", "tp", "vbp", "vdd", "vdd") }}
{{- fet("mi2", "fn2", "inp", "tp", "wp") }}
{{- fet("mi3", "fn1", "inn", "tp", "wp") }}

* well-bias generator
{{- fet("mw1", "wp", "wp", "vdd", "wp") }}
{{- fet("mw2", "wp", "vbn", "vss", "vss") }}
{{- fet("mw3", "wp", "pdb", "vdd", "vdd") }}

* tail steering near the top rail
{{- fet("mrs1", "vsw", "vsw", "vdd", "vdd") }}
{{- fet("mrs2", "vsw", "vbn", "vss", "vss") }}
{{- fet("mrs3", "vsw", "pdb", "vdd", "vdd") }}
{{- fet("mb20", "nsw", "vsw", "tp", "vdd") }}
{{- fet("mi20", "nsw", "nsw", "vss", "vss") }}
{{- fet("mi21", "psw", "nsw", "vss", "vss") }}
{{- fet("mi22", "psw", "psw", "vdd", "vdd") }}
{{- fet("mi23", "ts", "psw", "vdd", "vdd") }}
{{- fet("mi24", "psw", "pdb", "vdd", "vdd") }}

* level-shift followers
{{- fet("mi4", "vdd", "inp", "sp", "vss") }}
{{- fet("mi5", "sp", "vbn", "vss", "vss") }}
{{- fet("mi6", "vdd", "inn", "sn", "vss") }}
{{- fet("mi7", "sn", "vbn", "vss", "vss") }}

* secondary pair
{{- fet("mi8", "fn2", "sp", "ts", "vdd") }}
{{- fet("mi9", "fn1", "sn", "ts", "vdd") }}
