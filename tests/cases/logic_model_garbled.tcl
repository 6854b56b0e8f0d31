# expect: error
# A value with a scale factor is not a plain number and must not be read.
source benches/logic/readers.tcl

set folder build/tests/logic_model_garbled
file mkdir $folder
set path $folder/model.va
set handle [open $path w]
puts $handle {module proberail_chain(inp, inn, outp, outn);
  parameter real gain = 0.48;
  parameter real step = 810u;
endmodule}
close $handle

puts "step = [modelParameter $path proberail_chain step]"
