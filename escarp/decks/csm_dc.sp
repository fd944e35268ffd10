* {what}
save {saves}
dc {inner} {lo} {hi} {step}{outer}
let n = length({first})
wrdata {id}.dat {columns}
echo ESCARP_END {id} $&n
{after}
destroy all
