source flow/reports.tcl

proc check {name condition} {
  puts "check_$name = [expr {$condition ? 1 : 0}]"
}

proc fails {script} {
  return [catch {uplevel 1 $script}]
}

# DRC REPORT
set drc "violation type: Metal Spacing
\tsrcs: net:count\\\[2\\\] net:VSS
\tbbox = (30.6200, 49.2850) - (30.8200, 49.4100) on Layer Metal2
violation type: Short
\tsrcs: net:_201_ net:clk
\tbbox = (38.7750, 42.1000) - (38.9800, 42.2750) on Layer Metal3
violation type: Metal Spacing
\tsrcs: net:clk
\tbbox = (25.0600, 0.3200) - (25.3400, 0.9400) on Layer Metal2
"
check drc_three [expr {[drc_count $drc] == 3}]
check drc_empty_is_clean [expr {[drc_count ""] == 0}]
check drc_cut_short [fails {drc_count [string range $drc 0 end-80]}]
check drc_garbled [fails {drc_count [string map {"on Layer" "layer"} $drc]}]
check drc_foreign_line [fails {drc_count "$drc\nTotal violations: 3\n"}]

# ROUTE LOG
# The router's last iteration counts, whichever is larger.
set falling "\[INFO DRT-0199\]   Number of violations = 9.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
set rising "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0199\]   Number of violations = 6.\n"
check route_last_falling [expr {[route_log_violations $falling] == 0}]
check route_last_rising [expr {[route_log_violations $rising] == 6}]
check route_no_count [fails {route_log_violations "\[INFO DRT-0198\] Complete detail routing.\n"}]

# ANTENNAS
set antenna "\[INFO ANT-0002\] Found 2 net violations.\n\[INFO ANT-0001\] Found 5 pin violations.\n"
check antenna_pins [expr {[antenna_count $antenna] == 5}]
check antenna_missing [fails {antenna_count "\[INFO ANT-0002\] Found 2 net violations.\n"}]
check antenna_twice [fails {antenna_count "$antenna$antenna"}]

# CORNER FIGURES
set corner "setup_slack_ns = -0.316
hold_slack_ns = 0.385
unrouted_nets = 0
cells = 299
die_width_um = 140.16
die_height_um = 137.34
"
set figures [corner_figures $corner]
check corner_setup_sign [expr {[dict get $figures setup_slack_ns] == -0.316}]
check corner_hold [expr {[dict get $figures hold_slack_ns] == 0.385}]
check corner_cells [expr {[dict get $figures cells] == 299}]
check corner_no_hold [fails {corner_figures [string map {"hold_slack_ns = 0.385" ""} $corner]}]
check corner_nan [fails {corner_figures [string map {0.385 nan} $corner]}]
check corner_twice [fails {corner_figures "$corner\nsetup_slack_ns = 1.0\n"}]

# MAKE VARIABLES
set printed "make: Entering directory '/opt/orfs/flow'
RESULTS_DIR: /work/build/flow/results/ihp-sg13g2/cal_ctrl/base
SLOW_LIB_FILES: /pdk/sg13g2_stdcell_slow_1p08V_125C.lib 
make: Leaving directory '/opt/orfs/flow'
"
check make_results [expr {[make_variable $printed RESULTS_DIR] eq "/work/build/flow/results/ihp-sg13g2/cal_ctrl/base"}]
check make_trimmed [expr {[make_variable $printed SLOW_LIB_FILES] eq "/pdk/sg13g2_stdcell_slow_1p08V_125C.lib"}]
check make_missing [fails {make_variable $printed FAST_LIB_FILES}]
check make_empty [fails {make_variable "FAST_LIB_FILES: \n" FAST_LIB_FILES}]
