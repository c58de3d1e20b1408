# tests/test_inputs.tcl: a tool that prints a figure, then exits non-zero without a word
puts "RESULT x 0.5"
exit 1
