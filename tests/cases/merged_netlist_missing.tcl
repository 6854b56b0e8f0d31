# expect: error
# With no schematic netlist the merge must stop and write nothing.
source tests/merged_netlist.tcl
set work [merge_folder merged_netlist_missing comparator]
merge_must_stop $work comparator $work/no_such.spice "*set CELL and SCHEMATIC*" \
    "the merge stopped with no schematic"
