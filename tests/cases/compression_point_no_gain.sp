compression point script with no gain given
* expect: error
v1 a 0 1
r1 a 0 1k

.control
op
setplot const
let amplitude = vector(4)/10
source $ROOT/benches/measure/compression_point.ctl
print compression_input
.endc
.end
