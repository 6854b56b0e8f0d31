# expect: error
# Two lines of one figure that disagree must stop the summary.
source scripts/mismatch_summary.tcl

set folder [file join build tests mismatch_summary_disagree]
file delete -force $folder
foreach seed {20001 20002} {
    file mkdir [file join $folder tt_sample_$seed]
    set handle [open [file join $folder tt_sample_$seed run.log] w]
    puts $handle "code_a              =  3.100000e+01\noffset_mv = 0.2\nraw_offset_mv = 2.0\ncode_a = 3.2e+01\ncode_b = 33\nrange = 0"
    close $handle
}
summariseRun $folder
