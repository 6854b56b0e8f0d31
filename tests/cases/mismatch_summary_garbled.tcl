# expect: error
# A figure that is no number must stop the summary.
source scripts/mismatch_summary.tcl

set folder [file join build tests mismatch_summary_garbled]
file delete -force $folder
foreach {seed offset} {20001 0.2 20002 nan} {
    file mkdir [file join $folder tt_sample_$seed]
    set handle [open [file join $folder tt_sample_$seed run.log] w]
    puts $handle "offset_mv = $offset\nraw_offset_mv = 2.0\ncode_a = 31\ncode_b = 33\nrange = 0"
    close $handle
}
summariseRun $folder
