* Stand-in latches whose constraint boundaries are known.
* The pass switch opens as the enable crosses the fraction close of the supply on its closing edge, so
* a data edge is stored when its 50% point comes before that moment: setup is (close - 0.5) / 0.6 of
* the enable's 20% to 80% slew, and hold is its negative. Q follows the held node through an ideal
* 100 ps line, so the D to Q delay is fixed and pushout and capture agree. glitch adds a bump of that
* share of the supply to Q, away from its value, while D is between its rails.
.subckt standin_latch_core q d gate vdd vss close=0.8 glitch=0
.param supply=1.2
s_pass d held gate vss pass_switch
c_held held vss 1f
bsharp sharp vss v=v(vdd)/2*(1+tanh(5000*(v(held)-v(vdd)/2)))
t_delay sharp vss late vss z0=50 td=100p
r_end late vss 50
bshare share vss v=max(0, min(1, v(d)/v(vdd)))
bq q vss v=v(late)+(v(vdd)-2*v(late))*glitch*4*v(share)*(1-v(share))
.model pass_switch sw vt={close*supply} vh=1m ron=10 roff=1e12
.ends

* Open while GATE is high
.subckt standin_latch_high q d gate vdd vss close=0.8 glitch=0
xcore q d gate vdd vss standin_latch_core close={close} glitch={glitch}
.ends

* Open while GATE_N is low; RESET_B is held inactive by the trials
.subckt standin_latch_low q d gate_n reset_b vdd vss close=0.8 glitch=0
bgate gate vss v=v(vdd)-v(gate_n)
xcore q d gate vdd vss standin_latch_core close={close} glitch={glitch}
.ends

.subckt latch_high_early q d gate vdd vss
xlatch q d gate vdd vss standin_latch_high close=0.8
.ends

.subckt latch_high_late q d gate vdd vss
xlatch q d gate vdd vss standin_latch_high close=0.2
.ends

.subckt latch_low_early q d gate_n reset_b vdd vss
xlatch q d gate_n reset_b vdd vss standin_latch_low close=0.8
.ends

.subckt latch_glitch_inside q d gate vdd vss
xlatch q d gate vdd vss standin_latch_high close=0.8 glitch=0.099
.ends

.subckt latch_glitch_past q d gate vdd vss
xlatch q d gate vdd vss standin_latch_high close=0.8 glitch=0.101
.ends

* Pushes out: the pass conductance follows the enable's level, 1/50k at the open level and nothing when
* closed, into 1 fF. The held node crosses 50% once the integral of that share of the conductance over
* time from the data edge reaches 50 ps ln 2, so the D to Q delay grows as the data edge nears the
* closing edge, by a known integral over the enable's straight ramp. Q follows the held node with a
* gain of 100 per volt, so that its crossing is resolved at a 1 ps step. The 1e12 ohm leak only keeps the
* DC matrix regular.
.subckt latch_slow_pass q d gate vdd vss
bpass d held i=(v(d)-v(held))*max(0, min(1, v(gate)/v(vdd)))/50k
c_held held vss 1f
r_leak held vss 1e12
bsharp sharp vss v=v(vdd)/2*(1+tanh(100*(v(held)-v(vdd)/2)))
t_delay sharp vss late vss z0=50 td=100p
r_end late vss 50
bq q vss v=v(late)
.ends
