{%- from "devices.j2" import fet, chain with context -%}
* bias_core: self-biased delta-VGS reference
.subckt bias_core vdd vss pd isrc isnk isnk2

* delta-VGS pair, b side in its own n-well tied to ns
{{- fet("mb3", "pg", "pg", "vdd", "vdd") }}
{{- fet("mb4", "ng", "pg", "ns", "ns") }}

* triode resistor and the diode that sets its gate
{{- chain("mb1", "ns", "pr", "vdd", "vdd") }}
{{- chain("mb2", "pr", "pr", "vdd", "vdd") }}

* nmos mirror
{{- fet("mb5", "pg", "ng", "vss", "vss") }}
{{- fet("mb6", "ng", "ng", "vss", "vss") }}
{{- fet("mb7", "pr", "ng", "vss", "vss") }}

* reference outputs
{{- fet("mb8", "isrc", "pg", "vdd", "vdd") }}
{{- fet("mb9", "isnk", "ng", "vss", "vss") }}
{{- fet("mb12", "isnk2", "ng", "vss", "vss") }}

* start-up
{{- fet("ms2", "sx", "st", "vdd", "vdd") }}
{{- fet("ms1", "ng", "pd", "sx", "vdd") }}
{{- chain("ms3", "st", "pg", "vdd", "vdd") }}
{{- fet("ms4", "st", "pd", "vss", "vss") }}
{{- fet("ms5", "vss", "st", "vss", "vss") }}
{{- fet("ms6", "ms3_1", "pdb", "vdd", "vdd") }}

* re-arm of st on a supply rise, released once the loop conducts
{{- fet("ms8", "sk", "vdd", "sk", "sk") }}
{{- fet("ms7", "st", "sk", "vss", "vss") }}
{{- fet("ms9", "sk", "ng", "vss", "vss") }}

* power-down inverter and clamps
{{- fet("mp1", "pdb", "pd", "vdd", "vdd") }}
{{- fet("mp2", "pdb", "pd", "vss", "vss") }}
{{- fet("mp3", "pg", "pdb", "vdd", "vdd") }}
{{- fet("mp4", "pr", "pdb", "vdd", "vdd") }}
{{- fet("mp5", "ns", "pdb", "vdd", "vdd") }}
{{- fet("mp6", "ng", "pd", "vss", "vss") }}
{{- fet("mp7", "sk", "pd", "vss", "vss") }}
.ends bias_core
