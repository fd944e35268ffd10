* Stand-in for sky130_fd_sc_hd__dfxtp_1 (tests/test_pins.py): linear capacitors only, the kit's port
* order. D: 2.000 fF to VGND and 0.500 fF to VPWR, so its source delivers (2.000 + 0.500) fF x VDD on
* a rise; CLK: 1.000 fF to VGND. Q is held low by a resistor (the flop's logic is not modelled).
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
C1 D VGND 2.000f
C2 D VPWR 0.500f
C3 CLK VGND 1.000f
Rq Q VGND 1k
.ends
