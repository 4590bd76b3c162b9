* A stand-in for the non-sequential checks of a preset against a clear, with a known boundary.
* A state node is pulled up while SET_B is low and down while RESET_B is low, each switch turning off as its
* pin passes 50% on the way up. The preset's switch is a hundred times stronger, so both asserted set it
* (1.2 V * 100k / 101k). Once the preset alone is released the node falls from there with a 100 ps time
* constant and crosses 0.6 V after 100 ps * ln(1.18812 / 0.6) = 68.32 ps; releasing the clear before that
* leaves it set. Q is the node made sharp, so setup (preset released earlier, Q cleared) and hold (preset
* released later, Q kept set) both lie 68.32 ps from the clear's release, 50% to 50%.
* lift raises Q's low rail by that share of the supply, and dip takes a bump of that share off Q while SET_B
* ramps, so that each limit can be met just inside or just past.
.subckt standin_sr q q_n clk d reset_b scd sce set_b vdd vss lift=0 dip=0
.param supply=1.2
bset_n set_n vss v=v(vdd)-v(set_b)
breset_n reset_n vss v=v(vdd)-v(reset_b)
s_set vdd state set_n vss preset_switch
s_clear state vss reset_n vss clear_switch
c_state state vss 1f
bq q vss v=v(vdd)*(lift+(1-lift)*0.5*(1+tanh(5000*(v(state)-v(vdd)/2)))-dip*4*v(set_b)/v(vdd)*(1-v(set_b)/v(vdd)))
bqn q_n vss v=v(vdd)-v(q)
.model preset_switch sw vt={0.5*supply} vh=0.1m ron=1k roff=1e12
.model clear_switch sw vt={0.5*supply} vh=0.1m ron=100k roff=1e12
.ends

.subckt sr_lift_inside q q_n clk d reset_b scd sce set_b vdd vss
xsr q q_n clk d reset_b scd sce set_b vdd vss standin_sr lift=0.099
.ends

.subckt sr_lift_past q q_n clk d reset_b scd sce set_b vdd vss
xsr q q_n clk d reset_b scd sce set_b vdd vss standin_sr lift=0.101
.ends

.subckt sr_dip_inside q q_n clk d reset_b scd sce set_b vdd vss
xsr q q_n clk d reset_b scd sce set_b vdd vss standin_sr dip=0.099
.ends

.subckt sr_dip_past q q_n clk d reset_b scd sce set_b vdd vss
xsr q q_n clk d reset_b scd sce set_b vdd vss standin_sr dip=0.101
.ends
