* Magic's default extraction of the two-device cell, junctions lumped

.subckt core_flat vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.8 as=1.74 ps=13.74 w=2 l=0.5
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=0.5
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X4 out a_1_2# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.8 pd=6 as=1.16 ps=9.16 w=2 l=0.5
X5 vdd a_1_2# out vdd sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=0.5
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 in out 0.5f
C1 out vss 2.25f
C2 a_1_2# vdd 0.1f $ **FLOATING
.ends
