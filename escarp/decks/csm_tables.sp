* escarp deck csm_tables: {cell} CSM of {arc}, edges {edges}; one instance an output edge
* Written by escarp.csm.dc from escarp/decks/csm_tables.sp; {job}; escarp.csm code {code}
.lib {models} {section}
.include {netlist}
.temp {temp}
{options}
* rxs, rqs: x's and out's forcing sources sit behind these; alterparam to {rxs_free} frees the node.
* ns_*: .nodeset of every internal net and of x, carried from the analysis before each reset.
.param rxs={rxs} rqs={rxs}
{params}
{circuit}
{nodesets}
.control
* 13 significant digits: a step near a breakpoint can be 1e-17 s at 15 ns (clock_to_q.sp)
set numdgt=12
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
