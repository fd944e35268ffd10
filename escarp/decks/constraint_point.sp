* search point {gid}: trc {trc_ps} ps, trd {trd_ps} ps; x kept within [{xmin}, {xmax}]
alterparam h = {h}
alterparam trc = {trc}
alterparam trd = {trd}
let xmin = {xmin}
let xmax = {xmax}
let lo = {seed} - {d0}
let hi = {seed} + {d0}
let lo_ok = 0
let hi_ok = 0
let d = {d0} * 4
{ref}
{steps}
let {seed_out} = hi
echo ESCARP_RESULT {gid} $&lo $&hi $&lo_ok $&hi_ok
