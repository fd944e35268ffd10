* escarp deck csm_refine: {cell} CSM of {arc}, F1 rows added along CLK (share {share}, finest step {min_step} V)
* Written by escarp.csm.dc from escarp/decks/csm_refine.sp; {job}; escarp.csm code {code}
* Models and netlist
.lib {models} {section}
.include {netlist}
.temp {temp}
{options}
* Forcing resistors
.param rxs={rxs} rqs={rxs}
* One instance a split F1 sweep
{circuit}
{nodesets}
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
