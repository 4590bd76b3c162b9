* jotchar constraint check: {{ cell }} {{ title }} at {{ corner }}, point {{ point }} (data slew {{ data_slew }} ns, clock slew {{ clock_slew }} ns)
.lib cornerMOSlv.lib mos_{{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16

* SUPPLIES
vdd vdd 0 {{ vdd }}
vss vss 0 0

* INPUTS
v_clk clk 0 pwl({{ clock_wave }})
v_d d 0 pwl({{ data_wave }})
v_reset_b reset_b 0 pwl({{ reset_wave }})

* LOADS
c_q q 0 {{ load }}
c_q_n q_n 0 {{ load }}

xdut {{ ports|join(" ") }} {{ cell }}

.control
set num_threads=1
set noaskquit
tran {{ step }} {{ stop }}

* STORED STATE AT THE CLOCK EDGE
meas tran m_start find v(q) at={{ clock_start }}
{%- if sense == "rise" %}
if m_start ge {{ low }}
  echo Error: jotchar q is at $&m_start V at the clock edge, not low
end
{%- else %}
if m_start le {{ high }}
  echo Error: jotchar q is at $&m_start V at the clock edge, not high
end
{%- endif %}
{%- if relaxed %}

* RELAXED DELAY
meas tran m_cross when v(q)={{ mid }} {{ sense }}=1 td={{ clock_start }}
let m_delay = m_cross - {{ clock_mid }}
echo RESULT arc={{ arc }} table={{ table }} i1={{ point }} i2=0 criterion=delay value=$&m_delay transients=1
{%- else %}

* CAPTURE DECISION
let m_value = 0
{%- if kind == "setup" %}
meas tran m_end find v(q) at={{ window_end }}
{%- if sense == "rise" %}
if m_end ge {{ high }}
  meas tran m_first when v(q)={{ high }} rise=1 td={{ clock_start }}
{%- else %}
if m_end le {{ low }}
  meas tran m_first when v(q)={{ low }} fall=1 td={{ clock_start }}
{%- endif %}
  * Start just after the crossing, because $& gives its time to 6 digits only.
  let m_after = m_first * 1.00001
{%- if sense == "rise" %}
  meas tran m_least min v(q) from=$&m_after to={{ window_end }}
  if m_least ge {{ high }}
{%- else %}
  meas tran m_most max v(q) from=$&m_after to={{ window_end }}
  if m_most le {{ low }}
{%- endif %}
    let m_value = 1
  end
end
{%- elif sense == "rise" %}
meas tran m_most max v(q) from={{ clock_start }} to={{ window_end }}
if m_most lt {{ low }}
  let m_value = 1
end
{%- else %}
meas tran m_least min v(q) from={{ clock_start }} to={{ window_end }}
if m_least gt {{ high }}
  let m_value = 1
end
{%- endif %}
echo RESULT arc={{ arc }} table={{ table }} i1={{ point }} i2={{ side }} criterion=capture value=$&m_value transients=1
{%- endif %}

echo SESSION DONE
quit
.endc
.end
