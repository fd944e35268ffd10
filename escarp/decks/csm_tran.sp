* Held-node charges, every node ramped in turn with the others held
save {saves}
tran {tstep} {tstop} 0 {maxstep}
let n = length(time)
wrdata {id}.dat {columns}
echo ESCARP_END {id} $&n
* Carry the end state and the state before the edge
{after}
destroy all
reset
