* WORST OF A LIST
* Set worst_of to the vector names, and set worst_abs to compare magnitudes. The largest is left in worst.
* Both variables are unset at the end so that the next pick cannot inherit a stale list or sign mode.
let worst = $worst_of[1]
if $?worst_abs
  let worst = abs(worst)
end
foreach worst_name $worst_of
  let worst_next = $worst_name
  if $?worst_abs
    let worst_next = abs(worst_next)
  end
  if worst_next > worst
    let worst = worst_next
  end
end
unlet worst_next
unset worst_of worst_abs
