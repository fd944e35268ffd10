* escarp deck csm_refine: {cell} CSM of {arc}, F1 rows added along CLK (share {share}, finest step {min_step} V)
* Written by escarp.csm.dc from escarp/decks/csm_refine.sp; {job}; escarp.csm code {code}
.lib {models} {section}
.include {netlist}
.temp {temp}
{options}
.param rxs={rxs} rqs={rxs}
{circuit}
{nodesets}
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
