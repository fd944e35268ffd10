# Non-monotonic edge at the slope of a 300 ps ramp; stops at 45 % of the swing, goes back to 40 % and on to 45 % again over 400 ps:
# one 50 % crossing, in the last ramp.
# Shares are of the swing 0..VDD from the edge's start rail; times in ps, C in fF, R in ohm.
kind = "plateau"
edge = "rise"
ramp_ps = 300
level = 0.45
dip = 0.05
hold_ps = 400
load = {kind = "c", c_ff = 2.2}
