# Far end of sky130_fd_sc_hd__clkbuf_4 into a short net: C1 10 fF, R 150 ohm, C2 20 fF;
# the clkbuf's input a 50 ps ramp (0-100 %).
# Times in ps, C in fF, R in ohm.
kind = "clkbuf"
edge = "rise"
in_ramp_ps = 50
c1_ff = 10
r_ohm = 150
c2_ff = 20
load = {kind = "c", c_ff = 75}
