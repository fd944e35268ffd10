* escarp deck pin_charge: {cell}, one instance an input pin ({pins}), each toggling once per slew
* Written by escarp.nldm.pins from escarp/decks/pin_charge.sp; {job}
.lib {models} {section}
.include {netlist}
.temp {temp}
{options}
* Instances, supplies and sources
{circuit}
.control
* Print 13 digits, because a step near a breakpoint can be 1e-17 s at 15 ns
set numdgt=12
set wr_singlescale
set wr_vecnames
save {saves}
tran {tstep} {tstop} 0 {maxstep}
let n = length(time)
wrdata q0.dat {columns}
echo ESCARP_END q0 $&n
destroy all
.endc
.end
