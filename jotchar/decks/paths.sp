{%- import "measure.sp" as measure -%}
* jotchar first timed path: two sg13g2_dfrbp_1 at {{ corner }}
.lib cornerMOSlv.lib mos_{{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16

* SUPPLIES
vdd vdd 0 {{ vdd }}
vss vss 0 0

* STIMULUS
v_clk clk 0 pulse(0 {{ vdd }} {{ clock_delay }} {{ ramp }} {{ ramp }} {{ clock_high }} {{ period }})
v_rst_n rst_n 0 pwl(0 0 {{ release }} 0 {{ release + ramp }} {{ vdd }})
v_d d 0 pwl(0 0 {{ data_rise }} 0 {{ data_rise + ramp }} {{ vdd }} {{ data_fall }} {{ vdd }} {{ data_fall + ramp }} 0)

* FLIP-FLOPS
xff1 stage ff1_q_n clk d rst_n vdd vss sg13g2_dfrbp_1
xff2 q ff2_q_n clk stage rst_n vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
set noaskquit
tran 5p {{ stop }} 0 5p
{{ measure.reached(stop, "the timed path") }}

* CLOCK TO STAGE
meas tran m_rise trig v(clk) val={{ half }} rise=2 targ v(stage) val={{ half }} rise=1
meas tran m_fall trig v(clk) val={{ half }} rise=3 targ v(stage) val={{ half }} fall=1

* Q must change at the capturing edge itself. A capture at any other edge
* gives a negative or long delay, which is turned into an error line.
if m_rise <= 0 or m_rise >= {{ window }}
  echo Error: jotchar ff1.Q did not rise at the second clock edge
end
if m_fall <= 0 or m_fall >= {{ window }}
  echo Error: jotchar ff1.Q did not fall at the third clock edge
end

echo RESULT arc=paths table=rise i1=0 i2=0 criterion=delay value=$&m_rise transients=1
echo RESULT arc=paths table=fall i1=0 i2=0 criterion=delay value=$&m_fall transients=1
echo SESSION DONE
quit
.endc
.end
