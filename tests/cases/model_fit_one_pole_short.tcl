# expect: error
source benches/model/fit.tcl

# The response ends before it falls by 3 dB.
set frequencies {1e6 1e7 1e8 1e9 1e10}
set magnitudes {0.57 0.57 0.569 0.56 0.50}
puts [fit_one_pole $frequencies $magnitudes]
