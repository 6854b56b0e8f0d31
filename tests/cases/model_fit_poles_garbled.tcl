# expect: error
source benches/model/fit.tcl

set frequencies {1e6 1e7 1e8 1e9 2e9 3e9 4e9}
set magnitudes {0.5 0.5 0.499 abc 0.4 0.35 0.3}
puts [fit_two_poles $frequencies $magnitudes]
