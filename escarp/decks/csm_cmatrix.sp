* escarp deck csm_cmatrix: {cell} CSM of {arc}, capacitance matrix of the {edge} edge over ({axes})
* Written by escarp.csm.cmatrix from escarp/decks/csm_cmatrix.sp; {job}; escarp.csm code {code}
.lib {models} {section}
.include {netlist}
.temp {temp}
{options}
.param rxs={rxs} rqs={rxs}
{circuit}
.control
set numdgt=12
set num_threads=1
reset
echo {header} > {id}.dat
{points}
echo ESCARP_END {id} {rows}
.endc
.end
