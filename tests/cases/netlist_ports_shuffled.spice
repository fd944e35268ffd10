* escarp test case (tests/test_netlist.py): a .subckt line whose ports are the kit's names of
* sky130_fd_sc_hd__dfxtp_1 in a shuffled order, split over a continuation line; the body is a
* made-up inverter, not the cell.
.subckt sky130_fd_sc_hd__dfxtp_1 Q VPWR CLK
+ VNB D VGND VPB
X0 Q CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Q CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 Q VGND 0.05f
C1 D VGND 0
.ends
