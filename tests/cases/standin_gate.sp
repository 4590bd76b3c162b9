* Stand-in clock gates whose constraint boundaries are known.
* The latch passes GATE while CLK is below the fraction close of the supply, so an enable edge is stored
* when its 50% point comes before CLK reaches that level on its rising edge: setup is (0.5 - close) / 0.6
* of the clock's 20% to 80% slew, and hold is its negative. GCLK is CLK times the held value, through an
* ideal 100 ps line, so its delay from CLK is fixed while the held value settles before CLK's 50% point.
* A stored 0 under setup also needs GATE to fall before CLK reaches a tenth of the swing, because GCLK
* follows CLK until the held value falls. glitch adds a bump of that share of the supply to GCLK while
* GATE is between its rails.
.subckt standin_gate gclk clk gate vdd vss close=0.2 glitch=0
.param supply=1.2
bclosed clk_n vss v=v(vdd)-v(clk)
s_pass gate held clk_n vss pass_switch
c_held held vss 1f
bsharp sharp vss v=0.5*(1+tanh(5000*(v(held)-v(vdd)/2)))
bshare share vss v=max(0, min(1, v(gate)/v(vdd)))
bon clock vss v=max(0, min(1, v(clk)/v(vdd)))
band gated vss v=v(vdd)*(v(clock)*v(sharp)+glitch*4*v(share)*(1-v(share)))
t_delay gated vss late vss z0=50 td=100p
r_end late vss 50
bgclk gclk vss v=v(late)
.model pass_switch sw vt={(1-close)*supply} vh=1m ron=10 roff=1e12
.ends

.subckt gate_early gclk clk gate vdd vss
xgate gclk clk gate vdd vss standin_gate close=0.2
.ends

.subckt gate_glitch_inside gclk clk gate vdd vss
xgate gclk clk gate vdd vss standin_gate close=0.2 glitch=0.099
.ends

.subckt gate_glitch_past gclk clk gate vdd vss
xgate gclk clk gate vdd vss standin_gate close=0.2 glitch=0.101
.ends
