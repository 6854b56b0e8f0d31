# expect: error
# The model file does not exist.
source benches/logic/readers.tcl

puts "gain = [modelParameter build/tests/logic_model_missing/none.va proberail_chain gain]"
