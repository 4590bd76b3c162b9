* Stand-in flip-flops whose constraint boundaries are known.
* The master switch opens as CLK crosses the fraction open of the supply, so a data edge
* captures when its 50% point leads that moment: setup is (open - 0.5) / 0.6 of the clock's
* 20% to 80% slew, and hold is its negative. The slave opens at 85% of the supply in both, so
* that the clock-to-output delay is positive and fixed, and pushout and capture agree.
.subckt standin_core q q_n clk d reset_b vdd vss open=0.8
.param supply=1.2
bclkb clkb vss v=v(vdd)-v(clk)
breset reset vss v=v(vdd)-v(reset_b)

* MASTER
s_master d master clkb vss master_switch
s_master_clear master vss reset vss master_switch
c_master master vss 10f
bbuffer buffered vss v=v(master)

* SLAVE
s_slave buffered slave clk vss slave_switch
s_slave_clear slave vss reset vss master_switch
c_slave slave vss 1f

bq q vss v=v(vdd)/2*(1+tanh(5000*(v(slave)-v(vdd)/2)))
bqn q_n vss v=v(vdd)-v(q)
.model master_switch sw vt={(1-open)*supply} vh=1m ron=10 roff=1e12
.model slave_switch sw vt={0.85*supply} vh=1m ron=10 roff=1e12
.ends

.subckt standin_late q q_n clk d reset_b vdd vss
xcore q q_n clk d reset_b vdd vss standin_core open=0.8
.ends

.subckt standin_early q q_n clk d reset_b vdd vss
xcore q q_n clk d reset_b vdd vss standin_core open=0.2
.ends

* Never captures: the output stays at its reset value
.subckt standin_dead q q_n clk d reset_b vdd vss
rq q vss 1k
bqn q_n vss v=v(vdd)
.ends
