{%- import "measure.sp" as measure -%}
* jotchar constraint check: {{ cell }} at {{ corner }}, {{ blocks|length }} plain transients
.lib cornerMOSlv.lib mos_{{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16

* SUPPLIES
vdd vdd 0 {{ vdd }}
vss vss 0 0

* INPUTS
{% for pin in inputs -%}
v_{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}
* LOADS
{% for pin in outputs -%}
c_{{ pin }} {{ pin }} 0 {{ load }}
{% endfor %}
xdut {{ ports|join(" ") }} {{ cell }}

.control
set num_threads=1
set noaskquit
{%- for block in blocks %}

* {{ block.title }} (data slew {{ block.data_slew }} ns, clock slew {{ block.clock_slew }} ns)
{%- for pin, points in block.waves.items() %}
alter @v_{{ pin }}[pwl] = [ {{ points }} ]
{%- endfor %}
tran {{ step }} {{ block.stop }}
{{ measure.reached(block.stop, block.title) }}
meas tran m_start find v({{ output }}) at={{ block.watch }}
{%- if block.starts_high %}
if m_start le {{ high }}
  echo Error: jotchar {{ output }} is at $&m_start V at the start of {{ block.title }}, not high
end
{%- else %}
if m_start ge {{ low }}
  echo Error: jotchar {{ output }} is at $&m_start V at the start of {{ block.title }}, not low
end
{%- endif %}
let m_value = 0
let m_delay = 0
{%- if block.keep %}
{%- if block.stores_one %}
meas tran m_least min v({{ output }}) from={{ block.watch }} to={{ block.window_end }}
if m_least gt {{ high }}
{%- else %}
meas tran m_most max v({{ output }}) from={{ block.watch }} to={{ block.window_end }}
if m_most lt {{ low }}
{%- endif %}
  let m_value = 1
end
{%- else %}
meas tran m_end find v({{ output }}) at={{ block.window_end }}
{%- if block.stores_one %}
if m_end ge {{ high }}
  meas tran m_first when v({{ output }})={{ high }} rise=1 td={{ block.watch }}
{%- else %}
if m_end le {{ low }}
  meas tran m_first when v({{ output }})={{ low }} fall=1 td={{ block.watch }}
{%- endif %}
  * Start just after the crossing, because $& gives its time to 6 digits only.
  let m_after = m_first * 1.00001
{%- if block.stores_one %}
  meas tran m_least min v({{ output }}) from=$&m_after to={{ block.window_end }}
  if m_least ge {{ high }}
{%- else %}
  meas tran m_most max v({{ output }}) from=$&m_after to={{ block.window_end }}
  if m_most le {{ low }}
{%- endif %}
    let m_value = 1
    * the last 50% crossing, which is the captured edge
    meas tran m_cross when v({{ output }})={{ mid }} {{ block.edge }}=last
    let m_delay = m_cross - {{ block.reference }}
  end
end
{%- endif %}
echo RESULT arc={{ block.arc }} table={{ block.table }} i1={{ block.serial }} i2=0 criterion=capture value=$&m_value transients=1
echo RESULT arc={{ block.arc }} table=delay i1={{ block.serial }} i2=0 criterion=delay value=$&m_delay transients=1
destroy all
{%- endfor %}

echo SESSION DONE
quit
.endc
.end
