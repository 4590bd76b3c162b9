# sg13g2_dfrbp_1 with an output QB that the kit subcircuit lacks, which must be refused
cell = "sg13g2_dfrbp_1"
storage = "ff"
delay_template = "TIMING_DELAY_7x7ds1"

[ff]
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[pins.CLK]
direction = "input"
clock = true

[pins.D]
direction = "input"
nextstate_type = "data"

[pins.RESET_B]
direction = "input"

[pins.Q]
direction = "output"
function = "IQ"

[pins.Q_N]
direction = "output"
function = "IQN"

[pins.QB]
direction = "output"
function = "IQN"

# CLOCK TO OUTPUT
# One transient per grid point and output: the clear pin is held low, released,
# then two clock edges capture 1 and 0 from the data pin.
[clock_to_output]
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
data = "D"
clear = "RESET_B"
outputs = { Q = "follows", Q_N = "inverts" }

# SETUP AND HOLD
# The base grid is the kit's constraint index with geometric points added
# below its second value and the log-centre of the last interval, on both
# axes. Tables under a pushout criterion also split the 267 to 516.36 ps and
# 516.36 to 1263 ps intervals in three equal steps in log slew. The
# log-centre of the first interval is fitted, never searched.
[constraint]
data = "D"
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
# Legal static states of the other pins while the pin ramps up and down
[charge.states]
CLK = [
    { D = 0, RESET_B = 1 },
    { D = 1, RESET_B = 1 },
    { D = 0, RESET_B = 0 },
    { D = 1, RESET_B = 0 },
]
D = [
    { CLK = 0, RESET_B = 1 },
    { CLK = 1, RESET_B = 1 },
    { CLK = 0, RESET_B = 0 },
    { CLK = 1, RESET_B = 0 },
]
RESET_B = [
    { CLK = 0, D = 0 },
    { CLK = 0, D = 1 },
    { CLK = 1, D = 0 },
    { CLK = 1, D = 1 },
]

# UNSEEN POINTS
# Input slew (ns) and load (pF), off the delay grid on both axes. Every interval
# of both axes of the written index holds at least one point; the last three
# were added at the log-centres of the intervals that had none.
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
