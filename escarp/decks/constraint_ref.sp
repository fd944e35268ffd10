* reference capture, constrained edge far from the related edge: the output delay dref
alterparam x = {xref}
reset
tran {tstep} {tstop} 0 {maxstep}
let n = length(time)
wrdata {id}.dat {saves}
echo ESCARP_END {id} $&n
meas tran tq when v({output})={v50} {out_edge}=LAST from={t_test}
set s_tq = "$&tq"
destroy all
let dref = $s_tq - {tc50}
echo ESCARP_REF {id} $&dref
