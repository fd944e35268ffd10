* sky130_fd_sc_hd__dfxtp_1 (Magic extraction, build/netlists): Q's internal energy in a second, separate run
* Template of tests/test_second_simulation.py. Two copies share CLK. In r the test edge captures 1
* (Q rises), in f it captures 0 (Q falls). Each copy has its own VPWR and VPB sources, and its load
* hangs on a 0 V source that gives the load's charge.
.lib {models} {section}
.include {netlist}
.temp {temp}
.option reltol={reltol} method={method}
Vvgnd VGND 0 0
Vpwr_r VPWR_R 0 {vdd}
Vpb_r VPB_R 0 {vdd}
Vpwr_f VPWR_F 0 {vdd}
Vpb_f VPB_F 0 {vdd}
Vclk CLK 0 pwl({clk})
Vd_r D_R 0 pwl({d_r})
Vd_f D_F 0 pwl({d_f})
Xr CLK D_R VGND VGND VPB_R VPWR_R Q_R sky130_fd_sc_hd__dfxtp_1
Xf CLK D_F VGND VGND VPB_F VPWR_F Q_F sky130_fd_sc_hd__dfxtp_1
Vload_r Q_R QL_R 0
Vload_f Q_F QL_F 0
Cload_r QL_R 0 {cl}
Cload_f QL_F 0 {cl}
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
save {columns}
tran 1p {tstop} 0 {maxstep}
let n = length(time)
wrdata own.dat {columns}
echo ESCARP_END own $&n
destroy all
.endc
.end
