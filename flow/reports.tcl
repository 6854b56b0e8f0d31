proc read_report {path} {
  if {![file isfile $path]} {
    error "no report $path"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# DETAILED-ROUTING DRC
# TritonRoute writes an empty file when routing ends clean.
proc drc_count {text} {
  set count 0
  set expected type
  foreach line [split $text \n] {
    if {[string trim $line] eq ""} continue
    switch -regexp -- $line {
      {^violation type: \S} {
        if {$expected ne "type"} { error "DRC report: violation without a location before '$line'" }
        incr count
        set expected srcs
      }
      {^\s+srcs:} {
        if {$expected ne "srcs"} { error "DRC report: sources out of place: '$line'" }
        set expected bbox
      }
      {^\s+bbox = \([-0-9., ]+\) - \([-0-9., ]+\) on Layer \S+$} {
        if {$expected ni {srcs bbox}} { error "DRC report: box out of place: '$line'" }
        set expected type
      }
      default { error "DRC report: unread line '$line'" }
    }
  }
  if {$expected ne "type"} {
    error "DRC report ends inside a violation"
  }
  return $count
}

# The router's last count, to hold against the report.
proc route_log_violations {text} {
  set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text]
  if {![llength $counts]} {
    error "route log: no count of violations"
  }
  return [lindex $counts end]
}

# ANTENNAS
proc antenna_count {text} {
  set counts [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\d+) pin violations\.$} $text]
  if {[llength $counts] != 2} {
    error "antenna check: expected one count of pin violations, found [expr {[llength $counts] / 2}]"
  }
  return [lindex $counts 1]
}

# CORNER FIGURES
# Returns a dict of the figures that flow/time_corner.tcl prints.
proc corner_figures {text} {
  set names {setup_slack_ns hold_slack_ns unrouted_nets cells die_width_um die_height_um}
  set figures {}
  foreach line [split $text \n] {
    if {![regexp {^(\w+) = (.*)$} $line -> name value]} continue
    if {$name ni $names} continue
    if {[dict exists $figures $name]} {
      error "corner timing: $name printed twice"
    }
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
      error "corner timing: $name is not a number ($value)"
    }
    dict set figures $name $value
  }
  foreach name $names {
    if {![dict exists $figures $name]} {
      error "corner timing: no $name"
    }
  }
  return $figures
}

# MAKE VARIABLES
# Values printed by the ORFS target print-NAME, as 'NAME: value'.
proc make_variable {text name} {
  set values [regexp -all -inline -line "^$name: (.*)\$" $text]
  if {[llength $values] != 2} {
    error "make printed no single value of $name"
  }
  set value [string trim [lindex $values 1]]
  if {$value eq ""} {
    error "make printed an empty $name"
  }
  return $value
}
