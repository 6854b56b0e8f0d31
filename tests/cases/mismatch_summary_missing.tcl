# expect: error
# A sample folder without its log must stop the summary.
source scripts/mismatch_summary.tcl

set folder [file join build tests mismatch_summary_missing]
file delete -force $folder
file mkdir [file join $folder tt_sample_20001]
summariseRun $folder
