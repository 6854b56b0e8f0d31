comparator trip script with decisions that change twice on the way up
* expect: error
v1 a 0 1
r1 a 0 1k

.control
op
setplot const
let tests = 2
let cycles = 35
let diffs = vector(cycles)
let diffs[0] = 50e-3
let diffs[1] = -2e-3
let bits = vector(cycles)
let bits[0] = 1
let k = 0
while k < 33
  let diffs[tests + k] = 0.2e-3*(8 - abs(16 - k))
  let bits[tests + k] = diffs[tests + k] gt 0
  let k = k + 1
end
* one noisy decision high below the trip
let bits[tests + 3] = 1
source $ROOT/benches/measure/comparator_trips.ctl
print offset_mv
.endc
.end
