*ng_script
* Input offset of a clocked comparator by bisection. Takes bisect_low and
* bisect_high (the range of the input difference, V), bisect_steps,
* bisect_step and bisect_stop (the transient of one trial), in the const
* plot. The deck's inputs follow the parameter vdiff, and DEC high at
* bisect_stop, against half of VDD, means the positive input won. Sets
* offset_mv in the const plot, the middle of the last interval, and stops
* the run when a trial ends early or the trip point lies outside the range.
setplot const
let bisect_a = bisect_low
let bisect_b = bisect_high
let bisect_n = 0
while bisect_n < bisect_steps
  setplot const
  let bisect_middle = 0.5*(bisect_a + bisect_b)
  alterparam vdiff = $&bisect_middle
  reset
  tran $&const.bisect_step $&const.bisect_stop
  let bisect_last = length(time) - 1
  let bisect_end = time[bisect_last]
  if bisect_end lt 0.999*const.bisect_stop
    echo "comparator bisect: trial $&const.bisect_n stopped at $&bisect_end s"
    quit 1
  end
  let bisect_won = v(dec)[bisect_last] gt 0.5*v(vdd)[bisect_last]
  set bisect_flag = $&bisect_won
  destroy all
  setplot const
  if $bisect_flag
    let bisect_b = bisect_middle
  else
    let bisect_a = bisect_middle
  end
  let bisect_n = bisect_n + 1
end

* A bound that never moved means the trip point lies beyond it.
if (bisect_a eq bisect_low) or (bisect_b eq bisect_high)
  echo "comparator bisect: no trip point between $&bisect_low and $&bisect_high V"
  quit 1
end
let offset_mv = 0.5*(bisect_a + bisect_b)*1e3
