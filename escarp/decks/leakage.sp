* escarp deck leakage: {cell}, {states} states, one instance a state
* Written by escarp.nldm.power from escarp/decks/leakage.sp; {job}
.lib {models} {section}
.include {netlist}
.temp {temp}
* Set gmin and abstol far below ngspice's defaults, because 1e-12 S across every junction adds
* more than a state's own leakage
{options}
* Op guesses, set from the transient's end
{params}
* Instances, supplies and sources
{circuit}
{nodesets}
.control
* Print 13 digits, because a step near a breakpoint can be 1e-17 s at 15 ns
set numdgt=12
set wr_singlescale
set wr_vecnames
save {saves}
tran {tstep} {tstop} 0 {maxstep}
let n = length(time)
wrdata tr.dat {columns}
echo ESCARP_END tr $&n
{carry}
destroy all
* Op from the nodesets, sources at their dc levels
reset
op
let n = length({first})
wrdata op.dat {columns}
echo ESCARP_END op $&n
destroy all
.endc
.end
