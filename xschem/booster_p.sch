v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS cascode booster} -500 -600 0 0 0.5 0.5 {}
N -440 -500 1260 -500 {lab=vdd}
N -440 140 1160 140 {lab=vss}
N -290 -500 -290 -470 {lab=vdd}
N -290 -470 -290 -440 {lab=vdd}
N -400 -500 -400 -280 {lab=vdd}
N -400 -280 -290 -280 {lab=vdd}
N -400 -280 -400 -240 {lab=vdd}
N 290 -500 290 -470 {lab=vdd}
N 290 -470 290 -440 {lab=vdd}
N 400 -500 400 -280 {lab=vdd}
N 290 -280 400 -280 {lab=vdd}
N 400 -280 400 -240 {lab=vdd}
N 500 -500 500 -280 {lab=vdd}
N 500 -280 600 -280 {lab=vdd}
N 680 -500 680 -470 {lab=vdd}
N 680 -470 680 -440 {lab=vdd}
N 880 -500 880 -280 {lab=vdd}
N 770 -280 880 -280 {lab=vdd}
N 880 -280 990 -280 {lab=vdd}
N 1080 -500 1080 -470 {lab=vdd}
N 1080 -470 1080 -440 {lab=vdd}
N 1260 -500 1260 -280 {lab=vdd}
N 1160 -280 1260 -280 {lab=vdd}
N -290 -410 -290 -360 {lab=c1}
N -290 -360 -290 -310 {lab=c1}
N -290 -360 -70 -360 {lab=c1}
N -70 -360 -70 -230 {lab=c1}
N 290 -410 290 -360 {lab=c2}
N 290 -360 290 -310 {lab=c2}
N 70 -360 290 -360 {lab=c2}
N 70 -360 70 -230 {lab=c2}
N -290 -250 -290 -160 {lab=gp1}
N -290 -160 -290 -150 {lab=gp1}
N -400 -160 -290 -160 {lab=gp1}
N -400 -180 -400 -160 {lab=gp1}
N -440 -160 -400 -160 {lab=gp1}
N 290 -250 290 -160 {lab=gp2}
N 290 -160 290 -150 {lab=gp2}
N 290 -160 400 -160 {lab=gp2}
N 400 -180 400 -160 {lab=gp2}
N 400 -160 440 -160 {lab=gp2}
N -400 -120 -290 -120 {lab=vss}
N -400 -120 -400 140 {lab=vss}
N 290 -120 400 -120 {lab=vss}
N 400 -120 400 140 {lab=vss}
N -170 -200 -70 -200 {lab=vss}
N -170 -200 -170 140 {lab=vss}
N 70 -200 170 -200 {lab=vss}
N 170 -200 170 140 {lab=vss}
N -290 -90 -290 10 {lab=d1}
N 290 -90 290 10 {lab=d2}
N -290 40 -290 70 {lab=vss}
N -290 70 -290 140 {lab=vss}
N 290 40 290 70 {lab=vss}
N 290 70 290 140 {lab=vss}
N 0 40 0 70 {lab=vss}
N 0 70 0 140 {lab=vss}
N 600 -250 600 140 {lab=vss}
N 880 40 880 70 {lab=vss}
N 880 70 880 140 {lab=vss}
N 1160 -250 1160 140 {lab=vss}
N 0 -40 0 10 {lab=tl}
N -70 -40 0 -40 {lab=tl}
N 0 -40 70 -40 {lab=tl}
N -70 -170 -70 -40 {lab=tl}
N 70 -170 70 -40 {lab=tl}
N -30 -400 -30 -200 {lab=f1}
N 30 -400 30 -200 {lab=f2}
N -60 40 -40 40 {lab=vbn}
N -250 -440 -230 -440 {lab=vbp}
N -250 -280 -230 -280 {lab=vcp}
N -250 -120 -230 -120 {lab=vcn}
N 640 -280 660 -280 {lab=sen1}
N 1100 -280 1120 -280 {lab=sen2}
N 680 -410 680 -360 {lab=ct1}
N 600 -360 680 -360 {lab=ct1}
N 680 -360 770 -360 {lab=ct1}
N 600 -360 600 -310 {lab=ct1}
N 770 -360 770 -310 {lab=ct1}
N 1080 -410 1080 -360 {lab=ct2}
N 990 -360 1080 -360 {lab=ct2}
N 1080 -360 1160 -360 {lab=ct2}
N 990 -360 990 -310 {lab=ct2}
N 1160 -360 1160 -310 {lab=ct2}
N 880 -30 880 10 {lab=cm}
N 840 -30 840 40 {lab=cm}
N 770 -30 840 -30 {lab=cm}
N 840 -30 880 -30 {lab=cm}
N 880 -30 990 -30 {lab=cm}
N 770 -250 770 -30 {lab=cm}
N 990 -250 990 -30 {lab=cm}
N 730 -280 730 -220 {lab=vref}
N 1030 -280 1030 -220 {lab=vref}
C {iopin.sym} -440 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -440 140 0 1 {name=p2 lab=vss}
C {ipin.sym} -30 -400 0 0 {name=p3 lab=f1}
C {ipin.sym} 30 -400 0 1 {name=p4 lab=f2}
C {opin.sym} -440 -160 0 1 {name=p5 lab=gp1}
C {opin.sym} 440 -160 0 0 {name=p6 lab=gp2}
C {ipin.sym} 660 -280 0 1 {name=p7 lab=sen1}
C {ipin.sym} 1100 -280 0 0 {name=p8 lab=sen2}
C {ipin.sym} -230 -440 0 1 {name=p9 lab=vbp}
C {ipin.sym} -60 40 0 0 {name=p10 lab=vbn}
C {ipin.sym} -230 -120 0 1 {name=p11 lab=vcn}
C {ipin.sym} -230 -280 0 1 {name=p12 lab=vcp}
C {ipin.sym} 730 -220 0 0 {name=p13 lab=vref}
C {lab_pin.sym} -290 -40 0 1 {name=l1 lab=d1}
C {lab_pin.sym} 290 -40 0 0 {name=l2 lab=d2}
C {lab_wire.sym} -170 -360 0 0 {name=l3 lab=c1}
C {lab_wire.sym} 210 -360 0 0 {name=l4 lab=c2}
C {lab_wire.sym} 50 -40 0 0 {name=l5 lab=tl}
C {lab_wire.sym} 660 -360 0 0 {name=l6 lab=ct1}
C {lab_wire.sym} 1140 -360 0 0 {name=l7 lab=ct2}
C {lab_wire.sym} 960 -30 0 0 {name=l8 lab=cm}
C {sky130_fd_pr/pfet_01v8.sym} -270 -440 0 1 {name=Mk1 L=0.5 W=33.4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {folding source,
75 uA on vbp} -302 -405 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 270 -440 0 0 {name=Mk2 L=0.5 W=33.4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -440 0 0 {name=l9 lab=vbp}
T {matched to Mk1} 302 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -270 -280 0 1 {name=Mcp1 L=0.35 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode on vcp} -302 -245 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 270 -280 0 0 {name=Mcp2 L=0.35 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -280 0 0 {name=l10 lab=vcp}
T {matched to Mcp1} 302 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -270 -120 0 1 {name=Mcn1 L=0.35 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode on vcn} -302 -85 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 270 -120 0 0 {name=Mcn2 L=0.35 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -120 0 0 {name=l11 lab=vcn}
T {matched to Mcn1} 302 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 -200 0 1 {name=Mi1 L=0.35 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS input, as
f1 and f2 sit
near 1.5 V} -82 -165 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 -200 0 0 {name=Mi2 L=0.35 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to Mi1} 82 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 40 0 0 {name=Mt L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {87.5 uA for
the input pair} 12 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -270 40 0 1 {name=Mu1 L=1 W=8.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -250 40 0 1 {name=l12 lab=cm}
T {bottom sink,
mirrors Md} -302 75 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 270 40 0 0 {name=Mu2 L=1 W=8.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 40 0 0 {name=l13 lab=cm}
T {matched to Mu1} 302 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 40 0 0 {name=Md L=1 W=2.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {takes the reference sides of
both pairs and sets the
bottom sinks} 790 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -440 0 0 {name=Mqt1 L=0.5 W=4.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -440 0 0 {name=l14 lab=vbp}
T {10 uA for each
sense pair} 692 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -440 0 1 {name=Mqt2 L=0.5 W=4.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -440 0 1 {name=l15 lab=vbp}
T {matched to Mqt1} 1068 -405 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -280 0 1 {name=Mq1 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {common-mode sense pair,
holds the output
common mode at vref} 612 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -280 0 0 {name=Mq2 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to Mq1} 782 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -280 0 0 {name=Mq3 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to Mq1} 1172 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1010 -280 0 1 {name=Mq4 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 -220 0 1 {name=l16 lab=vref}
T {matched to Mq1} 978 -245 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -210 2 0 {name=Cb1 model=cap_mim_m3_1 W=11.18 L=11.18 MF=1 spiceprefix=X}
T {0.25 pF to vdd,
sets the booster
unity-gain
frequency with
70 degrees
of margin} -410 -350 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -210 2 1 {name=Cb2 model=cap_mim_m3_1 W=11.18 L=11.18 MF=1 spiceprefix=X}
T {matched to Cb1} 410 -320 0 0 0.2 0.2 {}
