{%- from "devices.j2" import fet, chain with context -%}
* buffer: nanopower rail-to-rail unity-gain buffer
.subckt buffer vdd vss inp inn out pd en boost_inh
xcore vdd vss pd vbn vbp vbu bias_core
{% include "buffer_logic.spice.j2" %}
{% include "buffer_bias.spice.j2" %}
{% include "buffer_input.spice.j2" %}
{% include "buffer_gain.spice.j2" %}
{% include "buffer_output.spice.j2" %}
{% include "buffer_boost.spice.j2" %}
.ends buffer
