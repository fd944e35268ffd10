* escarp deck csm_stages: {cell} CSM of {arc}, clock stage tables {stages}
* Written by escarp.csm.stages from escarp/decks/csm_stages.sp; {job}; escarp.csm code {code}
* Models and netlist
.lib {models} {section}
.include {netlist}
.temp {temp}
{options}
* One instance a stage
{circuit}
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
