{#- Every error line ends the session at once, because a failed search would
    leave later predictions far off and their transients long. -#}

{#- The stop on a whole ps, so that the six digits of its text in tran are the stop itself -#}
{% macro whole_picosecond() -%}
let m_stop = ceil(m_stop / 1e-12) * 1e-12
{%- endmacro %}

{#- After a trial's transient: REACHED where its last point lies at m_stop, within the float sliver by which
    ngspice's last step can fall short (jotchar/ngspice.py), and an error line and the end of the session otherwise -#}
{% macro reached_stop(s) -%}
let m_end = time[length(time) - 1]
if m_end < m_stop - 1e-15
  echo Error: jotchar transient of {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} ended at $&m_end s, short of $&m_stop s
  quit
end
echo REACHED {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }}
{%- endmacro %}

{#- One trial at the signed offset m_try: the data edge leads the clock by
    m_try (setup) or lags it by m_try (hold). Leaves m_captured, m_delay,
    m_pass and the measure in the constant plot and counts the transient. -#}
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
{{ whole_picosecond() }}
alter @v_{{ clock }}[pwl] = [ {{ s.clock_prefix }} $&m_clock_start 0 $&m_clock_end {{ vdd }} ]
alter @v_{{ data }}[pwl] = [ {{ s.data_prefix }} $&m_data_start {{ s.data_before }} $&m_data_end {{ s.data_after }} ]
alter @v_{{ clear }}[pwl] = [ 0 0 {{ reset_release }} 0 $&m_reset_end {{ vdd }} ]
tran {{ s.step }} $&m_stop
echo TRANSIENT {{ s.arc }} {{ s.i1 }} {{ s.i2 }} offset=$&m_try
let m_ix = vector(length(time))
{{ reached_stop(s) }}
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
{{ measure(s, pushout, false) }}
{%- endmacro %}



{#- One clock-gate trial at the signed offset m_try from the rising clock edge. The enable's old value is held from
    time 0 with the clock low, so GCLK starts low. A stored 1 must take GCLK to within a tenth of the swing of its
    high rail and hold it there to the end of the window, with its clock-to-GCLK delay; a stored 0 must keep GCLK
    within a tenth of the swing of its low rail, and its largest excursion less that tenth is the measure. Leaves
    the same vectors as trial. -#}
{% macro gate_trial(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, window) -%}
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
{{ whole_picosecond() }}
alter @v_{{ clock }}[pwl] = [ 0 0 $&m_clock_start 0 $&m_clock_end {{ vdd }} ]
alter @v_{{ data }}[pwl] = [ 0 {{ s.data_before }} $&m_data_start {{ s.data_before }} $&m_data_end {{ s.data_after }} ]
tran {{ s.step }} $&m_stop
echo TRANSIENT {{ s.arc }} {{ s.i1 }} {{ s.i2 }} offset=$&m_try
let m_ix = vector(length(time))
{{ reached_stop(s) }}
let m_c = time le m_clock_start
let m_b = vecmax(m_c * m_ix)
let m_start = v({{ output }})[$&m_b]
if m_start ge {{ s.start_bound }}
  echo Error: jotchar {{ output }} is at $&m_start V when the clock edge of {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} starts, not low
  quit
end
let m_after = time ge m_clock_start
{%- if s.stored %}
let m_reached = (v({{ output }}) ge {{ s.near }}) * m_after
let m_k = m_reached * m_ix + (1 - m_reached) * 1e12
let m_first = vecmin(m_k)
let m_held = 0
let m_cross = 0
if m_first < 1e11
  let m_worst = vecmin(v({{ output }}) + (m_ix lt m_first) * 10)
  let m_held = m_worst ge {{ s.near }}
  let m_side = (v({{ output }}) lt {{ mid }}) * (m_ix lt m_first) * m_ix
  let m_a = vecmax(m_side)
  let m_b = m_a + 1
  let m_va = v({{ output }})[$&m_a]
  let m_cross = time[$&m_a] + ({{ mid }} - m_va) * (time[$&m_b] - time[$&m_a]) / (v({{ output }})[$&m_b] - m_va)
end
let m_delay_now = m_cross - m_clk50
{%- else %}
let m_worst = vecmax(v({{ output }}) - (1 - m_after) * 10)
let m_held = m_worst lt {{ s.keep_bound }}
let m_excursion = m_worst - {{ s.keep_bound }}
let m_delay_now = 0
set m_text_excursion = "$&m_excursion"
{%- endif %}
set m_text_held = "$&m_held"
set m_text_delay = "$&m_delay_now"
destroy all
let m_captured = $m_text_held
let m_delay = $m_text_delay
{{ measure(s, pushout, s.glitch) }}
{%- endmacro %}


{#- One non-sequential trial: the preset pin (data) and the clear pin (clock) both held low from time 0, which
    sets the output, and released on rising ramps with the preset's 50% point m_try ahead of the clear's (setup)
    or m_try behind it (hold). Setup passes when the output reaches within a tenth of the swing of its low rail and
    stays there to the end of the window, and hold when it stays within a tenth of the swing of its high rail from
    the earlier ramp on, with its dip less that tenth as the measure. Leaves the same vectors as trial. -#}
{% macro nonseq_trial(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, window) -%}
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
{{ whole_picosecond() }}
let m_watch = m_data_start
if m_clock_start < m_watch
  let m_watch = m_clock_start
end
alter @v_{{ clock }}[pwl] = [ 0 0 $&m_clock_start 0 $&m_clock_end {{ vdd }} ]
alter @v_{{ data }}[pwl] = [ 0 0 $&m_data_start 0 $&m_data_end {{ vdd }} ]
tran {{ s.step }} $&m_stop
echo TRANSIENT {{ s.arc }} {{ s.i1 }} {{ s.i2 }} offset=$&m_try
let m_ix = vector(length(time))
{{ reached_stop(s) }}
let m_c = time le m_watch
let m_b = vecmax(m_c * m_ix)
let m_start = v({{ output }})[$&m_b]
if m_start le {{ s.start_bound }}
  echo Error: jotchar {{ output }} is at $&m_start V when the releases of {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} start, not set
  quit
end
let m_after = time ge m_watch
{%- if s.kind == "setup" %}
let m_reached = (v({{ output }}) le {{ s.near }}) * m_after
let m_k = m_reached * m_ix + (1 - m_reached) * 1e12
let m_first = vecmin(m_k)
let m_held = 0
let m_cross = 0
if m_first < 1e11
  let m_worst = vecmax(v({{ output }}) - (m_ix lt m_first) * 10)
  let m_held = m_worst le {{ s.near }}
  let m_side = (v({{ output }}) gt {{ mid }}) * (m_ix lt m_first) * m_ix
  let m_a = vecmax(m_side)
  let m_b = m_a + 1
  let m_va = v({{ output }})[$&m_a]
  let m_cross = time[$&m_a] + ({{ mid }} - m_va) * (time[$&m_b] - time[$&m_a]) / (v({{ output }})[$&m_b] - m_va)
end
let m_delay_now = m_cross - m_data50
{%- else %}
let m_worst = vecmin(v({{ output }}) + (1 - m_after) * 10)
let m_held = m_worst gt {{ s.keep_bound }}
let m_excursion = {{ s.keep_bound }} - m_worst
let m_delay_now = 0
set m_text_excursion = "$&m_excursion"
{%- endif %}
set m_text_held = "$&m_held"
set m_text_delay = "$&m_delay_now"
destroy all
let m_captured = $m_text_held
let m_delay = $m_text_delay
{{ measure(s, pushout, s.glitch) }}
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
{{ whole_picosecond() }}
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
{{ reached_stop(s) }}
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
let m_excursion = {{ s.keep_bound }} - m_worst
{%- else %}
let m_worst = vecmax(v({{ output }}) - (1 - m_after) * 10)
let m_held = m_worst lt {{ s.keep_bound }}
let m_excursion = m_worst - {{ s.keep_bound }}
{%- endif %}
let m_delay_now = 0
set m_text_excursion = "$&m_excursion"
{%- endif %}
set m_text_held = "$&m_held"
set m_text_delay = "$&m_delay_now"
destroy all
let m_captured = $m_text_held
let m_delay = $m_text_delay
{{ measure(s, pushout, s.kind == "hold") }}
{%- endmacro %}

{#- Counts the trial, decides it under the criterion and gives its continuous measure m_meas, negative on the
    passing side and zero at the boundary, with m_has 1 where the trial has one: the pushout margin of a captured
    trial, -exp(-(delay - relaxed delay) / tau) of a captured trial under capture alone once tau is known, and a
    latch hold's largest excursion of Q from its stored rail less a tenth of the swing, unless Q crossed half the
    swing, where the excursion is the whole swing wherever the trial lies. Under capture alone the trial is also
    stored for the fit of tau. -#}
{% macro measure(s, pushout, latch_hold) -%}
let m_transients = m_transients + 1
let m_pass = m_captured
let m_has = 0
let m_meas = 0
{%- if latch_hold %}
let m_meas = $m_text_excursion
if m_meas lt {{ s.flip }}
  let m_has = 1
end
{%- elif pushout and s.limit is defined %}
if m_captured > 0.5
  let m_meas = m_delay - {{ s.limit }}
  let m_has = 1
  if m_meas > 0
    let m_pass = 0
  end
end
{%- elif s.relaxed is defined %}
* ngspice can corrupt its heap on an index written as an expression, so the slot is a vector of its own
let m_slot = m_transients - 1
let m_xs[$&m_slot] = m_try
let m_ds[$&m_slot] = m_delay
let m_cs[$&m_slot] = m_captured
if (m_captured > 0.5) and (m_have_tau > 0.5)
  let m_meas = 0 - exp((({{ s.relaxed }}) - m_delay) / m_tau)
  let m_has = 1
end
{%- endif %}
{%- endmacro %}

{#- The new end of the bracket from the last trial, with the Illinois halving of the stale end's measure. Each
    end keeps its raw measure and the one before it on the same side. -#}
{% macro take() -%}
if m_pass > 0.5
  if m_have_hi > 0.5
    let m_hi2 = m_hi
    let m_raw_hi2 = m_raw_hi
    let m_has_hi2 = m_has_hi
  end
  let m_hi = m_try
  let m_m_hi = m_meas
  let m_raw_hi = m_meas
  let m_has_hi = m_has
  if m_last eq 1
    let m_m_lo = m_m_lo / 2
  end
  let m_last = 1
  let m_have_hi = 1
else
  if m_have_lo > 0.5
    let m_lo2 = m_lo
    let m_raw_lo2 = m_raw_lo
    let m_has_lo2 = m_has_lo
  end
  let m_lo = m_try
  let m_m_lo = m_meas
  let m_raw_lo = m_meas
  let m_has_lo = m_has
  if m_last eq -1
    let m_m_hi = m_m_hi / 2
  end
  let m_last = -1
  let m_have_lo = 1
end
{%- endmacro %}

{#- The slope between two measured trials on one side into result, 0 where the two measures differ by no more
    than noise of either, which a measure that does not move (a delay that does not push out) gives -#}
{% macro secant(result, has_a, has_b, x_a, x_b, m_a, m_b, noise) -%}
let {{ result }} = 0
if ({{ has_a }} > 0.5) and ({{ has_b }} > 0.5) and ({{ x_a }} ne {{ x_b }})
  let m_change = abs({{ m_a }} - {{ m_b }})
  if (m_change > {{ noise }} * abs({{ m_a }})) and (m_change > {{ noise }} * abs({{ m_b }}))
    let {{ result }} = ({{ m_a }} - {{ m_b }}) / ({{ x_a }} - {{ x_b }})
  end
end
{%- endmacro %}

{#- The next trial inside the bracket. Where both ends have a measure, false position, nudged towards the end that
    did not move last. Where only the passing end has one and it has just moved, extrapolation to zero along its
    last two trials, nudged towards it, because every measure steepens towards the failing side and the line
    overshoots there. Otherwise, or where the step would leave the bracket, a halving. A kept step lies at least
    inside from either end. -#}
{% macro next_step(inside, nudge, noise) -%}
let m_halve = 1
if (m_has_lo > 0.5) and (m_has_hi > 0.5) and (m_m_hi ne m_m_lo)
  let m_try = m_hi - m_m_hi * (m_hi - m_lo) / (m_m_hi - m_m_lo)
  if m_last eq 1
    let m_try = m_try - {{ nudge }}
  end
  if m_last eq -1
    let m_try = m_try + {{ nudge }}
  end
  let m_halve = 0
else
  if m_last eq 1
{{ secant("m_side", "m_has_hi2", "m_has_hi", "m_hi2", "m_hi", "m_raw_hi2", "m_raw_hi", noise) | indent(4, true) }}
    if m_side lt 0
      let m_try = m_hi - m_raw_hi / m_side + {{ nudge }}
      let m_halve = 0
    end
  end
end
if (m_halve < 0.5) and ((m_try le m_lo) or (m_try ge m_hi))
  let m_halve = 1
end
if m_halve > 0.5
  let m_try = (m_lo + m_hi) / 2
  let m_last = 0
else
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
end
{%- endmacro %}

{#- A move of m_move from the last trial, shift further towards the side it did not reach and at most m_step;
    m_try is set and m_moved is 1 unless the slope is unusable -#}
{% macro move_to_zero(slope, shift) -%}
let m_moved = 0
if {{ slope }} lt 0
  let m_move = 0 - m_meas / {{ slope }}
  if m_pass > 0.5
    let m_move = m_move - {{ shift }}
  else
    let m_move = m_move + {{ shift }}
  end
  if abs(m_move) > m_step
    let m_move = m_step * m_move / abs(m_move)
  end
  let m_try = m_try + m_move
  let m_moved = 1
end
{%- endmacro %}

{#- The second trial of a predicted entry: a Newton step from the first on its measure with the slope carried
    over in column, towards zero, moved shift further towards the side the first trial did not reach, and no
    further than the entry's first widening step m_step -#}
{% macro newton(shift, column) -%}
let m_newton = 0
if m_has > 0.5
  let m_carried = 0
  if m_have_slope_{{ column }} > 0.5
    let m_carried = m_slope_{{ column }}
  end
{{ move_to_zero("m_carried", shift) }}
  let m_newton = m_moved
end
{%- endmacro %}

{#- Towards a bracket from one side: the zero of the line through the side's last two measured trials where
    there is one and no earlier approach of the entry took a line, else a widening from the inner end by m_step.
    Either way m_step doubles. A line through trials far from the boundary, where no measure is straight, falls
    short again and again, so it is taken once. -#}
{% macro approach(shift, noise) -%}
let m_line = 0
if m_have_hi > 0.5
  if m_lined < 0.5
{{ secant("m_line", "m_has_hi2", "m_has_hi", "m_hi2", "m_hi", "m_raw_hi2", "m_raw_hi", noise) | indent(4, true) }}
  end
  let m_try = m_hi
  let m_meas = m_raw_hi
  let m_pass = 1
else
  if m_lined < 0.5
{{ secant("m_line", "m_has_lo2", "m_has_lo", "m_lo2", "m_lo", "m_raw_lo2", "m_raw_lo", noise) | indent(4, true) }}
  end
  let m_try = m_lo
  let m_meas = m_raw_lo
  let m_pass = 0
end
{{ move_to_zero("m_line", shift) }}
if m_moved > 0.5
  let m_lined = 1
else
  if m_have_hi > 0.5
    let m_try = m_hi - m_step
  else
    let m_try = m_lo + m_step
  end
end
let m_step = 2 * m_step
{%- endmacro %}

{#- After an entry: the slope of the measure at its boundary into the entry's column, from both ends where both
    have a measure, or along the passing end's last two trials, and kept otherwise -#}
{% macro carry_slope(column, noise) -%}
let m_new_slope = 0
if (m_has_lo > 0.5) and (m_has_hi > 0.5)
  let m_new_slope = (m_raw_hi - m_raw_lo) / (m_hi - m_lo)
else
{{ secant("m_new_slope", "m_has_hi2", "m_has_hi", "m_hi2", "m_hi", "m_raw_hi2", "m_raw_hi", noise) | indent(2, true) }}
end
if m_new_slope lt 0
  let m_slope_{{ column }} = m_new_slope
  let m_have_slope_{{ column }} = 1
end
{%- endmacro %}

{#- After an entry under capture alone: tau from the two captured trials of the entry with the longest delays
    among those at least tau_gap past its boundary, taken half a resolution step below the passing end, where
    delay = d0 - tau ln(offset - boundary) -#}
{% macro fit_tau(resolution, tau_gap) -%}
let m_x0 = m_hi - {{ resolution }} / 2
let m_d1 = -1
let m_x1 = 0
let m_d2 = -1
let m_x2 = 0
let m_k = 0
while m_k lt m_transients
  if (m_cs[$&m_k] > 0.5) and (m_xs[$&m_k] - m_x0 ge {{ tau_gap }})
    if m_ds[$&m_k] > m_d1
      let m_d2 = m_d1
      let m_x2 = m_x1
      let m_d1 = m_ds[$&m_k]
      let m_x1 = m_xs[$&m_k]
    else
      if m_ds[$&m_k] > m_d2
        let m_d2 = m_ds[$&m_k]
        let m_x2 = m_xs[$&m_k]
      end
    end
  end
  let m_k = m_k + 1
end
if (m_d2 > 0) and (m_d1 > m_d2) and (m_x2 > m_x1)
  let m_tau_new = (m_d1 - m_d2) / ln((m_x2 - m_x0) / (m_x1 - m_x0))
  if m_tau_new > 0
    let m_tau = m_tau_new
    let m_have_tau = 1
  end
end
{%- endmacro %}


{#- Relaxed delays of every clock slew, then every search of the table -#}
{% macro blocks(relaxed, searches, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, least_window,
                window_delays, scan, scan_step, least_widening, newton_shift, widenings, transients, resolution, inside,
                nudge, tau_gap, noise, columns, run=none) -%}
{%- set attempt = run or trial -%}
let m_reset_end = {{ reset_release }} + {{ fast }}
let m_xs = vector({{ transients + 1 }}) * 0
let m_ds = vector({{ transients + 1 }}) * 0
let m_cs = vector({{ transients + 1 }}) * 0
let m_have_tau = 0
let m_tau = 1
{%- for column in range(columns) %}
let m_have_slope_{{ column }} = 0
let m_slope_{{ column }} = 0
{%- endfor %}
let m_max_error_neighbour = 0
let m_max_error_line = 0
let m_max_error_parallelogram = 0
let m_max_error_refine = 0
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
let m_has_lo = 0
let m_has_hi = 0
let m_has_lo2 = 0
let m_has_hi2 = 0
let m_last = 0
let m_m_lo = 0
let m_m_hi = 0
let m_raw_lo = 0
let m_raw_hi = 0
let m_raw_lo2 = 0
let m_raw_hi2 = 0
let m_lo2 = 0
let m_hi2 = 0
{%- if s.predict is none %}
{%- for share in scan %}
let m_try = {{ s.centre }} + {{ share }} * m_relaxed_0
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) }}
if m_have_hi eq 0
{{ take() | indent(2, true) }}
end
{%- endfor %}
let m_step = {{ scan_step }} * m_relaxed_0
{%- else %}
let m_step = 2 * m_max_error_{{ s.rule }}
if m_step < {{ least_widening }}
  let m_step = {{ least_widening }}
end
let m_predicted = {{ s.predict }}
let m_try = m_predicted
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) }}
{{ take() }}
{%- if s.slope_column is not none %}
{{ newton(newton_shift, s.slope_column) }}
if m_newton > 0.5
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) | indent(2, true) }}
{{ take() | indent(2, true) }}
end
{%- endif %}
{%- endif %}
let m_widenings = 0
let m_lined = 0
while ((m_have_lo eq 0) or (m_have_hi eq 0)) and (m_widenings lt {{ widenings }}) and (m_transients lt {{ transients }})
{{ approach(newton_shift, noise) | indent(2, true) }}
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) | indent(2, true) }}
{{ take() | indent(2, true) }}
  let m_widenings = m_widenings + 1
end
if (m_have_lo eq 0) or (m_have_hi eq 0)
  echo Error: jotchar search {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} did not straddle its boundary in {{ widenings }} widenings and {{ transients }} transients
  quit
end
let m_last = 0
while (m_hi - m_lo gt {{ resolution }}) and (m_transients lt {{ transients }})
{{ next_step(inside, nudge, noise) | indent(2, true) }}
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) | indent(2, true) }}
{{ take() | indent(2, true) }}
end
if m_hi - m_lo gt {{ resolution }}
  echo Error: jotchar search {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} did not reach {{ resolution }} s within {{ transients }} transients
  quit
end
let m_v_{{ s.name }} = m_hi
echo RESULT arc={{ s.arc }} table={{ s.table }} i1={{ s.i1 }} i2={{ s.i2 }} criterion={{ "pushout" if pushout else "capture" }} value=$&m_hi transients=$&m_transients
{%- if s.predict is not none %}
let m_error = abs(m_hi - m_predicted)
if m_error > m_max_error_{{ s.rule }}
  let m_max_error_{{ s.rule }} = m_error
end
{%- endif %}
{{ carry_slope(s.i2, noise) }}
{%- if not pushout and s.fits_tau %}
{{ fit_tau(resolution, tau_gap) }}
{%- endif %}
{%- endfor %}
{%- endmacro %}


{#- The benchmark: every search a cold bisection of a fixed bracket around the kit's value -#}
{% macro cold_blocks(relaxed, searches, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, least_window,
                     window_delays, half_bracket, transients, resolution, run=none) -%}
{%- set attempt = run or trial -%}
{{ blocks(relaxed, [], clock, data, clear, output, vdd, fast, reset_release, mid, pushout, least_window, window_delays,
          [], 0, 0, 0, 0, transients, resolution, 0, 0, 0, 0, 0, run) }}
{%- for s in searches %}

* {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }}, cold
let m_transients = 0
let m_lo = {{ s.centre }} - {{ half_bracket }}
let m_hi = {{ s.centre }} + {{ half_bracket }}
let m_try = m_lo
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) }}
let m_lo_pass = m_pass
let m_try = m_hi
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) }}
if (m_lo_pass > 0.5) or (m_pass < 0.5)
  echo Error: jotchar cold search {{ s.arc }} {{ s.table }} {{ s.i1 }} {{ s.i2 }} does not straddle its bracket
  quit
end
while (m_hi - m_lo gt {{ resolution }}) and (m_transients lt {{ transients }})
  let m_try = (m_lo + m_hi) / 2
{{ attempt(s, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, s.window) | indent(2, true) }}
  if m_pass > 0.5
    let m_hi = m_try
  else
    let m_lo = m_try
  end
end
echo RESULT arc={{ s.arc }} table={{ s.table }} i1={{ s.i1 }} i2={{ s.i2 }} criterion=cold value=$&m_hi transients=$&m_transients
{%- endfor %}
{%- endmacro %}
