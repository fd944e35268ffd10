alterparam cl = {cl}
reset
tran {tstep} {tstop} 0 {maxstep}
let n = length(time)
wrdata {id}.dat {saves}
echo ESCARP_END {id} $&n
destroy all
