* Stand-in for sky130_fd_sc_hd__dfxtp_1 (tests/test_csm_dc.py, tests/test_csm_charge.py): the kit's
* port order and the extracted cell's x net, a_1059_315#; B-sources with known currents and linear
* capacitors of known value between the CSM's nodes:
*   F1 = I into x   = G1*(T - V(x)) + K1*V(CLK)*V(x),  T = VDD - V(CLK) with D high, V(CLK) with D low
*   F2 = I into Q   = G2*(VDD - V(x) - V(Q)) + K2*V(x)*V(Q)
*   G1 = 100 uS, K1 = 10 uA/V^2, G2 = 200 uS, K2 = -30 uA/V^2 (voltages to VGND)
*   Cin CLK-VGND 1.200 fF, Cm1 CLK-x 0.300 fF, Cx x-VGND 2.000 fF, Cm2 x-Q 0.500 fF, Cout Q-VGND 1.500 fF
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
B1 VGND a_1059_315# I = 1e-4*((V(D,VGND) > 0.5*V(VPWR,VGND) ? V(VPWR,CLK) : V(CLK,VGND)) - V(a_1059_315#,VGND)) + 1e-5*V(CLK,VGND)*V(a_1059_315#,VGND)
B2 VGND Q I = 2e-4*(V(VPWR,VGND) - V(a_1059_315#,VGND) - V(Q,VGND)) - 3e-5*V(a_1059_315#,VGND)*V(Q,VGND)
Cin CLK VGND 1.200f
Cm1 CLK a_1059_315# 0.300f
Cx a_1059_315# VGND 2.000f
Cm2 a_1059_315# Q 0.500f
Cout Q VGND 1.500f
Cd D VGND 1f
.ends
