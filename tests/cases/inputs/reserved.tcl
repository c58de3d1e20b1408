# tests/test_inputs.tcl: a tool that prints a figure under a name the result file keeps for itself
puts "RESULT x 0.5"
puts "RESULT _form full"
