* jotchar constraint check: {{ cell }} at {{ corner }}, {{ blocks|length }} plain transients
.lib cornerMOSlv.lib mos_{{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16

* SUPPLIES
vdd vdd 0 {{ vdd }}
vss vss 0 0

* INPUTS
v_clk clk 0 pwl(0 0 1 0)
v_d d 0 pwl(0 0 1 0)
v_reset_b reset_b 0 pwl(0 0 1 0)

* LOADS
c_q q 0 {{ load }}
c_q_n q_n 0 {{ load }}

xdut {{ ports|join(" ") }} {{ cell }}

.control
set num_threads=1
set noaskquit
{%- for block in blocks %}

* {{ block.title }} (data slew {{ block.data_slew }} ns, clock slew {{ block.clock_slew }} ns)
alter @v_clk[pwl] = [ {{ block.clock_wave }} ]
alter @v_d[pwl] = [ {{ block.data_wave }} ]
alter @v_reset_b[pwl] = [ {{ block.reset_wave }} ]
tran {{ step }} {{ block.stop }}
let m_end_time = time[length(time) - 1]
if m_end_time < {{ block.stop }} - 1e-12
  echo Error: jotchar transient of {{ block.title }} ended at $&m_end_time s, short of {{ block.stop }} s
end
meas tran m_start find v(q) at={{ block.clock_start }}
{%- if block.stores_one %}
if m_start ge {{ low }}
  echo Error: jotchar q is at $&m_start V at the clock edge of {{ block.title }}, not low
end
{%- else %}
if m_start le {{ high }}
  echo Error: jotchar q is at $&m_start V at the clock edge of {{ block.title }}, not high
end
{%- endif %}
let m_value = 0
let m_delay = 0
meas tran m_end find v(q) at={{ block.window_end }}
{%- if block.stores_one %}
if m_end ge {{ high }}
  meas tran m_first when v(q)={{ high }} rise=1 td={{ block.clock_start }}
{%- else %}
if m_end le {{ low }}
  meas tran m_first when v(q)={{ low }} fall=1 td={{ block.clock_start }}
{%- endif %}
  * Start just after the crossing, because $& gives its time to 6 digits only.
  let m_after = m_first * 1.00001
{%- if block.stores_one %}
  meas tran m_least min v(q) from=$&m_after to={{ block.window_end }}
  if m_least ge {{ high }}
{%- else %}
  meas tran m_most max v(q) from=$&m_after to={{ block.window_end }}
  if m_most le {{ low }}
{%- endif %}
    let m_value = 1
    * the last 50% crossing, which is the captured edge
    meas tran m_cross when v(q)={{ mid }} {{ block.edge }}=last
    let m_delay = m_cross - {{ block.clock_mid }}
  end
end
echo RESULT arc={{ block.arc }} table={{ block.table }} i1={{ block.serial }} i2=0 criterion=capture value=$&m_value transients=1
echo RESULT arc={{ block.arc }} table=delay i1={{ block.serial }} i2=0 criterion=delay value=$&m_delay transients=1
destroy all
{%- endfor %}

echo SESSION DONE
quit
.endc
.end
