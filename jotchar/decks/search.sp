{#- Every error line ends the session at once, because a failed search would
    leave later predictions far off and their transients long. -#}

{#- One trial at the signed offset m_try: the data edge leads the clock by
    m_try (setup) or lags it by m_try (hold). Leaves m_captured, m_delay and
    m_g in the constant plot and counts the transient. -#}
{% macro trial(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, window) -%}
{%- set relation = "ge" if s.stored else "le" %}
{%- if s.kind == "setup" %}
let m_lead = m_try
{%- else %}
let m_lead = 0 - m_try
{%- endif %}
let m_clk50 = {{ s.quiet }} + {{ s.clock_half }}
if m_lead + {{ s.data_half }} > {{ s.clock_half }}
  let m_clk50 = {{ s.quiet }} + m_lead + {{ s.data_half }}
end
let m_clock_start = m_clk50 - {{ s.clock_half }}
let m_clock_end = m_clk50 + {{ s.clock_half }}
let m_data_start = m_clk50 - m_lead - {{ s.data_half }}
let m_data_end = m_data_start + {{ s.data_ramp }}
let m_stop = m_clk50 + {{ window }}
alter @v_{{ clock }}[pwl] = [ {{ s.clock_prefix }} $&m_clock_start 0 $&m_clock_end {{ vdd }} ]
alter @v_{{ data }}[pwl] = [ {{ s.data_prefix }} $&m_data_start {{ s.data_before }} $&m_data_end {{ s.data_after }} ]
alter @v_{{ clear }}[pwl] = [ 0 0 {{ reset_release }} 0 $&m_reset_end {{ vdd }} ]
tran {{ s.step }} $&m_stop
echo TRANSIENT {{ s.arc }} {{ s.i1 }} {{ s.i2 }} offset=$&m_try
let m_ix = vector(length(time))
let m_end = time[length(time) - 1]
if m_end < m_stop - 1e-12
  echo Error: jotchar transient of {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} ended at $&m_end s, short of $&m_stop s
  quit
end
let m_c = time le m_clock_start
let m_b = vecmax(m_c * m_ix)
let m_start = v({{ output }})[$&m_b]
if m_start {{ relation }} {{ s.start_bound }}
  echo Error: jotchar {{ output }} is at $&m_start V when the clock edge of {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} starts, not at its initial state
  quit
end
let m_after = time ge m_clock_start
let m_reached = (v({{ output }}) {{ relation }} {{ s.near }}) * m_after
let m_k = m_reached * m_ix + (1 - m_reached) * 1e12
let m_first = vecmin(m_k)
let m_held = 0
let m_cross = 0
if m_first < 1e11
{%- if s.stored %}
  let m_worst = vecmin(v({{ output }}) + (m_ix lt m_first) * 10)
  let m_held = m_worst ge {{ s.near }}
  let m_side = (v({{ output }}) lt {{ mid }}) * (m_ix lt m_first) * m_ix
{%- else %}
  let m_worst = vecmax(v({{ output }}) - (m_ix lt m_first) * 10)
  let m_held = m_worst le {{ s.near }}
  let m_side = (v({{ output }}) gt {{ mid }}) * (m_ix lt m_first) * m_ix
{%- endif %}
  let m_a = vecmax(m_side)
  let m_b = m_a + 1
  let m_va = v({{ output }})[$&m_a]
  let m_cross = time[$&m_a] + ({{ mid }} - m_va) * (time[$&m_b] - time[$&m_a]) / (v({{ output }})[$&m_b] - m_va)
end
let m_delay_now = m_cross - m_clk50
set m_text_held = "$&m_held"
set m_text_delay = "$&m_delay_now"
destroy all
let m_captured = $m_text_held
let m_delay = $m_text_delay
let m_transients = m_transients + 1
let m_pass = m_captured
let m_g = 0
{%- if pushout and s.limit is defined %}
if m_captured > 0.5
  let m_g = m_delay - {{ s.limit }}
  if m_g > 0
    let m_pass = 0
  end
end
{%- endif %}
{%- endmacro %}



{#- One latch trial at the signed offset m_try from the closing edge of the enable. The latch is open from time 0,
    so Q already shows the old data value. Setup is judged on the D to Q delay, hold on Q keeping the old value
    within a tenth of the swing. Leaves the same vectors as trial. -#}
{% macro latch_trial(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, window) -%}
{%- if s.kind == "setup" %}
let m_lead = m_try
{%- else %}
let m_lead = 0 - m_try
{%- endif %}
let m_clk50 = {{ s.quiet }} + {{ s.clock_half }}
if m_lead + {{ s.data_half }} > {{ s.clock_half }}
  let m_clk50 = {{ s.quiet }} + m_lead + {{ s.data_half }}
end
let m_clock_start = m_clk50 - {{ s.clock_half }}
let m_clock_end = m_clk50 + {{ s.clock_half }}
let m_data50 = m_clk50 - m_lead
let m_data_start = m_data50 - {{ s.data_half }}
let m_data_end = m_data_start + {{ s.data_ramp }}
let m_stop = m_clk50 + {{ window }}
if m_data50 > m_clk50
  let m_stop = m_data50 + {{ window }}
end
* A whole 10 ps, because ngspice can fail its last step at an odd stop time (6.7705 ns on dllrq_1)
let m_stop = ceil(m_stop / 1e-11) * 1e-11
let m_watch = m_data_start
if m_clock_start < m_watch
  let m_watch = m_clock_start
end
alter @v_{{ clock }}[pwl] = [ 0 {{ s.opened }} $&m_clock_start {{ s.opened }} $&m_clock_end {{ s.closed }} ]
alter @v_{{ data }}[pwl] = [ 0 {{ s.data_before }} $&m_data_start {{ s.data_before }} $&m_data_end {{ s.data_after }} ]
{%- if clear %}
alter @v_{{ clear }}[pwl] = [ 0 {{ vdd }} 1 {{ vdd }} ]
{%- endif %}
tran {{ s.step }} $&m_stop
echo TRANSIENT {{ s.arc }} {{ s.i1 }} {{ s.i2 }} offset=$&m_try
let m_ix = vector(length(time))
let m_end = time[length(time) - 1]
if m_end < m_stop - 1e-12
  echo Error: jotchar transient of {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} ended at $&m_end s, short of $&m_stop s
  quit
end
let m_c = time le m_watch
let m_b = vecmax(m_c * m_ix)
let m_start = v({{ output }})[$&m_b]
let m_after = time ge m_watch
{%- if s.kind == "setup" %}
{%- set relation = "ge" if s.stored else "le" %}
if m_start {{ relation }} {{ s.start_bound }}
  echo Error: jotchar {{ output }} is at $&m_start V when the data edge of {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} starts, not at the old value
  quit
end
let m_reached = (v({{ output }}) {{ "ge" if s.stored else "le" }} {{ s.near }}) * m_after
let m_k = m_reached * m_ix + (1 - m_reached) * 1e12
let m_first = vecmin(m_k)
let m_held = 0
let m_cross = 0
if m_first < 1e11
{%- if s.stored %}
  let m_worst = vecmin(v({{ output }}) + (m_ix lt m_first) * 10)
  let m_held = m_worst ge {{ s.near }}
  let m_side = (v({{ output }}) lt {{ mid }}) * (m_ix lt m_first) * m_ix
{%- else %}
  let m_worst = vecmax(v({{ output }}) - (m_ix lt m_first) * 10)
  let m_held = m_worst le {{ s.near }}
  let m_side = (v({{ output }}) gt {{ mid }}) * (m_ix lt m_first) * m_ix
{%- endif %}
  let m_a = vecmax(m_side)
  let m_b = m_a + 1
  let m_va = v({{ output }})[$&m_a]
  let m_cross = time[$&m_a] + ({{ mid }} - m_va) * (time[$&m_b] - time[$&m_a]) / (v({{ output }})[$&m_b] - m_va)
end
let m_delay_now = m_cross - m_data50
{%- else %}
{%- set relation = "lt" if s.stored else "gt" %}
if m_start {{ relation }} {{ s.keep_bound }}
  echo Error: jotchar {{ output }} is at $&m_start V when the edges of {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} start, not at the stored value
  quit
end
{%- if s.stored %}
let m_worst = vecmin(v({{ output }}) + (1 - m_after) * 10)
let m_held = m_worst gt {{ s.keep_bound }}
{%- else %}
let m_worst = vecmax(v({{ output }}) - (1 - m_after) * 10)
let m_held = m_worst lt {{ s.keep_bound }}
{%- endif %}
let m_delay_now = 0
{%- endif %}
set m_text_held = "$&m_held"
set m_text_delay = "$&m_delay_now"
destroy all
let m_captured = $m_text_held
let m_delay = $m_text_delay
let m_transients = m_transients + 1
let m_pass = m_captured
let m_g = 0
{%- if pushout and s.limit is defined %}
if m_captured > 0.5
  let m_g = m_delay - {{ s.limit }}
  if m_g > 0
    let m_pass = 0
  end
end
{%- endif %}
{%- endmacro %}

{#- The new end of the bracket from the last trial, with the Illinois halving -#}
{% macro take() -%}
if m_pass > 0.5
  let m_hi = m_try
  let m_g_hi = m_g
  if m_last eq 1
    let m_g_lo = m_g_lo / 2
  end
  let m_last = 1
  let m_have_hi = 1
else
  let m_lo = m_try
  let m_lo_captured = m_captured
  let m_g_lo = m_g
  if m_last eq -1
    let m_g_hi = m_g_hi / 2
  end
  let m_last = -1
  let m_have_lo = 1
end
{%- endmacro %}


{#- Relaxed delays of every clock slew, then every search of the table -#}
{% macro blocks(relaxed, searches, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, least_window,
                window_delays, scan, first_step, widenings, transients, resolution, inside, nudge, run=none) -%}
{%- set attempt = run or trial -%}
let m_reset_end = {{ reset_release }} + {{ fast }}
{%- for s in relaxed %}

* relaxed {{ s.purpose }} at {{ s.axis }} slew {{ s.key }}: the data edge a whole ramp plus 1 ns away, on the side that does not disturb
let m_transients = 0
let m_try = {{ s.offset }}
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) }}
if m_captured < 0.5
  echo Error: jotchar relaxed trial {{ s.arc }} {{ s.table }} {{ s.key }} did not {{ s.verdict }}
  quit
end
{%- if not s.check_only %}
let m_relaxed_{{ s.key }} = m_delay
{%- if pushout %}
let m_limit_{{ s.key }} = {{ pushout }} * m_delay
{%- endif %}
let m_window_{{ s.key }} = {{ window_delays }} * m_delay
if m_window_{{ s.key }} < {{ least_window }}
  let m_window_{{ s.key }} = {{ least_window }}
end
echo RELAXED arc={{ s.arc }} table={{ s.table }} {{ s.field }}={{ s.key }} delay=$&m_delay
{%- endif %}
{%- endfor %}
{%- for s in searches %}

* {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }}
let m_transients = 0
let m_have_lo = 0
let m_have_hi = 0
let m_last = 0
let m_lo_captured = 0
let m_g_lo = 0
let m_g_hi = 0
{%- if s.predict is none %}
{%- for share in scan %}
let m_try = {{ s.centre }} + {{ share }} * m_relaxed_0
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) }}
if m_have_hi eq 0
{{ take() | indent(2, true) }}
end
{%- endfor %}
{%- else %}
let m_try = {{ s.predict }}
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) }}
{{ take() }}
{%- endif %}
let m_step = {{ first_step }}
let m_widenings = 0
while ((m_have_lo eq 0) or (m_have_hi eq 0)) and (m_widenings lt {{ widenings }}) and (m_transients lt {{ transients }})
  if m_have_hi > 0.5
    let m_try = m_hi - m_step
  else
    let m_try = m_lo + m_step
  end
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) | indent(2, true) }}
{{ take() | indent(2, true) }}
  let m_step = 2 * m_step
  let m_widenings = m_widenings + 1
end
if (m_have_lo eq 0) or (m_have_hi eq 0)
  echo Error: jotchar search {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} did not straddle its boundary in {{ widenings }} widenings and {{ transients }} transients
  quit
  let m_v_{{ s.name }} = m_try
else
  let m_last = 0
  while (m_hi - m_lo gt {{ resolution }}) and (m_transients lt {{ transients }})
{%- if pushout %}
    if m_lo_captured > 0.5
      let m_try = m_hi - m_g_hi * (m_hi - m_lo) / (m_g_hi - m_g_lo)
      if m_last eq 1
        let m_try = m_try - {{ nudge }}
      end
      if m_last eq -1
        let m_try = m_try + {{ nudge }}
      end
    else
      let m_try = (m_lo + m_hi) / 2
      let m_last = 0
    end
{%- else %}
    let m_try = (m_lo + m_hi) / 2
{%- endif %}
    let m_inside = (m_hi - m_lo) / 4
    if m_inside > {{ inside }}
      let m_inside = {{ inside }}
    end
    if m_try lt m_lo + m_inside
      let m_try = m_lo + m_inside
    end
    if m_try gt m_hi - m_inside
      let m_try = m_hi - m_inside
    end
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) | indent(4, true) }}
{{ take() | indent(4, true) }}
  end
  if m_hi - m_lo gt {{ resolution }}
    echo Error: jotchar search {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} did not reach {{ resolution }} s within {{ transients }} transients
    quit
  end
  let m_v_{{ s.name }} = m_hi
  echo RESULT arc={{ s.arc }} table={{ s.table }} i1={{ s.i1 }} i2={{ s.i2 }} criterion={{ "pushout" if pushout else "capture" }} value=$&m_hi transients=$&m_transients
end
{%- endfor %}
{%- endmacro %}


{#- The benchmark: every search a cold bisection of a fixed bracket around the kit's value -#}
{% macro cold_blocks(relaxed, searches, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, least_window,
                     window_delays, half_bracket, transients, resolution) -%}
{{ blocks(relaxed, [], clock, data, clear, output, vdd, fast, reset_release, mid, pushout, least_window, window_delays,
          [], 0, 0, transients, resolution, 0, 0) }}
{%- for s in searches %}

* {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }}, cold
let m_transients = 0
let m_lo = {{ s.centre }} - {{ half_bracket }}
let m_hi = {{ s.centre }} + {{ half_bracket }}
let m_try = m_lo
{{ trial(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) }}
let m_lo_pass = m_pass
let m_try = m_hi
{{ trial(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) }}
if (m_lo_pass > 0.5) or (m_pass < 0.5)
  echo Error: jotchar cold search {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} does not straddle its bracket
  quit
end
while (m_hi - m_lo gt {{ resolution }}) and (m_transients lt {{ transients }})
  let m_try = (m_lo + m_hi) / 2
{{ trial(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) | indent(2, true) }}
  if m_pass > 0.5
    let m_hi = m_try
  else
    let m_lo = m_try
  end
end
echo RESULT arc={{ s.arc }} table={{ s.table }} i1={{ s.i1 }} i2={{ s.i2 }} criterion=cold value=$&m_hi transients=$&m_transients
{%- endfor %}
{%- endmacro %}
