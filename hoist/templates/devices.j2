{#- Device macros shared by every cell template -#}
{%- macro fet(name, d, g, s, b) -%}
{%- set dev = devices[name] -%}
{%- set fingers = dev.fingers | default(1) -%}
{%- for unit in range(1, dev.units + 1) %}
x{{ name }}_{{ unit }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ dev.model }} w={{ (dev.w * fingers) | round(3) }} l={{ dev.l }}{% if fingers > 1 %} nf={{ fingers }}{% endif %}
{%- endfor %}
{%- endmacro -%}
{%- macro chain(name, d, g, s, b) -%}
{%- set dev = devices[name] -%}
{%- for unit in range(1, dev.units + 1) %}
{%- set top = s if unit == 1 else name ~ "_" ~ (unit - 1) %}
{%- set bottom = d if unit == dev.units else name ~ "_" ~ unit %}
x{{ name }}_{{ unit }} {{ bottom }} {{ g }} {{ top }} {{ b }} sky130_fd_pr__{{ dev.model }} w={{ dev.w }} l={{ dev.l }}
{%- endfor %}
{%- endmacro -%}
