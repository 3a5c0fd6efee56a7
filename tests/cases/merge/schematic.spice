* Two-device cell for the finger merge tests

.subckt core vdd vss in out
xamp vdd vss in out amp
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends core

.subckt amp vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=3 ad='W/nf*0.29' as='W/nf*0.29'
XM2 out bias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=2 ad='W/nf*0.29' as='W/nf*0.29'
.ends amp
