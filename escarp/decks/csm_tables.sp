* escarp deck csm_tables: {cell} CSM of {arc}, edges {edges}; one instance an output edge
* Written by escarp.csm.dc from escarp/decks/csm_tables.sp; {job}; escarp.csm code {code}
* Models and netlist
.lib {models} {section}
.include {netlist}
.temp {temp}
{options}
* Forcing resistors, alterparam to {rxs_free} frees a node
.param rxs={rxs} rqs={rxs}
* Nodeset params, carried from the analysis before each reset
{params}
* Instances, sources and charge integrators
{circuit}
{nodesets}
.control
* Write 13 digits, because a time step near a breakpoint can be as short as 1e-17 s
set numdgt=12
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
