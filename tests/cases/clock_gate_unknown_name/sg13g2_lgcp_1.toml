cell = "sg13g2_lgcp_1"
storage = "statetable"
delay_template = "TIMING_DELAY_7x7ds1"
clock_gating_integrated_cell = "latch_posedge"

# The latch is open while CLK is low and holds GATE from the rising edge of
# CLK; GCLK is CLK and the latched GATE.
[statetable]
inputs = ["CLK", "GATE"]
state = ["int_GATE"]
table = [
    "L L : - : L",
    "L H : - : H",
    "H - : - : N",
]
enable = "!CLK"
data_in = "GATE"

[pins.CLK]
direction = "input"
clock = true
clock_gate_clock_pin = true

[pins.GATE]
direction = "input"
clock_gate_enable_pin = true

[pins.GCLK]
direction = "output"
state_function = "CLK * IQ"
clock_gate_out_pin = true

[pins.int_GATE]
direction = "internal"
internal_node = "int_GATE"

# CLOCK TO GATED CLOCK
# One transient per grid point: GATE is held high, and CLK rises and falls at
# the table's slew, so GCLK follows it on both edges.
[gate_to_output]
related_pin = "CLK"
enable = "GATE"
outputs = { GCLK = "follows" }

# SETUP AND HOLD
# Searched on the base grid of sg13g2_dfrbp_1 to the rising edge of CLK, and
# judged on GCLK: a stored 1 makes a full GCLK pulse within the pushout limit,
# a stored 0 leaves GCLK low with a glitch under 10% of the swing.
[constraint]
data = "GATE"
related_pin = "CLK"
template = "CONSTRAINT_4x4"
added = [0.05, 0.143, 0.267, 1.78]
fitted = [0.0305]
arcs = [
    ["setup_rising", "rise_constraint"],
    ["setup_rising", "fall_constraint"],
    ["hold_rising", "rise_constraint"],
    ["hold_rising", "fall_constraint"],
]

# PIN CHARGE
[charge.states]
CLK = [
    { GATE = 0 },
    { GATE = 1 },
]
GATE = [
    { CLK = 0 },
    { CLK = 1 },
]

# UNSEEN POINTS
# Input slew (ns) and load (pF), off the delay grid on both axes, as for the
# other cells.
[verify]
delay = [
    [0.05, 0.012],
    [0.25, 0.05],
    [0.9, 0.14],
    [1.9, 0.24],
    [0.13, 0.25],
    [2.0, 0.005],
    [0.028, 0.0017],
    [0.46, 0.03],
    [0.13, 0.084],
]
