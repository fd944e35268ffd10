* escarp deck csm_transfer: {cell} DC transfer of F1 and F2, one instance a table and output edge
* Models and netlist
{head}
.include {netlist}
{options}
* Instances and sources
{circuit}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{analyses}
.endc
.end
