* escarp test case (tests/test_netlist.py): the kit's ports of sky130_fd_sc_hd__dfxtp_1 less VNB;
* the body is a made-up inverter, not the cell.
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VPB VPWR Q
X0 Q CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Q CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
