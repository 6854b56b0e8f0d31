*ng_script
* Decisions of a clocked comparator against its input differences. Takes
* bits and diffs (one entry a cycle) and tests, the number of step tests
* that come first; the rest is a staircase that rises by at least 0.1 mV a
* cycle to its top and falls back. Sets dec_errors, and offset_mv and
* hysteresis_mv only where the staircase holds exactly one rising and one
* falling trip, so that a later use fails otherwise.
let trips_cycles = length(bits)
if length(diffs) ne trips_cycles
  echo "comparator trips: $&trips_cycles decisions but a different number of differences"
  quit 1
end
if trips_cycles lt tests + 3
  echo "comparator trips: $&trips_cycles cycles leave no staircase after $&tests step tests"
  quit 1
end

* STEP TEST ERRORS
let dec_errors = 0
let trips_c = 0
while trips_c < tests
  let trips_difference = diffs[trips_c]
  if abs(trips_difference) lt 0.4e-3
    echo "comparator trips: step difference $&trips_difference V is not a test level"
    quit 1
  end
  if bits[trips_c] ne (trips_difference gt 0)
    let dec_errors = dec_errors + 1
  end
  let trips_c = trips_c + 1
end

* STAIRCASE SHAPE
let trips_top = tests + floor((trips_cycles - tests - 1)/2)
let trips_c = tests + 1
while trips_c < trips_cycles
  let trips_rise = diffs[trips_c] - diffs[trips_c - 1]
  if trips_c gt trips_top
    let trips_rise = -trips_rise
  end
  if trips_rise lt 0.1e-3
    echo "comparator trips: staircase level $&trips_c does not step by 0.1 mV or more"
    quit 1
  end
  let trips_c = trips_c + 1
end

* TRIP POINTS
let trips_up = 0
let trips_down = 0
let trips_changes_up = 0
let trips_changes_down = 0
let trips_rising = 0
let trips_falling = 0
let trips_c = tests + 1
while trips_c < trips_cycles
  if bits[trips_c] ne bits[trips_c - 1]
    let trips_point = 0.5*(diffs[trips_c] + diffs[trips_c - 1])
    if trips_c le trips_top
      let trips_changes_up = trips_changes_up + 1
      let trips_up = trips_point
      let trips_rising = bits[trips_c]
    else
      let trips_changes_down = trips_changes_down + 1
      let trips_down = trips_point
      let trips_falling = bits[trips_c] eq 0
    end
  end
  let trips_c = trips_c + 1
end
let trips_valid = (trips_changes_up eq 1) and (trips_changes_down eq 1)
if trips_valid
  let trips_valid = trips_rising and trips_falling
end

* Trip points sit on the staircase's grid; rounding to 1 uV drops the float residue.
if trips_valid
  let offset_mv = floor(0.5*(trips_up + trips_down)*1e6 + 0.5)/1e3
  let hysteresis_mv = floor((trips_up - trips_down)*1e6 + 0.5)/1e3
else
  echo "comparator trips: no single trip point, $&trips_changes_up changes up and $&trips_changes_down down"
end
