* Stand-in for sky130_fd_sc_hd__dfxtp_1 (tests/test_power.py): while D is high a switch connects VPWR
* through R = 10 kOhm to C = 10.000 fF (tau = 100 ps); while D is low a second switch discharges C to
* VGND. A rise of D draws C x VDD^2 from VPWR, a fall nothing; Rleak = 1 MOhm from VPWR to VGND
* draws VDD^2 / Rleak = 3.24 uW in every state. Q is held low by a resistor.
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
.model swon sw vt=0.9 vh=0.05 ron=1 roff=1e12
.model swoff sw vt=-0.9 vh=0.05 ron=1 roff=1e12
S1 VPWR x D VGND swon
R1 x top 10k
C1 top VGND 10.000f
S2 top VGND VGND D swoff
Rleak VPWR VGND 1meg
Cclk CLK VGND 1f
Rq Q VGND 1k
.ends
