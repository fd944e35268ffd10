* Stand-in for sky130_fd_sc_hd__dfxtp_1's clock stages (tests/test_csm_stages.py): two linear
* inverting stages with the cell's stage nets, so each table is a closed form:
*   F0_0 = I into a_27_47#  = 1e-4*(VDD - V(CLK) - V(a_27_47#))
*   F0_1 = I into a_193_47# = 2e-4*(VDD - V(a_27_47#) - V(a_193_47#)) + 1e-5*V(a_27_47#)*V(a_193_47#)
* The other nets of the stand-in sit on resistors (the stages job reads no other net).
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
B0 VGND a_27_47# I = 1e-4*(V(VPWR,VGND) - V(CLK,VGND) - V(a_27_47#,VGND))
B1 VGND a_193_47# I = 2e-4*(V(VPWR,VGND) - V(a_27_47#,VGND) - V(a_193_47#,VGND)) + 1e-5*V(a_27_47#,VGND)*V(a_193_47#,VGND)
Rq Q VGND 1k
Rx a_1059_315# VGND 1k
Rh a_634_159# D 1k
.ends
