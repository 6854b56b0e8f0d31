# expect: error
source flow/reports.tcl
set text "setup_slack_ns = 0.2\nunrouted_nets = 0\ncells = 10\ndie_width_um = 5\ndie_height_um = 5\n"
puts "check_corner_missing = [dict size [corner_figures $text]]"
