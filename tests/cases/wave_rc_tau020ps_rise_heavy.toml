# RC edge: a step through R into C, tau = 20 ps.
# Times in ps, C in fF, R in ohm.
kind = "rc"
edge = "rise"
tau_ps = 20
load = {kind = "pi", c1_ff = 15, r_ohm = 250, c2_ff = 60}
