#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc tail {path {count 25}} {
  if {[file isfile $path]} {
    puts stderr [join [lrange [split [read_report $path] \n] end-$count end] \n]
  }
}

# TOOLS
foreach tool {make openroad yosys klayout} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not on the path"
  }
}
if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
  fail "FLOW_HOME does not hold the ORFS Makefile"
}
if {![info exists ::env(PDK_ROOT)]} {
  set ::env(PDK_ROOT) /opt/pdk
}

# RUN FOLDER
set work [file join $root build flow]
file delete -force $work
file mkdir $work
set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
              WORK_HOME=$work NUM_CORES=2]

set names {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES SDC_FILE}
if {[catch {exec {*}$make {*}[lmap name $names {string cat print- $name}] 2>@1} printed]} {
  puts stderr $printed
  fail "make could not read flow/config.mk"
}
foreach name $names {
  if {[catch {make_variable $printed $name} value]} {
    fail $value
  }
  set flow($name) $value
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES SDC_FILE} {
  if {![file isfile $flow($name)]} {
    fail "no $flow($name) ($name)"
  }
}

# FLOW
set start [clock seconds]
if {[catch {exec {*}$make finish >& [file join $work flow.log]}]} {
  tail [file join $work flow.log]
  fail "the flow failed, see build/flow/flow.log"
}
set elapsed [expr {[clock seconds] - $start}]

# TIMING AT EACH CORNER
# One Liberty view is loaded in each session, so no corner's clock latency
# leaks into the other's checks.
foreach corner {slow fast} {
  set log [file join $work time_$corner.log]
  set ::env(FLOW_RESULTS) $flow(RESULTS_DIR)
  set ::env(FLOW_LIBERTY) $flow([string toupper $corner]_LIB_FILES)
  set ::env(FLOW_SDC) $flow(SDC_FILE)
  if {[catch {exec openroad -no_init -no_splash -exit -threads 2 \
                  [file join $root flow time_corner.tcl] >& $log}]} {
    tail $log
    fail "timing at the $corner corner failed, see build/flow/time_$corner.log"
  }
  if {[catch {
    set text [read_report $log]
    set figures($corner) [corner_figures $text]
    set antennas($corner) [antenna_count $text]
  } message]} {
    fail $message
  }
}

# ROUTING VIOLATIONS
if {[catch {
  set drc [drc_count [read_report [file join $flow(REPORTS_DIR) 5_route_drc.rpt]]]
  set routed [route_log_violations [read_report [file join $flow(LOG_DIR) 5_2_route.log]]]
} message]} {
  fail $message
}
if {$drc != $routed} {
  fail "the DRC report holds $drc violations and the route log $routed"
}
set violations [expr {$drc + $antennas(slow) + [dict get $figures(slow) unrouted_nets]}]

# FIGURES
puts [format "cal_ctrl routed in %d s, %d cells on a %s by %s um die, %d DRC, %d antenna and %d unrouted" \
          $elapsed [dict get $figures(slow) cells] [dict get $figures(slow) die_width_um] \
          [dict get $figures(slow) die_height_um] $drc $antennas(slow) [dict get $figures(slow) unrouted_nets]]
puts "violations = $violations"
foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = [dict get $figures($corner) setup_slack_ns]"
  puts "hold_slack_${corner}_ns = [dict get $figures($corner) hold_slack_ns]"
}
