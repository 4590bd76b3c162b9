{%- import "measure.sp" as measure -%}
* jotchar pin charge models played back against the netlist: {{ cell }} at {{ corner }}
.lib cornerMOSlv.lib mos_{{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16

* SUPPLIES
vdd vdd 0 {{ vdd }}
vss vss 0 0

* INPUTS
{% for pin in inputs -%}
v_{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
* LOADS
{% for pin in outputs -%}
c_{{ pin|lower }} {{ pin|lower }} 0 {{ side_load }}
{% endfor %}
xdut {{ ports|join(" ") }} {{ cell }}

* MODELS
* Each model has a rise and a fall instance, each on its own copy of the pin's source
{% for model in models -%}
.model {{ model.module }}_rise {{ model.module }} falling=0
.model {{ model.module }}_fall {{ model.module }} falling=1
v_{{ model.pin|lower }}_rise {{ model.pin|lower }}_rise 0 pwl(0 0 1 0)
v_{{ model.pin|lower }}_fall {{ model.pin|lower }}_fall 0 pwl(0 0 1 0)
n_{{ model.pin|lower }}_rise {{ model.pin|lower }}_rise 0 {{ model.module }}_rise
n_{{ model.pin|lower }}_fall {{ model.pin|lower }}_fall 0 {{ model.module }}_fall
{% endfor %}
* CHARGE METERS
{% for name in meters -%}
f_m_{{ name }} 0 m_{{ name }} v_{{ name }} 1
c_m_{{ name }} m_{{ name }} 0 {{ meter_capacitance }}
r_m_{{ name }} m_{{ name }} 0 {{ meter_resistance }}
{% endfor %}
.control
{%- for model in models %}
pre_osdi {{ model.osdi }}
{%- endfor %}
set num_threads=1
set noaskquit
{%- for block in blocks %}

* {{ block.pin }} in state {{ block.state_text }}
{%- for pin, wave in block.sources.items() %}
alter @v_{{ pin|lower }}[pwl] = [ {{ wave }} ]
{%- endfor %}
tran {{ step }} {{ block.stop }}
echo TRANSIENT {{ block.pin }} {{ block.state }} playback
{{ measure.reached(block.stop, "playback of " ~ block.pin ~ " " ~ block.state) }}
{{ measure.index_vector() }}
{%- for source, meter in block.meters.items() %}
{{ measure.level_at("m_a", "v(" ~ meter ~ ")", block.rise_start) }}
{{ measure.level_at("m_b", "v(" ~ meter ~ ")", block.rise_end) }}
{{ measure.level_at("m_c", "v(" ~ meter ~ ")", block.fall_start) }}
{{ measure.level_at("m_d", "v(" ~ meter ~ ")", block.fall_end) }}
{{ measure.level_at("m_e", "v(" ~ meter ~ ")", block.stop) }}
let m_rise_ramp = -{{ meter_capacitance }} * (m_b - m_a)
let m_rise_whole = -{{ meter_capacitance }} * (m_c - m_a)
let m_fall_ramp = {{ meter_capacitance }} * (m_d - m_c)
let m_fall_whole = {{ meter_capacitance }} * (m_e - m_c)
{%- for edge in ("rise", "fall") %}
{%- for part in ("ramp", "whole") %}
echo RESULT arc={{ block.pin }} table={{ source }}_{{ edge }}_{{ part }} i1={{ block.state }} i2=0 criterion=charge value=$&m_{{ edge }}_{{ part }} transients=1
{%- endfor %}
{%- endfor %}
{%- endfor %}
destroy all
{%- endfor %}
echo SESSION DONE
quit
.endc
.end
