* escarp deck leakage: {cell}, {states} states, one instance a state
* Written by escarp.nldm.power from escarp/decks/leakage.sp; {job}
.lib {models} {section}
.include {netlist}
.temp {temp}
* ngspice's default gmin (1e-12 S) sits across every junction and adds more than a state's leakage;
* abstol well below the pA measured (escarp.nldm.power, GMIN_S and ABSTOL_A).
{options}
* Initial guesses of the op: each instance's nets at the transient's end, set by alterparam below.
{params}
{circuit}
{nodesets}
.control
* 13 significant digits: a step near a breakpoint can be 1e-17 s at 15 ns (clock_to_q.sp)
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
* The sources' dc values are the states' levels; the op starts from the nodesets.
reset
op
let n = length({first})
wrdata op.dat {columns}
echo ESCARP_END op $&n
destroy all
.endc
.end
