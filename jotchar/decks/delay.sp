{%- import "measure.sp" as measure -%}
* jotchar clock-to-output and pin charge: {{ cell }} at {{ corner }}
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
* KNOWN CAPACITOR
v_cref cref 0 pwl(0 0 1 0)
c_ref cref 0 {{ reference_capacitance }}

xdut {{ ports|join(" ") }} {{ cell }}

.control
set num_threads=1
set noaskquit
{%- for block in delay_blocks %}

* {{ block.arc }} slew {{ block.slew }} load {{ block.load }}
{%- for pin, wave in block.sources.items() %}
alter @v_{{ pin|lower }}[pwl] = [ {{ wave }} ]
{%- endfor %}
{%- for pin, value in block.loads.items() %}
alter c_{{ pin|lower }} = {{ value }}
{%- endfor %}
tran {{ step }} {{ block.stop }}
echo TRANSIENT {{ block.arc }} {{ block.i1 }} {{ block.i2 }}
{{ measure.reached(block.stop, block.arc ~ " " ~ block.i1 ~ " " ~ block.i2) }}
{{ measure.index_vector() }}
{%- for edge in block.edges %}
{{ measure.crossing("m_mid", block.signal, edge.mid, edge.sense, edge.start, edge.window_end, block.arc) }}
{{ measure.crossing("m_first", block.signal, edge.first, edge.sense, edge.start, edge.window_end, block.arc) }}
{{ measure.crossing("m_second", block.signal, edge.second, edge.sense, edge.start, edge.window_end, block.arc) }}
{{ measure.settled(block.signal, edge.rail, edge.tolerance, edge.window_end, block.arc) }}
let m_delay = m_mid - {{ edge.fifty }}
let m_slew = m_second - m_first
echo RESULT arc={{ block.arc }} table={{ edge.delay_table }} i1={{ block.i1 }} i2={{ block.i2 }} criterion=delay value=$&m_delay transients=1
echo RESULT arc={{ block.arc }} table={{ edge.slew_table }} i1={{ block.i1 }} i2={{ block.i2 }} criterion=slew value=$&m_slew transients=1
{%- endfor %}
destroy all
{%- endfor %}
{%- for block in charge_blocks %}

* charge of {{ block.pin }} in state {{ block.state_text }}
{%- for pin, wave in block.sources.items() %}
alter @v_{{ pin|lower }}[pwl] = [ {{ wave }} ]
{%- endfor %}
tran {{ step }} {{ block.stop }}
echo TRANSIENT {{ block.pin }} {{ block.state }} 0
{{ measure.reached(block.stop, "charge of " ~ block.pin ~ " " ~ block.state) }}
{{ measure.index_vector() }}
{{ measure.charge("m_rise", block.branch, block.rise_start, block.rise_end, block.rise_window, -1, vdd, block.pin ~ " rise") }}
{{ measure.charge("m_fall", block.branch, block.fall_start, block.fall_end, block.fall_window, 1, vdd, block.pin ~ " fall") }}
echo RESULT arc={{ block.pin }} table=rise_capacitance i1={{ block.state }} i2=0 criterion=charge value=$&m_rise transients=1
echo RESULT arc={{ block.pin }} table=fall_capacitance i1={{ block.state }} i2=0 criterion=charge value=$&m_fall transients=1
destroy all
{%- endfor %}
echo SESSION DONE
quit
.endc
.end
