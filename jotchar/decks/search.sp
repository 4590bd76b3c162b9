{%- import "measure.sp" as measure -%}

{#- One trial at the offset m_try: the data edge leads the clock by m_try
    (setup) or lags it by m_try (hold). Leaves m_pass at 1 or 0 in the
    constant plot and counts the transient. -#}
{% macro trial(search, clock, data, clear, output, vdd, fast, mid, step) -%}
{%- set rail = vdd if search.sense == "rise" else 0 %}
{%- if search.kind == "setup" %}
if m_try > 0
  let m_clk50 = {{ search.base }} + m_try
else
  let m_clk50 = {{ search.base }}
end
let m_data50 = m_clk50 - m_try
{%- else %}
if m_try < 0
  let m_clk50 = {{ search.base }} - m_try
else
  let m_clk50 = {{ search.base }}
end
let m_data50 = m_clk50 + m_try
{%- endif %}
let m_clock_start = m_clk50 - {{ search.clock_ramp / 2 }}
let m_clock_end = m_clk50 + {{ search.clock_ramp / 2 }}
let m_data_start = m_data50 - {{ search.data_ramp / 2 }}
let m_data_end = m_data50 + {{ search.data_ramp / 2 }}
let m_stop = m_clk50 + {{ search.window }}
alter @v_{{ clock|lower }}[pwl] = [ {{ search.clock_prefix }} $&m_clock_start 0 $&m_clock_end {{ vdd }} ]
alter @v_{{ data|lower }}[pwl] = [ 0 {{ search.data_from }} $&m_data_start {{ search.data_from }} $&m_data_end {{ search.data_to }} ]
alter @v_{{ clear|lower }}[pwl] = [ 0 0 2e-10 0 {{ 2e-10 + fast }} {{ vdd }} ]
tran {{ step }} $&m_stop
echo TRANSIENT {{ search.arc }} {{ search.i1 }} {{ search.i2 }}
{{ measure.index_vector() }}
let m_after = time ge m_clock_start
{%- if search.kind == "setup" %}
let m_reached = (v({{ output }}) {{ "ge" if search.sense == "rise" else "le" }} {{ search.near_new }}) * m_after
let m_k = m_reached * m_ix + (1 - m_reached) * 1e12
let m_first = vecmin(m_k)
if m_first > 1e11
  let m_verdict = 0
else
{%- if search.sense == "rise" %}
  let m_worst = vecmin(v({{ output }}) + (m_ix lt m_first) * 10)
  let m_verdict = m_worst ge {{ search.near_new }}
{%- else %}
  let m_worst = vecmax(v({{ output }}) - (m_ix lt m_first) * 10)
  let m_verdict = m_worst le {{ search.near_new }}
{%- endif %}
end
{%- else %}
{%- if search.sense == "rise" %}
let m_worst = vecmax(v({{ output }}) * m_after)
let m_verdict = m_worst le {{ search.near_old }}
{%- else %}
let m_worst = vecmin(v({{ output }}) + (1 - m_after) * 10)
let m_verdict = m_worst ge {{ search.near_old }}
{%- endif %}
{%- endif %}
{%- if search.relaxed %}
{{ measure.crossing("m_cross", "v(" ~ output ~ ")", mid, search.sense, "m_clock_start", "m_stop", search.name) }}
let m_window = 3 * (m_cross - m_clk50)
if m_window < 1e-9
  let m_window = 1e-9
end
set m_window_text = "$&m_window"
{%- endif %}
set m_passed = "$&m_verdict"
destroy all
let m_pass = $m_passed
let m_transients = m_transients + 1
{%- if search.relaxed %}
let m_window_{{ search.name }} = $m_window_text
{%- endif %}
{%- endmacro %}


{#- Relaxed trials, then every search with its bracket, widening and halving -#}
{% macro blocks(relaxed, searches, clock, data, clear, output, vdd, fast, mid, step, half_bracket, doublings, halvings, resolution) -%}
{%- for block in relaxed %}

* relaxed delay for {{ block.name }}: the data edge a whole data ramp plus 1 ns before the clock
let m_transients = 0
let m_try = {{ block.lead }}
{{ trial(block, clock, data, clear, output, vdd, fast, mid, step) }}
if m_pass eq 0
  echo Error: jotchar relaxed trial {{ block.name }} did not capture
end
{%- endfor %}
{%- for search in searches %}

* {{ search.arc }} {{ search.table }} i1 {{ search.i1 }} i2 {{ search.i2 }}: data ramp {{ search.data_ramp }}, clock ramp {{ search.clock_ramp }}
let m_transients = 0
let m_lo = {{ search.predict }} - {{ half_bracket }}
let m_hi = {{ search.predict }} + {{ half_bracket }}
let m_try = m_lo
{{ trial(search, clock, data, clear, output, vdd, fast, mid, step) }}
let m_lo_pass = m_pass
let m_try = m_hi
{{ trial(search, clock, data, clear, output, vdd, fast, mid, step) }}
let m_hi_pass = m_pass
let m_width = m_hi - m_lo
let m_doublings = 0
while (m_lo_pass eq m_hi_pass) and (m_doublings lt {{ doublings }})
  let m_width = 2 * m_width
  let m_doublings = m_doublings + 1
  if m_lo_pass eq 1
    let m_hi = m_lo
    let m_lo = m_hi - m_width
    let m_try = m_lo
{{ trial(search, clock, data, clear, output, vdd, fast, mid, step) | indent(4, true) }}
    let m_lo_pass = m_pass
  else
    let m_lo = m_hi
    let m_hi = m_lo + m_width
    let m_try = m_hi
{{ trial(search, clock, data, clear, output, vdd, fast, mid, step) | indent(4, true) }}
    let m_hi_pass = m_pass
  end
end
if m_lo_pass eq m_hi_pass
  echo Error: jotchar search {{ search.arc }} {{ search.table }} {{ search.i1 }} {{ search.i2 }} did not straddle its boundary in {{ doublings }} doublings
else
  if m_lo_pass eq 1
    echo Error: jotchar search {{ search.arc }} {{ search.table }} {{ search.i1 }} {{ search.i2 }} passes below and fails above its boundary
  end
  let m_halvings = 0
  while (m_hi - m_lo gt {{ resolution }}) and (m_halvings lt {{ halvings }})
    let m_halvings = m_halvings + 1
    let m_try = (m_lo + m_hi) / 2
{{ trial(search, clock, data, clear, output, vdd, fast, mid, step) | indent(4, true) }}
    if m_pass eq 1
      let m_hi = m_try
    else
      let m_lo = m_try
    end
  end
  if m_hi - m_lo gt {{ resolution }}
    echo Error: jotchar search {{ search.arc }} {{ search.table }} {{ search.i1 }} {{ search.i2 }} did not reach its resolution in {{ halvings }} halvings
  end
  let m_{{ search.name }} = m_hi
  echo RESULT arc={{ search.arc }} table={{ search.table }} i1={{ search.i1 }} i2={{ search.i2 }} criterion=capture value=$&m_hi transients=$&m_transients
end
{%- endfor %}
{%- endmacro %}
