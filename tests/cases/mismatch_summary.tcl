# Known answers of the mismatch summary on three made-up samples at two corners,
# whose worst values come first at one corner and last at the other.
source scripts/mismatch_summary.tcl

set folder [file join build tests mismatch_summary]
file delete -force $folder

proc writeSample {folder name offset raw codeA codeB range} {
    file mkdir [file join $folder $name]
    set handle [open [file join $folder $name run.log] w]
    puts $handle "Circuit: offset"
    puts $handle "code_a              =  $codeA"
    puts $handle "range                                        $range"
    puts $handle "offset_mv = $offset"
    puts $handle "raw_offset_mv = $raw"
    puts $handle "code_a = $codeA"
    puts $handle "code_b = $codeB"
    puts $handle "range = $range"
    close $handle
}

writeSample $folder tt_sample_20001 3.0e-01 5.0 31 33 0
writeSample $folder tt_sample_20002 -6.0e-01 -2.0 27 29 0
writeSample $folder tt_sample_20003 1.0e-01 1.0 40 42 1
writeSample $folder ss_cold_sample_20001 -6.0e-01 -2.0 27 29 0
writeSample $folder ss_cold_sample_20002 1.0e-01 1.0 40 42 0
writeSample $folder ss_cold_sample_20003 3.0e-01 5.0 31 33 0

set summary [summariseRun $folder]
proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-4 * max(1.0, abs($expected))}]
}

set tt [dict get $summary tt]
set cold [dict get $summary ss_cold]
puts "check_corners = [expr {[dict size $summary] == 2}]"
puts "check_samples = [expr {[dict get $tt samples] == 3}]"
puts "check_mean = [near [dict get $tt mean_mv] -0.0666667]"
puts "check_sigma = [near [dict get $tt sigma_mv] 0.472582]"
puts "check_raw_sigma = [near [dict get $tt raw_sigma_mv] 3.511885]"
puts "check_worst_last = [near [dict get $tt worst_mv] -0.6]"
puts "check_worst_first = [near [dict get $cold worst_mv] -0.6]"
puts "check_raw_worst = [near [dict get $tt raw_worst_mv] 5.0]"
puts "check_code_a = [expr {[dict get $tt code_a_min] == 27 && [dict get $tt code_a_max] == 40}]"
puts "check_code_b = [expr {[dict get $cold code_b_min] == 29 && [dict get $cold code_b_max] == 42}]"
puts "check_range = [expr {[dict get $tt range_flags] == 1 && [dict get $cold range_flags] == 0}]"
puts "check_table = [regexp {\| tt \| 3 \| 3.51 \| \+5.00 \| 27 to 40 \| 29 to 42 \| 1 \| -0.07 \| 0.47 \| -0.60 \|} [table $summary]]"
