# expect: error
# The comparator has no offset parameter, so nothing may stand in for it.
source benches/logic/readers.tcl

set folder build/tests/logic_model_no_parameter
file mkdir $folder
set path $folder/model.va
set handle [open $path w]
puts $handle {module proberail_chain(inp, inn, outp, outn);
  parameter real gain = 0.48;
  parameter real step = 8.1e-4;
  parameter real offset = 2e-3;
endmodule

module proberail_comparator(inp, inn, out);
  parameter real gain = 2000;
endmodule}
close $handle

puts "offset = [modelParameter $path proberail_comparator offset]"
