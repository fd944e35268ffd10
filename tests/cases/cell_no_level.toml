# Test case of tests/test_clock_to_q.py, not a kit cell: a flop with an enable DE whose CLK->Q arc
# gives D a level and DE none; escarp.nldm.clock_to_q.stimulus must refuse it.
name = "cell_no_level"
kit = "sky130_fd_sc_hd"
netlist = "plain"
x = "a_1_1#"
csm_clock = "CLK"

[grid]
slew_min_ps = 5
slews = 3
load_min_ff = 0.5
load_max_ff = 100
loads = 3

[ff]
names = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "(D&DE) | (IQ&!DE)"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "DE"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[pg_pin]]
name = "VGND"
pg_type = "primary_ground"
[[pg_pin]]
name = "VPWR"
pg_type = "primary_power"

[[arc]]
related_pin = "CLK"
pin = "Q"
timing_type = "rising_edge"
timing_sense = "non_unate"
when = ""
[arc.rise]
related_edge = "rise"
state = { D = 1 }
[arc.fall]
related_edge = "rise"
state = { D = 0 }
