* flow self-test: a run that does not end within its hang guard (timeout_s 3 x FLOW_HANG_SCALE)
* must give a HANG result naming its run folder, never a figure
V1 a 0 sin(0 1 1meg)
R1 a 0 1k
.control
tran 1p 10m
echo RESULT x 1
.endc
.end
