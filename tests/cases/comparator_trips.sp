comparator trip script against decisions with known trip points
v1 a 0 1
r1 a 0 1k

.control
op
setplot const

* STAIRCASE OF 0.2 MV FROM -1.6 TO +1.6 MV AND BACK, AFTER TWO STEP TESTS
let tests = 2
let cycles = 35
let diffs = vector(cycles)
let diffs[0] = 50e-3
let diffs[1] = -2e-3
let k = 0
while k < 33
  let diffs[tests + k] = 0.2e-3*(8 - abs(16 - k))
  let k = k + 1
end

* TRIPS AT +0.3 MV RISING AND -0.1 MV FALLING, ONE WRONG STEP DECISION
* The offset is the mean of the trips, 0.1 mV, and the hysteresis 0.4 mV.
let bits = vector(cycles)
let bits[0] = 1
let bits[1] = 1
let k = 0
while k < 33
  if k le 16
    let bits[tests + k] = diffs[tests + k] gt 0.3e-3
  else
    let bits[tests + k] = diffs[tests + k] gt -0.1e-3
  end
  let k = k + 1
end
source $ROOT/benches/measure/comparator_trips.ctl
let first_offset = offset_mv
let first_hysteresis = hysteresis_mv
let first_errors = dec_errors
let check_first_offset = abs(first_offset - 0.1) lt 0.001
let check_first_hysteresis = abs(first_hysteresis - 0.4) lt 0.001
let check_first_errors = first_errors eq 1

* TRIPS AT -0.5 MV RISING AND -0.9 MV FALLING, NO WRONG DECISION
let bits[1] = 0
let k = 0
while k < 33
  if k le 16
    let bits[tests + k] = diffs[tests + k] gt -0.5e-3
  else
    let bits[tests + k] = diffs[tests + k] gt -0.9e-3
  end
  let k = k + 1
end
source $ROOT/benches/measure/comparator_trips.ctl
let second_offset = offset_mv
let second_hysteresis = hysteresis_mv
let second_errors = dec_errors
let check_second_offset = abs(second_offset + 0.7) lt 0.001
let check_second_hysteresis = abs(second_hysteresis - 0.4) lt 0.001
let check_second_errors = second_errors eq 0
print first_offset first_hysteresis first_errors second_offset second_hysteresis second_errors
print check_first_offset check_first_hysteresis check_first_errors
print check_second_offset check_second_hysteresis check_second_errors
.endc
.end
