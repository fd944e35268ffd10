* sky130_fd_sc_hd__dfxtp_1 (Magic extraction, build/netlists): one setup_rising value checked by a second run.
* Template of tests/test_constraints.py, not the search template: one CLK for five copies of the cell, each
* with its own D ramp. r*: D rises (rise_constraint), f*: D falls (fall_constraint). *ref: D changes long
* before the test edge (reference CLK->Q); *at: D's 50% {x_ps} ps before CLK's 50%; r70: at 70% of that.
.lib {models} tt
.include {netlist}
.temp 27
.option reltol=0.001 method=trap
Vvpwr VPWR 0 1.8
Vvgnd VGND 0 0
Vclk CLK 0 pwl({clk})
Vdrref DRREF 0 pwl({d_rref})
Vdrat DRAT 0 pwl({d_rat})
Vdr70 DR70 0 pwl({d_r70})
Vdfref DFREF 0 pwl({d_fref})
Vdfat DFAT 0 pwl({d_fat})
Xrref CLK DRREF VGND VGND VPWR VPWR QRREF sky130_fd_sc_hd__dfxtp_1
Xrat CLK DRAT VGND VGND VPWR VPWR QRAT sky130_fd_sc_hd__dfxtp_1
Xr70 CLK DR70 VGND VGND VPWR VPWR QR70 sky130_fd_sc_hd__dfxtp_1
Xfref CLK DFREF VGND VGND VPWR VPWR QFREF sky130_fd_sc_hd__dfxtp_1
Xfat CLK DFAT VGND VGND VPWR VPWR QFAT sky130_fd_sc_hd__dfxtp_1
Crref QRREF 0 {cl}
Crat QRAT 0 {cl}
Cr70 QR70 0 {cl}
Cfref QFREF 0 {cl}
Cfat QFAT 0 {cl}
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(drat) v(qrref) v(qrat) v(qr70) v(qfref) v(qfat)
tran 1p {tstop} 0 {maxstep}
let n = length(time)
wrdata own.dat v(clk) v(drat) v(qrref) v(qrat) v(qr70) v(qfref) v(qfat)
echo ESCARP_END own $&n
destroy all
.endc
.end
