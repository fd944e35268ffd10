# Linear ramp, 0-100 % in 700 ps (20-80 %: 420 ps).
# Times in ps, C in fF, R in ohm.
kind = "ramp"
edge = "rise"
ramp_ps = 700
load = {kind = "c", c_ff = 75}
