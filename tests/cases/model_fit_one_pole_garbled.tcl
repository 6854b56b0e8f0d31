# expect: error
source benches/model/fit.tcl

set frequencies {1e6 1e7 1e8 1e9 1e10 1e11}
set magnitudes {0.57 0.57 -0.569 0.56 0.40 0.1}
puts [fit_one_pole $frequencies $magnitudes]
