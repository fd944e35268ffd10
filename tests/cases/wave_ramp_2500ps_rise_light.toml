# Linear ramp, 0-100 % in 2500 ps (20-80 %: 1500 ps, the header's default_max_transition: the
# slowest clock transition of the NLDM grid).
# Times in ps, C in fF, R in ohm.
kind = "ramp"
edge = "rise"
ramp_ps = 2500
load = {kind = "c", c_ff = 2.2}
