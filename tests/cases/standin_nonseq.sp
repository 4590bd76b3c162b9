* A stand-in for the non-sequential checks of a preset against a clear, with a known boundary.
* A state node is pulled up while SET_B is low and down while RESET_B is low, each switch turning off as its
* pin passes 50% on the way up. The preset's switch is a hundred times stronger, so both asserted set it
* (1.2 V * 100k / 101k). Once the preset alone is released the node falls from there with a 100 ps time
* constant and crosses 0.6 V after 100 ps * ln(1.18812 / 0.6) = 68.32 ps; releasing the clear before that
* leaves it set. Q is the node made sharp, so setup (preset released earlier, Q cleared) and hold (preset
* released later, Q kept set) both lie 68.32 ps from the clear's release, 50% to 50%.
.subckt standin_sr q q_n clk d reset_b scd sce set_b vdd vss
.param supply=1.2
bset_n set_n vss v=v(vdd)-v(set_b)
breset_n reset_n vss v=v(vdd)-v(reset_b)
s_set vdd state set_n vss preset_switch
s_clear state vss reset_n vss clear_switch
c_state state vss 1f
bq q vss v=v(vdd)*0.5*(1+tanh(5000*(v(state)-v(vdd)/2)))
bqn q_n vss v=v(vdd)-v(q)
.model preset_switch sw vt={0.5*supply} vh=0.1m ron=1k roff=1e12
.model clear_switch sw vt={0.5*supply} vh=0.1m ron=100k roff=1e12
.ends
