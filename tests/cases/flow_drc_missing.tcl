# expect: error
source flow/reports.tcl
puts "check_drc_missing = [drc_count [read_report build/flow/no_such_dir/5_route_drc.rpt]]"
