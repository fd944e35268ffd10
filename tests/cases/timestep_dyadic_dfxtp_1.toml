# ngspice 45 "Timestep too small" case (escarp.nldm.clock_to_q.off_dyadic, its docstring).
# Stimulus of the row job dfxtp_1__CLK-Q__row_s1500ps (CLK slew 1500 ps, loads 0.5..160 fF, header of
# sky130_fd_sc_hd__tt_025C_1v80.lib, maxstep 10 ps) as escarp.nldm.clock_to_q.stimulus made it with
# off_dyadic bypassed; one load point. D's last breakpoint (50.645 ns) lies 560.5 maximum steps before
# CLK's ramp start (56.25 ns). Times in s, levels in V. Run by tests/test_clock_to_q.py, deck
# timestep_dyadic_dfxtp_1.sp.
maxstep_s = 1.0e-11
tstop_s = 6.751333333333e-08
load_f = 5.0e-16

[sources]
CLK = [[0.000000000000e+00, 0], [1.125000000000e-08, 0], [1.375000000000e-08, 1.8], [2.250000000000e-08, 1.8],
       [2.500000000000e-08, 0], [3.375000000000e-08, 0], [3.625000000000e-08, 1.8], [4.500000000000e-08, 1.8],
       [4.750000000000e-08, 0], [5.625000000000e-08, 0], [5.875000000000e-08, 1.8]]
D = [[0.000000000000e+00, 0], [2.812500000000e-08, 0], [2.814500000000e-08, 1.8], [5.062500000000e-08, 1.8],
     [5.064500000000e-08, 0]]
