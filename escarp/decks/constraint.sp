* escarp deck constraint: {cell} {pin} {timing_type} {edge}_constraint ({criterion}), one search over the grid
* Written by escarp.nldm.constraints from escarp/decks/constraint.sp; {job}
.lib {models} {section}
.include {netlist}
.temp {temp}
{options}
* h: time between related edges; trc, trd: 0-100% ramps of the related and the constrained pin; x: the constrained edge's offset
* (setup: related 50% minus constrained 50%; hold: constrained 50% minus related 50%).
.param h={h0} trc={trc0} trd={trd0} x={x0}
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vvpb VPB 0 {vdd}
Vvnb VNB 0 0
{sources}
Xdut {ports} {cell}
Cload {output} 0 {load}
.control
* 13 significant digits: a step near a breakpoint can be 1e-17 s at 15 ns
set numdgt=12
set wr_singlescale
set wr_vecnames
save {saves}
* Search state lives in the const plot, which `destroy all` keeps.
let guess = {seed}
let dref = 0
{points}
.endc
.end
