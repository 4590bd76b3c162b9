{%- import "measure.sp" as measure -%}
* jotchar known-answer test: the forum thread's capacitor in {{ osdi }}
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
.model thread thread_capacitor c0={{ c0 }} c1={{ c1 }}

* STEPPED SOURCE
v_step p 0 pwl({{ wave }})
n_cap p 0 thread

* CHARGE METER
* The F source draws the stepping source's branch current out of the meter.
* That current is minus the capacitor's, so the meter rises by the
* capacitor's charge over 1 fF, and the resistor only gives it a DC path.
f_meter meter 0 v_step 1
c_meter meter 0 {{ meter }}
r_meter meter 0 1e15

.control
pre_osdi {{ osdi }}
set num_threads=1
set noaskquit
tran {{ step }} {{ stop }} 0 {{ step }}
echo TRANSIENT known_answer 0 0
{{ measure.reached(stop, "the known-answer steps") }}
{{ measure.index_vector() }}
{%- for block in steps %}

* STEP {{ block.number }}: {{ block.low }} V TO {{ block.high }} V
{{ measure.level_at("m_before", "v(meter)", block.start) }}
{{ measure.level_at("m_middle", "v(meter)", block.middle) }}
{{ measure.level_at("m_after", "v(meter)", block.end) }}
{{ measure.level_at("m_level", "v(p)", block.end) }}
let m_charge = (m_after - m_before) * {{ meter }}
if abs(m_level - {{ block.high }}) > 1e-6
  echo Error: jotchar the source did not reach {{ block.high }} V by the end of step {{ block.number }}
end
if abs(m_after - m_middle) * {{ meter }} > {{ settle }} * abs(m_charge) + 1e-21
  echo Error: jotchar the meter was still moving in the second half of the hold of step {{ block.number }}
end
echo RESULT arc=known_answer table=charge i1={{ block.number }} i2=0 criterion=meter value=$&m_charge transients=1
{%- endfor %}
echo SESSION DONE
quit
.endc
.end
