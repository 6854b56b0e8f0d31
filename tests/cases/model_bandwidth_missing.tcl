# expect: error
source benches/model/fit.tcl

# The reference frequency lies outside the response.
set frequencies {1e6 1e7 1e8 1e9 1e10}
set magnitudes {0.5 0.5 0.5 0.4 0.1}
puts [bandwidth $frequencies $magnitudes 1e5]
