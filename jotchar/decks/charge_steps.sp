{%- import "measure.sp" as measure -%}
* jotchar stepped pin charge: {{ title }}
.lib cornerMOSlv.lib mos_{{ process }}
{%- if netlist %}
.include {{ netlist }}
{%- endif %}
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
* KNOWN CAPACITOR
v_cref cref 0 pwl(0 0 1 0)
c_ref cref 0 {{ reference_capacitance }}

* CHARGE METERS
* Each copies its source's current into 1 fF, so that its voltage in V is the charge in fC. The 1e15 ohm
* carries the operating point's standing pin current, so that no standing value is subtracted.
{% for pin in inputs + ["CREF"] -%}
f_meter_{{ pin|lower }} 0 meter_{{ pin|lower }} v_{{ pin|lower }} 1
c_meter_{{ pin|lower }} meter_{{ pin|lower }} 0 {{ meter_capacitance }}
r_meter_{{ pin|lower }} meter_{{ pin|lower }} 0 {{ meter_resistance }}
{% endfor %}
{{ device }}

.control
set num_threads=1
set noaskquit
{%- for block in blocks %}
{%- if block.ramp %}

* {{ block.pin }} in state {{ block.state_text }}, ramped, for the end state of each edge
{%- for pin, wave in block.ramp.sources.items() %}
alter @v_{{ pin|lower }}[pwl] = [ {{ wave }} ]
{%- endfor %}
tran {{ step }} {{ block.ramp.stop }}
echo TRANSIENT {{ block.pin }} {{ block.state }} ramp
{{ measure.reached(block.ramp.stop, "ramp of " ~ block.pin ~ " " ~ block.state) }}
{{ measure.index_vector() }}
{%- for node in nodes %}
{{ measure.level_at("m_level", "v(" ~ node ~ ")", block.ramp.rise_end) }}
echo RESULT arc={{ block.pin }} table=ramp_node_rise i1={{ block.state }} i2={{ loop.index0 }} criterion=level value=$&m_level transients=1
{{ measure.level_at("m_level", "v(" ~ node ~ ")", block.ramp.stop) }}
echo RESULT arc={{ block.pin }} table=ramp_node_fall i1={{ block.state }} i2={{ loop.index0 }} criterion=level value=$&m_level transients=1
{%- endfor %}
destroy all
{%- endif %}

* {{ block.pin }} in state {{ block.state_text }}, stepped
{%- for pin, wave in block.sources.items() %}
alter @v_{{ pin|lower }}[pwl] = [ {{ wave }} ]
{%- endfor %}
tran {{ step }} {{ block.stop }}
echo TRANSIENT {{ block.pin }} {{ block.state }} steps
{{ measure.reached(block.stop, "steps of " ~ block.pin ~ " " ~ block.state) }}
{{ measure.index_vector() }}
{%- for one in block.steps %}
{{ measure.level_at("m_before", block.meter, one.start) }}
{{ measure.level_at("m_after", block.meter, one.end) }}
let m_q = -{{ meter_capacitance }} * (m_after - m_before)
let m_window = (time ge {{ one.start }}) * (time le {{ one.end }})
let m_current = abs({{ block.branch }}) * m_window
let m_peak = vecmax(m_current)
let m_late = (m_current gt ({{ settle_share }} * m_peak)) * m_ix
let m_last = vecmax(m_late)
let m_settle = time[$&m_last] - {{ one.start }}
if m_settle > {{ one.limit }}
  echo Error: jotchar step {{ one.number }} of {{ block.pin }} {{ one.edge }} ({{ one.from_text }} V to {{ one.to_text }} V) in state {{ block.state }} is above {{ settle_share }} of its peak current $&m_settle s into its hold of {{ one.hold }} s
end
echo RESULT arc={{ block.pin }} table=step_{{ one.edge }} i1={{ block.state }} i2={{ one.number }} criterion=charge value=$&m_q transients=1
echo RESULT arc={{ block.pin }} table=settle_{{ one.edge }} i1={{ block.state }} i2={{ one.number }} criterion=settle value=$&m_settle transients=1
{%- endfor %}
{{ measure.level_at("m_start", "v(meter_cref)", block.start) }}
{{ measure.level_at("m_top", "v(meter_cref)", block.rise_end) }}
{{ measure.level_at("m_end", "v(meter_cref)", block.stop) }}
let m_rise = -{{ meter_capacitance }} * (m_top - m_start) / {{ vdd }}
let m_fall = {{ meter_capacitance }} * (m_end - m_top) / {{ vdd }}
echo RESULT arc=CREF table=rise_capacitance i1={{ block.number }} i2=0 criterion=charge value=$&m_rise transients=1
echo RESULT arc=CREF table=fall_capacitance i1={{ block.number }} i2=0 criterion=charge value=$&m_fall transients=1
{%- for node in nodes %}
{{ measure.level_at("m_level", "v(" ~ node ~ ")", block.rise_end) }}
echo RESULT arc={{ block.pin }} table=node_rise i1={{ block.state }} i2={{ loop.index0 }} criterion=level value=$&m_level transients=1
{{ measure.level_at("m_level", "v(" ~ node ~ ")", block.stop) }}
echo RESULT arc={{ block.pin }} table=node_fall i1={{ block.state }} i2={{ loop.index0 }} criterion=level value=$&m_level transients=1
{%- endfor %}
destroy all
{%- endfor %}
echo SESSION DONE
quit
.endc
.end
