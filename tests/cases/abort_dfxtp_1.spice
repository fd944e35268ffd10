* Stand-in for sky130_fd_sc_hd__dfxtp_1 whose transient aborts (tests/test_power.py): B1 sets x from
* its own value (x = 2 v(CLK) unless x > 0.5 V, then 0), which has no solution once CLK passes 0.25 V;
* ngspice 45 prints "Timestep too small" and "tran simulation(s) aborted" and goes on.
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
B1 x VGND V = v(x) > 0.5 ? 0 : v(CLK)*2
R2 x VGND 1k
Cd D VGND 1f
Rq Q VGND 1k
.ends
