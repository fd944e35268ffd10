* escarp deck clock_to_q: {cell} {related}->{pin}, one input slew, the loads of one row
* Written by escarp.nldm.clock_to_q from escarp/decks/clock_to_q.sp; {job}
.lib {models} {section}
.include {netlist}
.temp {temp}
{options}
* Load, moved by alterparam
.param cl={cl0}
* Supplies
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vvpb VPB 0 {vdd}
Vvnb VNB 0 0
* Clock ramps and side pins
{sources}
Xdut {ports} {cell}
* Output load
Cload {pin} 0 {{cl}}
.control
* Print 13 digits, because a step near a breakpoint can be 1e-17 s at 15 ns
set numdgt=12
set wr_singlescale
set wr_vecnames
save {saves}
{points}
.endc
.end
