{#- Measurement macros shared by the characterisation and verify decks. Each
    works on the vectors of the last transient by indexing, so a missing edge
    is an explicit error line and never a silent default. -#}

{% macro index_vector() -%}
let m_ix = vector(length(time))
{%- endmacro %}

{#- First crossing of level in the given sense after time after and before time before -#}
{% macro crossing(result, signal, level, sense, after, before, what) -%}
let m_c = ({{ signal }} {{ "gt" if sense == "rise" else "lt" }} {{ level }}) * (time gt {{ after }}) * (time lt {{ before }})
let m_k = m_c * m_ix + (1 - m_c) * 1e12
let m_b = vecmin(m_k)
if m_b > 1e11
  echo Error: jotchar no {{ sense }} crossing of {{ signal }} at {{ level }} for {{ what }}
  let {{ result }} = 0
else
  let m_a = m_b - 1
  let m_va = {{ signal }}[$&m_a]
  if m_va {{ "ge" if sense == "rise" else "le" }} {{ level }}
    echo Error: jotchar {{ signal }} was already past {{ level }} before {{ after }} for {{ what }}
  end
  let {{ result }} = time[$&m_a] + ({{ level }} - m_va) * (time[$&m_b] - time[$&m_a]) / ({{ signal }}[$&m_b] - m_va)
end
{%- endmacro %}

{#- Level of a signal at the last time point at or before t -#}
{% macro level_at(result, signal, t) -%}
let m_c = time le {{ t }}
let m_b = vecmax(m_c * m_ix)
let {{ result }} = {{ signal }}[$&m_b]
{%- endmacro %}

{#- Settled within tolerance of a rail at time t -#}
{% macro settled(signal, rail, tolerance, t, what) -%}
{{ level_at("m_level", signal, t) }}
if abs(m_level - {{ rail }}) > {{ tolerance }}
  echo Error: jotchar {{ signal }} has not settled at {{ rail }} by {{ t }} for {{ what }}
end
{%- endmacro %}

{#- Charge into a pin over one ramp, less the standing current, until settled.
    sign is -1 for a rising ramp (the source current is then negative). -#}
{% macro charge(result, branch, start, ramp_end, window_end, sign, swing, what) -%}
let m_c = time ge {{ start }}
let m_k = m_c * m_ix + (1 - m_c) * 1e12
let m_s = vecmin(m_k)
if m_s > 1e11
  echo Error: jotchar no time point after {{ start }} for {{ what }}
  let m_s = 0
end
let m_standing = {{ branch }}[$&m_s]
let m_window = (time ge {{ start }}) * (time le {{ window_end }})
let m_deviation = abs({{ branch }} - m_standing) * m_window
let m_peak = vecmax(m_deviation)
let m_late = (m_deviation gt (1e-3 * m_peak)) * m_ix
let m_last = vecmax(m_late)
let m_settle = time[$&m_last]
if m_settle < {{ ramp_end }} + 1e-9
  let m_settle = {{ ramp_end }} + 1e-9
end
if m_settle > {{ window_end }} - 1e-10
  echo Error: jotchar pin current has not settled by {{ window_end }} for {{ what }}
end
let m_c = time ge m_settle
let m_k = m_c * m_ix + (1 - m_c) * 1e12
let m_e = vecmin(m_k)
if m_e > 1e11
  echo Error: jotchar no time point after the settling time for {{ what }}
  let m_e = m_s
end
let m_current = {{ branch }} - m_standing
let m_charge = integ(m_current)
let {{ result }} = {{ sign }} * (m_charge[$&m_e] - m_charge[$&m_s]) / {{ swing }}
{%- endmacro %}


{#- After every transient: REACHED where its last point lies at its stop, within the float sliver by which
    ngspice's last step can fall short (jotchar/ngspice.py), and an error line otherwise -#}
{% macro reached(stop, what) -%}
let m_end_time = time[length(time) - 1]
if m_end_time < {{ stop }} - 1e-15
  echo Error: jotchar transient of {{ what }} ended at $&m_end_time s, short of {{ stop }} s
else
  echo REACHED {{ what }}
end
{%- endmacro %}
