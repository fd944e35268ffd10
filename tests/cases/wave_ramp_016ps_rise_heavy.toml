# Linear ramp, 0-100 % in 16 ps (20-80 %: 9.6 ps).
# Times in ps, C in fF, R in ohm.
kind = "ramp"
edge = "rise"
ramp_ps = 16
load = {kind = "c", c_ff = 75}
