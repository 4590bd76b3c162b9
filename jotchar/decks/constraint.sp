{%- import "search.sp" as search_blocks -%}
* jotchar constraint searches: {{ cell }} {{ title }} at {{ corner }}
{%- if models %}
.lib cornerMOSlv.lib mos_{{ process }}
{%- endif %}
.include {{ netlist }}
.temp {{ temp }}
.option method=gear reltol={{ reltol }} abstol={{ abstol }} chgtol={{ chgtol }}

* SUPPLIES
vdd vdd 0 {{ vdd }}
vss vss 0 0

* INPUTS
{% for pin in inputs -%}
{% set level = levels.get(pin|lower, "0") -%}
v_{{ pin|lower }} {{ pin|lower }} 0 pwl(0 {{ level }} 1 {{ level }})
{% endfor %}
* LOADS
{% for pin in outputs -%}
c_{{ pin|lower }} {{ pin|lower }} 0 {{ side_load }}
{% endfor %}
xdut {{ ports|join(" ") }} {{ cell }}

.control
set num_threads=1
set noaskquit
{%- if cold %}
{{ search_blocks.cold_blocks(relaxed, searches, clock, data, clear, output, vdd, fast, reset_release, mid, pushout,
                             least_window, window_delays, half_bracket, transients, resolution,
                             search_blocks.latch_trial if latch else search_blocks.gate_trial if gate else search_blocks.nonseq_trial if nonseq else none) }}
{%- else %}
{{ search_blocks.blocks(relaxed, searches, clock, data, clear, output, vdd, fast, reset_release, mid, pushout, least_window,
                        window_delays, scan, scan_step, least_widening, newton_shift, widenings, transients, resolution,
                        inside, nudge, tau_gap, noise, columns, search_blocks.latch_trial if latch else search_blocks.gate_trial if gate else search_blocks.nonseq_trial if nonseq else none) }}
{%- endif %}
echo SESSION DONE
quit
.endc
.end
