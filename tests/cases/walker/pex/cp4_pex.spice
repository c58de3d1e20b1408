* Stand-in for an extracted cp4 (tests/test_walker.tcl, benches/cp4_layout/pex_load.tcl -pex): four
* pump transistors, three MIM sections and the nets pex_load.tcl looks for, in Magic's naming
* (stage 3's two pump nodes: the branch-imbalance measures).
.subckt cp4 vdd vss en vout
X0 XCORE/S1/XSW/xa XCORE/S1/XSW/xb vdd XCORE/S1/pw sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X1 XCORE/S1/XSW/xb XCORE/S1/XSW/xa vdd XCORE/S1/pw sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X2 XCORE/S1/XSW/xa XCORE/S1/XSW/xb XCORE/n1 XCORE/S1/dnw sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X3 XCORE/S1/XSW/xb XCORE/S1/XSW/xa XCORE/n1 XCORE/S1/dnw sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X4 XCORE/S1/XSW/xa XNOV/phi1 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X5 XCORE/S1/XSW/xb XNOV/phi2 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X6 XREG/vclk vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 XCORE/S3/XSW/xa vss 1f
C1 XCORE/S3/XSW/xb vss 1f
.ends
