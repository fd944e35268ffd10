# Linear ramp, 0-100 % in 110 ps (20-80 %: 66 ps).
# Times in ps, C in fF, R in ohm.
kind = "ramp"
edge = "fall"
ramp_ps = 110
load = {kind = "c", c_ff = 2.2}
