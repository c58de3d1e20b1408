# tests/test_inputs.tcl: a tool that prints a figure, then dies on a signal (as a crashed simulator does)
puts "RESULT x 0.5"
flush stdout
exec kill -SEGV [pid]
after 5000
