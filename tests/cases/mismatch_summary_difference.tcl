# Known answers of the spread of the two search codes and its bound, with the
# widest difference first at one corner and last at the other.
source scripts/mismatch_summary.tcl

set folder [file join build tests mismatch_summary_difference]
file delete -force $folder

proc writeSample {folder name codeA codeB} {
    file mkdir [file join $folder $name]
    set handle [open [file join $folder $name run.log] w]
    puts $handle "offset_mv = 0.1"
    puts $handle "raw_offset_mv = 2.0"
    puts $handle "code_a = $codeA"
    puts $handle "code_b = $codeB"
    puts $handle "range = 0"
    close $handle
}

writeSample $folder tt_sample_1 30 33
writeSample $folder tt_sample_2 20 21
writeSample $folder tt_sample_3 41 36
writeSample $folder ff_hot_sample_1 41 36
writeSample $folder ff_hot_sample_2 20 21
writeSample $folder ff_hot_sample_3 30 33

set summary [summariseRun $folder]
proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-4 * max(1.0, abs($expected))}]
}

foreach corner {tt ff_hot} {
    set figures [dict get $summary $corner]
    puts "check_mean_$corner = [near [dict get $figures difference_mean] 0.333333]"
    puts "check_sigma_$corner = [near [dict get $figures difference_sigma] 4.163332]"
    puts "check_extremes_$corner = [expr {[dict get $figures difference_min] == -3 && [dict get $figures difference_max] == 5}]"
    puts "check_bound_$corner = [expr {[dict get $figures difference_low] == -23 && [dict get $figures difference_high] == 24}]"
}
puts "check_table = [regexp {\| tt \| 3 \|.*\| -3 to 5 \| \+0.33 \| 4.16 \| -23 to 24 \|} [table $summary]]"
