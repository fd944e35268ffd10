* {what}
{before}
save {saves}
op
let n = length({first})
wrdata {id}.dat {columns}
echo ESCARP_END {id} $&n
{after}
destroy all
