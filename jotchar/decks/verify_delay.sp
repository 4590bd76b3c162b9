{%- import "measure.sp" as measure -%}
* jotchar verify: {{ cell }} {{ arc }} at {{ corner }}, point {{ point }} (slew {{ slew }} ns, load {{ load }} pF)
.lib cornerMOSlv.lib mos_{{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16

* SUPPLIES
vdd vdd 0 {{ vdd }}
vss vss 0 0

* INPUTS
{% for pin, wave in sources.items() -%}
v_{{ pin|lower }} {{ pin|lower }} 0 pwl({{ wave }})
{% endfor %}
* LOADS
{% for pin, farads in loads.items() -%}
c_{{ pin|lower }} {{ pin|lower }} 0 {{ farads }}
{% endfor %}
xdut {{ ports|join(" ") }} {{ cell }}

.control
set num_threads=1
set noaskquit
tran {{ step }} {{ stop }}
{{ measure.reached(stop, "verify of " ~ arc ~ " at point " ~ point) }}
{%- for edge in edges %}

* {{ edge.table_delay }} and {{ edge.table_slew }}, input edge at {{ edge.start }}
meas tran m_{{ edge.table_delay }} trig v({{ trigger }}) val={{ mid }} td={{ edge.start }} {{ edge.trigger_sense }}=1 targ v({{ output }}) val={{ mid }} td={{ edge.start }} {{ edge.sense }}=1
meas tran m_{{ edge.table_slew }} trig v({{ output }}) val={{ edge.first }} td={{ edge.start }} {{ edge.sense }}=1 targ v({{ output }}) val={{ edge.second }} td={{ edge.start }} {{ edge.sense }}=1
meas tran m_end_{{ edge.sense }} find v({{ output }}) at={{ edge.end }}
if abs(m_end_{{ edge.sense }} - {{ edge.rail }}) > {{ tolerance }}
  echo Error: jotchar {{ output }} is not at {{ edge.rail }} V by {{ edge.end }} s
end
echo RESULT arc={{ arc }} table={{ edge.table_delay }} i1={{ point }} i2=0 criterion=delay value=$&m_{{ edge.table_delay }} transients=1
echo RESULT arc={{ arc }} table={{ edge.table_slew }} i1={{ point }} i2=0 criterion=slew value=$&m_{{ edge.table_slew }} transients=1
{%- endfor %}

echo SESSION DONE
quit
.endc
.end
