* escarp deck constraint: {cell} {pin} {timing_type} {edge}_constraint ({criterion}), one search over the grid
* Written by escarp.nldm.constraints from escarp/decks/constraint.sp; {job}
{library}
.include {netlist}
{options}
* Edge spacing h, 0-100 % ramps trc and trd, and the offset x between 50 % points
.param h={h0} trc={trc0} trd={trd0} x={x0}
* Supplies
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vvpb VPB 0 {vdd}
Vvnb VNB 0 0
* Related and constrained pins
{sources}
Xdut {ports} {cell}
* Output load
Cload {output} 0 {load}
.control
* Print 13 digits, because a step near a breakpoint can be 1e-17 s at 15 ns
set numdgt=12
set wr_singlescale
set wr_vecnames
save {saves}
* Keep the search state in the const plot, because `destroy all` spares it
let guess = {seed}
let dref = 0
{points}
.endc
.end
