* flow self-test: a figure written as 1e999 (= +Inf) must be an error, never a pass of a min row
V1 a 0 1
R1 a 0 1k
.control
op
echo RESULT x 1e999
.endc
.end
