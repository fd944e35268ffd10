* search step {id}: prove the upper end passes, then the lower end fails (widening 4x), then halve
if hi_ok = 0
  let x = hi
else
  if lo_ok = 0
    let x = lo
  else
    let x = (lo + hi) / 2
  end
end
if x gt xmax
  let x = xmax
end
if x lt xmin
  let x = xmin
end
let tlim = {tc50} + {push} * dref
alterparam x = $&x
reset
tran {tstep} {tstop} 0 {maxstep}
let n = length(time)
wrdata {id}.dat {saves}
echo ESCARP_END {id} $&n
{check}
set s_ok = "$&okv"
destroy all
let ok = $s_ok
echo ESCARP_STEP {id} $&x $&ok
if hi_ok = 0
  if ok
    let hi_ok = 1
  else
    let lo = x
    let lo_ok = 1
    let hi = x + d
    let d = d * 4
  end
else
  if lo_ok = 0
    if ok
      let hi = x
      let lo = x - d
      let d = d * 4
    else
      let lo_ok = 1
    end
  else
    if ok
      let hi = x
    else
      let lo = x
    end
  end
end
