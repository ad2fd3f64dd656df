{%- from "devices.j2" import fet with context -%}
* control logic
{{- fet("ml1p", "pdb", "pd", "vdd", "vdd") }}
{{- fet("ml1n", "pdb", "pd", "vss", "vss") }}
{{- fet("ml2p", "dis", "en", "vdd", "vdd") }}
{{- fet("ml3p", "dis", "pdb", "vdd", "vdd") }}
{{- fet("ml2n", "dis", "en", "ml2", "vss") }}
{{- fet("ml3n", "ml2", "pdb", "vss", "vss") }}
{{- fet("ml4p", "ena", "dis", "vdd", "vdd") }}
{{- fet("ml4n", "ena", "dis", "vss", "vss") }}
{{- fet("ml5p", "inhb", "boost_inh", "vdd", "vdd") }}
{{- fet("ml5n", "inhb", "boost_inh", "vss", "vss") }}
{{- fet("ml6p", "bstb", "ena", "vdd", "vdd") }}
{{- fet("ml7p", "bstb", "inhb", "vdd", "vdd") }}
{{- fet("ml6n", "bstb", "ena", "ml6", "vss") }}
{{- fet("ml7n", "ml6", "inhb", "vss", "vss") }}
