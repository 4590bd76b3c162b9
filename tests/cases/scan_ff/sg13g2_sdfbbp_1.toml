cell = "sg13g2_sdfbbp_1"
storage = "ff"
delay_template = "TIMING_DELAY_7x7ds1"

# Q and Q_N with RESET_B and SET_B both low, as a transient of the kit's
# netlist gives them (tests/test_clear_preset.py)
[ff]
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "(SCE*SCD)+(!SCE*D)"
clear = "!RESET_B"
preset = "!SET_B"
clear_preset_var1 = "H"
clear_preset_var2 = "L"

[idle]
SET_B = 1

[pins.CLK]
direction = "input"
clock = true

[pins.D]
direction = "input"

[pins.SCD]
direction = "input"

[pins.SCE]
direction = "input"

[pins.RESET_B]
direction = "input"

[pins.SET_B]
direction = "input"

[pins.Q]
direction = "output"
function = "IQ"

[pins.Q_N]
direction = "output"
function = "IQN"

[clock_to_output]
related_pin = "CLK"
data = "D"
timing_type = "rising_edge"
timing_sense = "non_unate"
outputs = { Q = "follows", Q_N = "inverts" }

[charge.states]
CLK = [
    { D = 0, SCD = 0, SCE = 0, RESET_B = 1, SET_B = 1 },
]

[verify]
delay = [
    [0.05, 0.012],
]
