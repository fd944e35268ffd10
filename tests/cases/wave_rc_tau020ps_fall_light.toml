# RC edge: a step through R into C, tau = 20 ps.
# Times in ps, C in fF, R in ohm.
kind = "rc"
edge = "fall"
tau_ps = 20
load = {kind = "c", c_ff = 2.2}
