# expect: error
# A schematic with three input units on INP cannot take the 32 drawn
# fingers in equal shares, so the merge must stop.
source tests/merged_netlist.tcl
set work [merge_folder merged_netlist_uneven comparator]
set in [open build/netlist/comparator.spice]
set text [read $in]
close $in
set out [open $work/comparator.spice w]
puts $out [regsub -line {^XM1D .*$} $text ""]
close $out
merge_must_stop $work comparator $work/comparator.spice "*do not share out among 3 devices*" \
    "the merge stopped on the uneven group"
