# expect: error
# A parameter declared twice leaves its value in doubt.
source benches/logic/readers.tcl

set folder build/tests/logic_model_twice
file mkdir $folder
set path $folder/model.va
set handle [open $path w]
puts $handle {module proberail_chain(inp, inn, outp, outn);
  parameter real gain = 0.48;
  parameter real gain = 0.52;
  parameter real step = 8.1e-4;
endmodule}
close $handle

puts "gain = [modelParameter $path proberail_chain gain]"
