let count = length(time)
let step_start = time[0,count-2]
let step_end = time[1,count-1]
let judged = step_end gt fine_start
let coarsest = vecmax((step_end - step_start)*judged)
if coarsest gt 0.501n
  echo Error: time step of $&coarsest s after $&fine_start s is above 0.5 ns
  quit 1
end
