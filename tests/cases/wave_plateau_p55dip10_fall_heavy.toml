# Non-monotonic edge at the slope of a 60 ps ramp; stops at 55 % of the swing, goes back to 45 % and on to 55 % again over 150 ps:
# three 50 % crossings, the last in the climb back.
# Shares are of the swing 0..VDD from the edge's start rail; times in ps, C in fF, R in ohm.
kind = "plateau"
edge = "fall"
ramp_ps = 60
level = 0.55
dip = 0.1
hold_ps = 150
load = {kind = "pi", c1_ff = 15, r_ohm = 250, c2_ff = 60}
