* sky130_fd_sc_hd__dfxtp_1 (Magic extraction, build/netlists), CLK->Q at 1500 ps CLK slew, one load
* Template of tests/test_clock_to_q.py; stimulus from timestep_dyadic_dfxtp_1.toml, before or after off_dyadic.
.lib {models} tt
.include {netlist}
.temp 27
.option reltol=0.001 method=trap
Vvpwr VPWR 0 1.8
Vvgnd VGND 0 0
Vvpb VPB 0 1.8
Vvnb VNB 0 0
{sources}
Xdut CLK D VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfxtp_1
Cload Q 0 {cl}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(q)
tran 1p {tstop} 0 {maxstep}
let n = length(time)
wrdata p0.dat v(clk) v(q)
echo ESCARP_END p0 $&n
destroy all
.endc
.end
