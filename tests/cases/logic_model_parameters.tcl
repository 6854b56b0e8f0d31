source benches/logic/readers.tcl

# A module whose name starts like the chain's, a commented line and a second
# offset must all be passed over.
set folder build/tests/logic_model_parameters
file mkdir $folder
set path $folder/model.va
set handle [open $path w]
puts $handle {module proberail_chain_spare(a, b);
  parameter real gain = 7.0;
endmodule

module proberail_chain(inp, inn, outp, outn);
  // parameter real gain = 9.0;
  parameter real gain = 0.4812 from (0:inf);  // V/V
  parameter real step=8.1e-4;
  parameter real offset = 3.0e-3 from [-1:1];
endmodule

module proberail_comparator(inp, inn, out);
  parameter real gain = 2000;
  parameter real offset = -1.23e-3 from [-0.1:0.1]; // V
endmodule}
close $handle

set gain [modelParameter $path proberail_chain gain]
set step [modelParameter $path proberail_chain step]
set offset [modelParameter $path proberail_comparator offset]
puts "gain = $gain"
puts "step = $step"
puts "offset = $offset"
puts "check_gain = [expr {abs($gain - 0.4812) < 1e-12}]"
puts "check_step = [expr {abs($step - 8.1e-4) < 1e-15}]"
puts "check_offset = [expr {abs($offset + 1.23e-3) < 1e-15}]"
