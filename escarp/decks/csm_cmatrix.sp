* escarp deck csm_cmatrix: {cell} CSM of {arc}, capacitance matrix of the {edge} edge over ({axes})
* Written by escarp.csm.cmatrix from escarp/decks/csm_cmatrix.sp; {job}; escarp.csm code {code}
* Models and netlist
.lib {models} {section}
.include {netlist}
.temp {temp}
{options}
* Forcing resistors
.param rxs={rxs} rqs={rxs}
* One instance an ac node
{circuit}
.control
set numdgt=12
* Run one thread. The count is read when the circuit is made, hence the reset.
set num_threads=1
reset
* Sweep the grid, one ac run a point
echo {header} > {id}.dat
{points}
echo ESCARP_END {id} {rows}
.endc
.end
