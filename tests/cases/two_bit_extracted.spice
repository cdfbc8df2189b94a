* a two-bit array as Magic writes it, with a continuation line and a substrate tie
.subckt pair top b0 b1 vss
X0 top b0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 top b1 sky130_fd_pr__cap_mim_m3_1 l=2
+ w=2
X2 top b1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=4
Cw0 b0 top 1.0f
Cw1 top b1 2e-15
Cw2 b0 b1 5.0f
Cw3 top vss 3.0f
Cw4 b1 vss 4.0f
Cw5 b0 untied_substrate 0.5f
Cw6 b1 untied_substrate 0.25f
Rfloat0 untied_substrate 0 1e15
.ends
