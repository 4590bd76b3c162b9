* jotchar: {{ cell }} with its clear and preset both asserted, at {{ corner }}
.lib cornerMOSlv.lib mos_{{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16

* SUPPLIES
vdd vdd 0 {{ vdd }}
vss vss 0 0

* INPUTS
{% for pin, volts in levels.items() -%}
v_{{ pin|lower }} {{ pin|lower }} 0 {{ volts }}
{% endfor %}
* LOADS
{% for pin in outputs -%}
c_{{ pin|lower }} {{ pin|lower }} 0 {{ load }}
{% endfor %}
xdut {{ ports|join(" ") }} {{ cell }}

.control
set num_threads=1
set noaskquit
tran {{ step }} {{ stop }}
{%- for pin in outputs %}
let m_end = v({{ pin|lower }})[length(time) - 1]
echo RESULT arc={{ pin }} table=level i1=0 i2=0 criterion=level value=$&m_end transients=1
{%- endfor %}
echo SESSION DONE
quit
.endc
.end
