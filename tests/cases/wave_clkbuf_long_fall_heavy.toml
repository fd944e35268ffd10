# Far end of sky130_fd_sc_hd__clkbuf_4 into a long net: C1 60 fF, R 800 ohm, C2 150 fF;
# the clkbuf's input a 50 ps ramp (0-100 %).
# Times in ps, C in fF, R in ohm.
kind = "clkbuf"
edge = "fall"
in_ramp_ps = 50
c1_ff = 60
r_ohm = 800
c2_ff = 150
load = {kind = "c", c_ff = 75}
