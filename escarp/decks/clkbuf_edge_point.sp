* {id}: {edge}, input ramp {in_ramp_ps} ps (0-100 %), pi {c1_ff} fF - {r_ohm} ohm - {c2_ff} fF
alterparam v0 = {v0}
alterparam v1 = {v1}
alterparam vm = {vm}
alterparam t1 = {t1}
alterparam t2 = {t2}
alterparam t3 = {t3}
alterparam t4 = {t4}
alterparam c1 = {c1}
alterparam r = {r}
alterparam c2 = {c2}
reset
tran {tstep} {tstop} 0 {maxstep}
let n = length(time)
wrdata {id}.dat {saves}
echo ESCARP_END {id} $&n
destroy all
