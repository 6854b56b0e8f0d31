# TABLES
# Reads a file written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set: one header line of vector names, then one row of numbers
# for each point. Returns a dict from each requested name to its column.
proc read_table {path names} {
    if {![file exists $path]} {
        error "read_table: $path does not exist"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "read_table: $path holds no data"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "read_table: $path has no column $name (header: $header)"
        }
        lappend columns $index
    }

    set table {}
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "read_table: $path line [expr {$row + 1}] has [llength $fields] fields, not [llength $header]"
        }
        foreach name $names index $columns {
            set value [lindex $fields $index]
            if {![is_finite $value]} {
                error "read_table: $path line [expr {$row + 1}] holds $value in column $name"
            }
            dict lappend table $name $value
        }
        incr row
    }
    return $table
}

# Tcl reads nan and inf as doubles, so they are refused by name.
proc is_finite {value} {
    return [expr {[string is double -strict $value]
                  && ![string match -nocase *nan* $value]
                  && ![string match -nocase *inf* $value]}]
}

# Checks that a list holds only finite numbers and at least count of them.
proc require_numbers {what values count} {
    if {[llength $values] < $count} {
        error "$what: [llength $values] values, at least $count needed"
    }
    foreach value $values {
        if {![is_finite $value]} {
            error "$what: $value is not a finite number"
        }
    }
}

# LINEAR ALGEBRA
# Solves the square system matrix * x = vector by Gaussian elimination with
# partial pivoting. The matrix is a list of rows.
proc solve_linear {matrix vector} {
    set size [llength $vector]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        lappend rows [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        if {[lindex $rows $pivot $column] == 0} {
            error "solve_linear: singular system"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $rows $i $column] / [lindex $rows $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor*[lindex $rows $column $j]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rows $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $rows $i $j]*[lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $rows $i $i]}]
    }
    return $solution
}

# Least squares of sum over points of weight*(basis . c - target)^2, each
# point given as {weight target basis...}. Returns the coefficients c.
proc least_squares {points} {
    set size [expr {[llength [lindex $points 0]] - 2}]
    if {[llength $points] < $size} {
        error "least_squares: [llength $points] points for $size unknowns"
    }
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach point $points {
        set weight [lindex $point 0]
        set target [lindex $point 1]
        set basis [lrange $point 2 end]
        for {set i 0} {$i < $size} {incr i} {
            set bi [lindex $basis $i]
            lset right $i [expr {[lindex $right $i] + $weight*$bi*$target}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $weight*$bi*[lindex $basis $j]}]
            }
        }
    }
    return [solve_linear $normal $right]
}

# POLES
# Fits |H(f)| = gain/sqrt(1 + (f/fp)^2) through the lowest frequency, which
# gives the gain, and the -3 dB point, which gives the pole. For a stage
# whose further roll-off lies well above the band. Returns {gain fp}.
proc fit_one_pole {frequencies magnitudes} {
    set pairs [response_pairs fit_one_pole $frequencies $magnitudes]
    set gain [lindex $pairs 0 1]
    set corner [falling_crossing $pairs [expr {$gain*10**(-3/20.0)}]]
    set fp [expr {$corner/sqrt(10**0.3 - 1)}]
    return [list $gain $fp]
}

# -3 dB bandwidth of a response against its magnitude at reference: the
# last frequency where it falls through that level, as the ac bench reads it.
proc bandwidth {frequencies magnitudes reference} {
    set pairs [response_pairs bandwidth $frequencies $magnitudes]
    set level [expr {[interpolate_log $pairs $reference]*10**(-3/20.0)}]
    set found {}
    lassign [lindex $pairs 0] previous_frequency previous_magnitude
    foreach pair [lrange $pairs 1 end] {
        lassign $pair frequency magnitude
        if {$magnitude < $level && $previous_magnitude >= $level} {
            set share [expr {log($previous_magnitude/$level)/log($previous_magnitude/$magnitude)}]
            set found [expr {$previous_frequency*($frequency/$previous_frequency)**$share}]
        }
        set previous_frequency $frequency
        set previous_magnitude $magnitude
    }
    if {$found eq ""} {
        error "bandwidth: the response never falls 3 dB under its value at $reference Hz"
    }
    return $found
}

# Checks a response and returns its {frequency magnitude} pairs sorted by
# frequency.
proc response_pairs {who frequencies magnitudes} {
    require_numbers $who $frequencies 3
    require_numbers $who $magnitudes 3
    if {[llength $frequencies] != [llength $magnitudes]} {
        error "$who: [llength $frequencies] frequencies and [llength $magnitudes] magnitudes"
    }
    set pairs {}
    foreach frequency $frequencies magnitude $magnitudes {
        if {$frequency <= 0 || $magnitude <= 0} {
            error "$who: point $frequency Hz, $magnitude is not positive"
        }
        lappend pairs [list $frequency $magnitude]
    }
    return [lsort -real -index 0 $pairs]
}

# Magnitude at a frequency inside a response, interpolated on log scales.
proc interpolate_log {pairs frequency} {
    lassign [lindex $pairs 0] previous_frequency previous_magnitude
    if {$frequency == $previous_frequency} {
        return $previous_magnitude
    }
    foreach pair [lrange $pairs 1 end] {
        lassign $pair next_frequency next_magnitude
        if {$frequency >= $previous_frequency && $frequency <= $next_frequency} {
            set share [expr {log($frequency/$previous_frequency)/log($next_frequency/$previous_frequency)}]
            return [expr {$previous_magnitude*($next_magnitude/$previous_magnitude)**$share}]
        }
        set previous_frequency $next_frequency
        set previous_magnitude $next_magnitude
    }
    error "interpolate_log: $frequency Hz lies outside the response"
}

# First frequency where a response, given as sorted {frequency magnitude}
# pairs, falls under level, interpolated on log scales.
proc falling_crossing {pairs level} {
    lassign [lindex $pairs 0] previous_frequency previous_magnitude
    foreach pair [lrange $pairs 1 end] {
        lassign $pair frequency magnitude
        if {$magnitude < $level && $previous_magnitude >= $level} {
            set share [expr {log($previous_magnitude/$level)/log($previous_magnitude/$magnitude)}]
            return [expr {$previous_frequency*($frequency/$previous_frequency)**$share}]
        }
        set previous_frequency $frequency
        set previous_magnitude $magnitude
    }
    error "falling_crossing: the response never falls under $level"
}

# NOISE
# Fits density^2 = white^2*(1 + corner/f) to an input-referred density
# between low and high. Returns {white corner}.
proc fit_noise {frequencies densities low high} {
    require_numbers fit_noise $frequencies 3
    require_numbers fit_noise $densities 3
    if {[llength $frequencies] != [llength $densities]} {
        error "fit_noise: [llength $frequencies] frequencies and [llength $densities] densities"
    }
    set points {}
    foreach frequency $frequencies density $densities {
        if {$frequency < $low || $frequency > $high} {
            continue
        }
        if {$frequency <= 0 || $density <= 0} {
            error "fit_noise: point $frequency Hz, $density is not positive"
        }
        set power [expr {$density*$density}]
        lappend points [list [expr {1.0/($power*$power)}] $power 1.0 [expr {1.0/$frequency}]]
    }
    if {[llength $points] < 3} {
        error "fit_noise: only [llength $points] points between $low and $high Hz"
    }
    lassign [least_squares $points] white_power flicker_power
    if {$white_power <= 0} {
        error "fit_noise: no white floor fits"
    }
    if {$flicker_power < 0} {
        set flicker_power 0.0
    }
    return [list [expr {sqrt($white_power)}] [expr {$flicker_power/$white_power}]]
}

# Input-referred density of the chain from the sense pair's run and the
# buffer's run on one frequency grid. The sense run gives its output and
# input-referred densities, whose ratio is its gain; the buffer's density is
# referred to its own input, and the two buffers add in power. Returns one
# density for each frequency.
proc refer_noise {frequencies sense_output sense_input buffer_frequencies buffer_input} {
    require_numbers refer_noise $frequencies 3
    foreach {what values} [list "sense output" $sense_output "sense input" $sense_input \
            "buffer frequencies" $buffer_frequencies "buffer input" $buffer_input] {
        require_numbers "refer_noise, $what" $values 3
        if {[llength $values] != [llength $frequencies]} {
            error "refer_noise: [llength $values] values of $what for [llength $frequencies] frequencies"
        }
    }
    set densities {}
    foreach frequency $frequencies output $sense_output input $sense_input \
            buffer_frequency $buffer_frequencies buffer $buffer_input {
        if {abs($buffer_frequency/$frequency - 1) > 1e-6} {
            error "refer_noise: the grids differ at $frequency and $buffer_frequency Hz"
        }
        if {$output <= 0 || $input <= 0 || $buffer < 0} {
            error "refer_noise: densities $output, $input and $buffer at $frequency Hz"
        }
        set gain [expr {$output/$input}]
        lappend densities [expr {sqrt($input*$input + 2*($buffer/$gain)**2)}]
    }
    return $densities
}

# TONES
# Amplitude of the component at frequency in a uniformly sampled record,
# by correlation with a sine and a cosine. The record must hold whole
# periods of every component that matters, so the others cancel.
proc tone_amplitude {times values frequency} {
    require_numbers tone_amplitude $times 8
    require_numbers tone_amplitude $values 8
    set count [llength $times]
    if {[llength $values] != $count} {
        error "tone_amplitude: $count times and [llength $values] values"
    }
    set start [lindex $times 0]
    set interval [expr {([lindex $times end] - $start)/($count - 1)}]
    if {$interval <= 0} {
        error "tone_amplitude: times do not rise"
    }
    set tolerance [expr {1e-3*$interval}]
    set in_phase 0.0
    set quadrature 0.0
    set omega [expr {2*acos(-1)*$frequency}]

    # Rectangle rule over count - 1 intervals, which is exact for a whole
    # number of periods.
    for {set i 0} {$i < $count - 1} {incr i} {
        set time [lindex $times $i]
        if {abs($time - $start - $i*$interval) > $tolerance} {
            error "tone_amplitude: sample $i at $time s is off the uniform grid"
        }
        set value [lindex $values $i]
        set in_phase [expr {$in_phase + $value*sin($omega*$time)}]
        set quadrature [expr {$quadrature + $value*cos($omega*$time)}]
    }
    return [expr {2*hypot($in_phase, $quadrature)/($count - 1)}]
}

# Mean of a uniformly sampled record over count - 1 intervals, which is
# exact for a whole number of periods.
proc record_mean {times values} {
    require_numbers record_mean $times 2
    require_numbers record_mean $values 2
    if {[llength $values] != [llength $times]} {
        error "record_mean: [llength $times] times and [llength $values] values"
    }
    set sum 0.0
    foreach value [lrange $values 0 end-1] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum/([llength $values] - 1)}]
}

# Second-order product at the difference of two tones against the first
# tone, in dBc.
proc second_order_dbc {times values tone1 tone2} {
    if {$tone1 == $tone2} {
        error "second_order_dbc: the tones are equal"
    }
    set fundamental [tone_amplitude $times $values $tone1]
    set product [tone_amplitude $times $values [expr {abs($tone2 - $tone1)}]]
    if {$fundamental <= 0 || $product <= 0} {
        error "second_order_dbc: fundamental $fundamental, product $product"
    }
    return [expr {20*log10($product/$fundamental)}]
}

# COMPRESSION
# Input amplitude where gain first falls 1 dB under its first value, by
# linear interpolation in dB between the two amplitudes that bracket it.
proc compression_point {amplitudes gains} {
    require_numbers compression_point $amplitudes 2
    require_numbers compression_point $gains 2
    if {[llength $amplitudes] != [llength $gains]} {
        error "compression_point: [llength $amplitudes] amplitudes and [llength $gains] gains"
    }
    set reference [lindex $gains 0]
    if {$reference <= 0} {
        error "compression_point: first gain $reference is not positive"
    }
    set previous_amplitude [lindex $amplitudes 0]
    set previous_db 0.0
    foreach amplitude [lrange $amplitudes 1 end] gain [lrange $gains 1 end] {
        if {$amplitude <= $previous_amplitude} {
            error "compression_point: amplitudes do not rise at $amplitude"
        }
        if {$gain <= 0} {
            error "compression_point: gain $gain at $amplitude is not positive"
        }
        set level_db [expr {20*log10($gain/$reference)}]
        if {$level_db < -1} {
            set slope [expr {($amplitude - $previous_amplitude)/($level_db - $previous_db)}]
            return [expr {$previous_amplitude + $slope*(-1 - $previous_db)}]
        }
        set previous_amplitude $amplitude
        set previous_db $level_db
    }
    error "compression_point: no 1 dB compression up to $previous_amplitude"
}

# The model's transfer for a unit scale:
# cosh(b)^2*(tanh(u + b) - tanh(b)), whose slope at zero is one.
proc shaped_tanh {u b} {
    return [expr {cosh($b)**2*(tanh($u + $b) - tanh($b))}]
}

# Fundamental gain of the shaped tanh for a sine of amplitude u, over 256
# points of one period.
proc shaped_tanh_gain {u b} {
    set count 256
    set sum 0.0
    for {set i 0} {$i < $count} {incr i} {
        set angle [expr {2*acos(-1)*$i/$count}]
        set sum [expr {$sum + [shaped_tanh [expr {$u*sin($angle)}] $b]*sin($angle)}]
    }
    return [expr {2*$sum/$count/$u}]
}

# Amplitude, for a unit scale, where the shaped tanh compresses by 1 dB
# (0.7127 for b = 0), by bisection.
proc shaped_tanh_p1db {b} {
    set low 0.01
    set high 5.0
    if {20*log10([shaped_tanh_gain $high $b]) > -1} {
        error "shaped_tanh_p1db: no 1 dB point for b = $b"
    }
    for {set i 0} {$i < 50} {incr i} {
        set middle [expr {0.5*($low + $high)}]
        if {20*log10([shaped_tanh_gain $middle $b]) > -1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5*($low + $high)}]
}

# Scale and b of the shaped tanh from the input 1 dB point and the ratio
# a2/a1 of the second to the first coefficient of the DC transfer. The
# series of the transfer is x - tanh(b)*x^2/scale, so tanh(b) =
# -scale*a2/a1, while the 1 dB point sets the scale for a given b. The two
# are solved in turn until they settle. Returns {scale b}.
proc fit_compression {p1db ratio} {
    require_numbers fit_compression [list $p1db $ratio] 2
    if {$p1db <= 0} {
        error "fit_compression: 1 dB point $p1db is not positive"
    }
    set b 0.0
    set scale [expr {$p1db/[shaped_tanh_p1db $b]}]
    for {set i 0} {$i < 30} {incr i} {
        set skew [expr {-$scale*$ratio}]
        if {abs($skew) >= 1} {
            error "fit_compression: second-order ratio $ratio is too large for scale $scale"
        }
        set next_b [expr {0.5*log((1 + $skew)/(1 - $skew))}]
        set next_scale [expr {$p1db/[shaped_tanh_p1db $next_b]}]
        set settled [expr {abs($next_b - $b) < 1e-6 && abs($next_scale - $scale) < 1e-9}]
        set b $next_b
        set scale $next_scale
        if {$settled} {
            return [list $scale $b]
        }
    }
    error "fit_compression: scale and b did not settle"
}

# Polynomial coefficients {a0 a1 ... a_degree} of a least-squares fit to
# the points with |x| <= span.
proc fit_polynomial {xs ys degree span} {
    require_numbers fit_polynomial $xs [expr {$degree + 1}]
    require_numbers fit_polynomial $ys [expr {$degree + 1}]
    if {[llength $xs] != [llength $ys]} {
        error "fit_polynomial: [llength $xs] inputs and [llength $ys] outputs"
    }
    set points {}
    foreach x $xs y $ys {
        if {abs($x) > $span} {
            continue
        }
        set basis {}
        for {set power 0} {$power <= $degree} {incr power} {
            lappend basis [expr {$x**$power}]
        }
        lappend points [list 1.0 $y {*}$basis]
    }
    if {[llength $points] <= $degree} {
        error "fit_polynomial: [llength $points] points within +-$span"
    }
    return [least_squares $points]
}

# TRANSFERS
# Linear interpolation in a table whose inputs rise.
proc interpolate {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "interpolate: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set share [expr {($x - $x0)/($x1 - $x0)}]
    return [expr {[lindex $ys $low] + $share*([lindex $ys $high] - [lindex $ys $low])}]
}

# The differential DC transfer of the chain from the sense pair's outputs
# S1 and S2 at each input and the buffer's transfer from its input to its
# output. Returns buffer(S1) - buffer(S2) at each input.
proc compose_transfer {sense_first sense_second buffer_in buffer_out} {
    require_numbers compose_transfer $sense_first 2
    require_numbers compose_transfer $sense_second 2
    require_numbers compose_transfer $buffer_in 2
    require_numbers compose_transfer $buffer_out 2
    if {[llength $sense_first] != [llength $sense_second]} {
        error "compose_transfer: [llength $sense_first] and [llength $sense_second] sense outputs"
    }
    if {[llength $buffer_in] != [llength $buffer_out]} {
        error "compose_transfer: [llength $buffer_in] buffer inputs and [llength $buffer_out] outputs"
    }
    set previous -inf
    foreach x $buffer_in {
        if {$x <= $previous} {
            error "compose_transfer: buffer inputs do not rise at $x"
        }
        set previous $x
    }
    set outputs {}
    foreach first $sense_first second $sense_second {
        lappend outputs [expr {[interpolate $buffer_in $buffer_out $first] - [interpolate $buffer_in $buffer_out $second]}]
    }
    return $outputs
}

# Fundamental gain of a DC transfer, given as a table over inputs that
# rise, for a sine of the given amplitude about zero, over 256 points of
# one period. A stage well inside its bandwidth compresses like this.
proc transfer_gain {inputs outputs amplitude} {
    if {$amplitude <= 0} {
        error "transfer_gain: amplitude $amplitude is not positive"
    }
    set count 256
    set sum 0.0
    for {set i 0} {$i < $count} {incr i} {
        set angle [expr {2*acos(-1)*$i/$count}]
        set sum [expr {$sum + [interpolate $inputs $outputs [expr {$amplitude*sin($angle)}]]*sin($angle)}]
    }
    return [expr {2*$sum/$count/$amplitude}]
}

# Input 1 dB compression point of a DC transfer over the amplitudes given.
proc transfer_p1db {inputs outputs amplitudes} {
    require_numbers transfer_p1db $inputs 3
    require_numbers transfer_p1db $outputs 3
    if {[llength $inputs] != [llength $outputs]} {
        error "transfer_p1db: [llength $inputs] inputs and [llength $outputs] outputs"
    }
    foreach previous [lrange $inputs 0 end-1] next [lrange $inputs 1 end] {
        if {$next <= $previous} {
            error "transfer_p1db: inputs do not rise at $next"
        }
    }
    set gains {}
    foreach amplitude $amplitudes {
        lappend gains [transfer_gain $inputs $outputs $amplitude]
    }
    return [compression_point $amplitudes $gains]
}
