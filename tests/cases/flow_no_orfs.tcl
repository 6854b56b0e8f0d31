# expect: error
# run.tcl must stop before it clears build/flow when ORFS is missing.
set ::env(FLOW_HOME) /nonexistent/orfs
exec tclsh flow/run.tcl
puts "check_flow_no_orfs = 1"
