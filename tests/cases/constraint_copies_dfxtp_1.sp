* sky130_fd_sc_hd__dfxtp_1 (Magic extraction, build/netlists): one constraint value in a second, separate run
* Template of tests/test_second_simulation.py: five copies of the cell, each with its own CLK and D.
* Copies ref and oref take the edge under test and the other edge far from their limits (reference CLK->Q).
* Copy at is placed at the search's value and fail one step to the failing side. Copy other takes the
* other edge (the other pulse of a pulse width) at {other_ps} ps.
.lib {models} {section}
.include {netlist}
.temp {temp}
.option reltol={reltol} method={method}
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vclk_ref CLK_REF 0 pwl({clk_ref})
Vclk_at CLK_AT 0 pwl({clk_at})
Vclk_fail CLK_FAIL 0 pwl({clk_fail})
Vclk_oref CLK_OREF 0 pwl({clk_oref})
Vclk_other CLK_OTHER 0 pwl({clk_other})
Vd_ref D_REF 0 pwl({d_ref})
Vd_at D_AT 0 pwl({d_at})
Vd_fail D_FAIL 0 pwl({d_fail})
Vd_oref D_OREF 0 pwl({d_oref})
Vd_other D_OTHER 0 pwl({d_other})
Xref CLK_REF D_REF VGND VGND VPWR VPWR Q_REF sky130_fd_sc_hd__dfxtp_1
Xat CLK_AT D_AT VGND VGND VPWR VPWR Q_AT sky130_fd_sc_hd__dfxtp_1
Xfail CLK_FAIL D_FAIL VGND VGND VPWR VPWR Q_FAIL sky130_fd_sc_hd__dfxtp_1
Xoref CLK_OREF D_OREF VGND VGND VPWR VPWR Q_OREF sky130_fd_sc_hd__dfxtp_1
Xother CLK_OTHER D_OTHER VGND VGND VPWR VPWR Q_OTHER sky130_fd_sc_hd__dfxtp_1
Cref Q_REF 0 {cl}
Cat Q_AT 0 {cl}
Cfail Q_FAIL 0 {cl}
Coref Q_OREF 0 {cl}
Cother Q_OTHER 0 {cl}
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
