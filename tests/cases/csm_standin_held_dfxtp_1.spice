* Stand-in for sky130_fd_sc_hd__dfxtp_1 with a data-side net (tests/test_csm_dc.py): the stand-in of
* csm_standin_dfxtp_1.spice, with a_634_159# following D through 10 kOhm (10 ps into 1 fF) and F1's
* target taken from that net instead of D, so that the tables are the same closed forms:
*   F1 = I into x   = G1*(T - V(x)) + K1*V(CLK)*V(x),  T = VDD - V(CLK) with a_634_159# high, V(CLK) low
*   F2 = I into Q   = G2*(VDD - V(x) - V(Q)) + K2*V(x)*V(Q)
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Rd D a_634_159# 10k
Cd a_634_159# VGND 1f
B1 VGND a_1059_315# I = 1e-4*((V(a_634_159#,VGND) > 0.5*V(VPWR,VGND) ? V(VPWR,CLK) : V(CLK,VGND)) - V(a_1059_315#,VGND)) + 1e-5*V(CLK,VGND)*V(a_1059_315#,VGND)
B2 VGND Q I = 2e-4*(V(VPWR,VGND) - V(a_1059_315#,VGND) - V(Q,VGND)) - 3e-5*V(a_1059_315#,VGND)*V(Q,VGND)
Cin CLK VGND 1.200f
Cm1 CLK a_1059_315# 0.300f
Cx a_1059_315# VGND 2.000f
Cm2 a_1059_315# Q 0.500f
Cout Q VGND 1.500f
.ends
