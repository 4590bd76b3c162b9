{%- import "measure.sp" as measure -%}
{#- Level of a signal at time t, interpolated between the time points around it, since a model's charge follows
    the ramp with no lag and the point before a ramp's end reads short -#}
{% macro level_at(result, signal, t) -%}
let m_c = time le {{ t }}
let m_b = vecmax(m_c * m_ix)
let m_n = m_b + 1
if m_n > length(time) - 1
  let m_n = m_b
end
let m_t0 = time[$&m_b]
let m_t1 = time[$&m_n]
let m_v0 = {{ signal }}[$&m_b]
let m_v1 = {{ signal }}[$&m_n]
if m_t1 > m_t0
  let {{ result }} = m_v0 + ({{ t }} - m_t0) * (m_v1 - m_v0) / (m_t1 - m_t0)
else
  let {{ result }} = m_v0
end
{%- endmacro %}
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
f_meter_{{ name }} 0 meter_{{ name }} v_{{ name }} 1
c_meter_{{ name }} meter_{{ name }} 0 {{ meter_capacitance }}
r_meter_{{ name }} meter_{{ name }} 0 {{ meter_resistance }}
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
{{ level_at("w_start", "v(" ~ meter ~ ")", block.rise_start) }}
{{ level_at("w_risen", "v(" ~ meter ~ ")", block.rise_end) }}
{{ level_at("w_high", "v(" ~ meter ~ ")", block.fall_start) }}
{{ level_at("w_fallen", "v(" ~ meter ~ ")", block.fall_end) }}
{{ level_at("w_end", "v(" ~ meter ~ ")", block.stop) }}
let m_rise_ramp = -{{ meter_capacitance }} * (w_risen - w_start)
let m_rise_whole = -{{ meter_capacitance }} * (w_high - w_start)
let m_fall_ramp = {{ meter_capacitance }} * (w_fallen - w_high)
let m_fall_whole = {{ meter_capacitance }} * (w_end - w_high)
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
