* Held-node charges: every node ramps in turn with the others held. The run ends in each edge's
* state after the edge, whose nets become the nodesets of the dc sweeps and the held net's level
* in F1 (the reset below).
save {saves}
tran {tstep} {tstop} 0 {maxstep}
let n = length(time)
wrdata {id}.dat {columns}
echo ESCARP_END {id} $&n
{after}
destroy all
reset
