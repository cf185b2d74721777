* tiny, extracted by Magic
.subckt tiny in out clk clk_b vss
X0 hold clk in vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=10 w=10 l=0.15
X1 hold clk_b hold vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=4 ps=26 w=5 l=0.15
X2 hold clk_b hold vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=9 as=0 ps=0 w=5 l=0.15
X3 hold vss sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X4 hold vss sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X5 out hold sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X6 out clk in vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=2 ps=10 w=10 l=0.15
Cw0 hold vss 1e-14
Cw1 hold out 2e-15
Cw2 out hold 1e-15
Cw3 in vss 2.5f
.ends tiny
