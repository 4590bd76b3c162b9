* A stand-in scan flip-flop whose SCE boundaries are known: a select ahead of standin_late of standin_ff.sp.
* SCD is selected while SCE is high and D while it is low. Where the two differ, the selected value changes as SCE
* crosses a level set by the side state: 70% of the supply with D high and SCD low, 30% with D low and SCD high.
* The data edge that the core sees therefore lags SCE's 50% point by a fifth of SCE's whole ramp where SCE passes
* its level late on that edge, and leads it by as much where it passes early.
.include standin_ff.sp
.subckt standin_scan q q_n clk d reset_b scd sce set_b vdd vss
bselected selected vss v=v(vdd)*(u(v(d)-0.6)*(1-u(v(scd)-0.6))*0.5*(1-tanh(5000*(v(sce)-0.84)))
+ + (1-u(v(d)-0.6))*u(v(scd)-0.6)*0.5*(1+tanh(5000*(v(sce)-0.36))) + u(v(d)-0.6)*u(v(scd)-0.6))
xcore q q_n clk selected reset_b vdd vss standin_core open=0.8
.ends
