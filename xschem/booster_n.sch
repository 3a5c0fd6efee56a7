v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS cascode booster} -500 -600 0 0 0.5 0.5 {}
N -440 -500 1160 -500 {lab=vdd}
N -440 140 1260 140 {lab=vss}
N -400 -500 -400 -280 {lab=vdd}
N -400 -280 -290 -280 {lab=vdd}
N -290 -500 -290 -470 {lab=vdd}
N -290 -470 -290 -440 {lab=vdd}
N -170 -500 -170 -200 {lab=vdd}
N -170 -200 -70 -200 {lab=vdd}
N 0 -500 0 -470 {lab=vdd}
N 0 -470 0 -440 {lab=vdd}
N 170 -500 170 -200 {lab=vdd}
N 70 -200 170 -200 {lab=vdd}
N 290 -500 290 -470 {lab=vdd}
N 290 -470 290 -440 {lab=vdd}
N 400 -500 400 -280 {lab=vdd}
N 290 -280 400 -280 {lab=vdd}
N 600 -500 600 -150 {lab=vdd}
N 880 -500 880 -470 {lab=vdd}
N 880 -470 880 -440 {lab=vdd}
N 1160 -500 1160 -150 {lab=vdd}
N -290 -410 -290 -310 {lab=b1}
N 290 -410 290 -310 {lab=b2}
N -290 -250 -290 -220 {lab=gn1}
N -290 -220 -290 -150 {lab=gn1}
N -400 -220 -290 -220 {lab=gn1}
N -400 -220 -400 -200 {lab=gn1}
N -440 -220 -400 -220 {lab=gn1}
N 290 -250 290 -220 {lab=gn2}
N 290 -220 290 -150 {lab=gn2}
N 290 -220 400 -220 {lab=gn2}
N 400 -220 400 -200 {lab=gn2}
N 400 -220 440 -220 {lab=gn2}
N -400 -140 -400 -120 {lab=vss}
N -400 -120 -290 -120 {lab=vss}
N -400 -120 -400 140 {lab=vss}
N 400 -140 400 -120 {lab=vss}
N 290 -120 400 -120 {lab=vss}
N 400 -120 400 140 {lab=vss}
N -290 -90 -290 -40 {lab=a1}
N -290 -40 -290 10 {lab=a1}
N -290 -40 -70 -40 {lab=a1}
N -70 -170 -70 -40 {lab=a1}
N 290 -90 290 -40 {lab=a2}
N 290 -40 290 10 {lab=a2}
N 70 -40 290 -40 {lab=a2}
N 70 -170 70 -40 {lab=a2}
N -290 40 -290 70 {lab=vss}
N -290 70 -290 140 {lab=vss}
N 290 40 290 70 {lab=vss}
N 290 70 290 140 {lab=vss}
N 0 -410 0 -340 {lab=tl}
N -70 -340 0 -340 {lab=tl}
N 0 -340 70 -340 {lab=tl}
N -70 -340 -70 -230 {lab=tl}
N 70 -340 70 -230 {lab=tl}
N -30 -200 -30 0 {lab=s1}
N 30 -200 30 0 {lab=s2}
N -60 -440 -40 -440 {lab=vbp}
N -250 -280 -230 -280 {lab=vcp}
N -250 -120 -230 -120 {lab=vcn}
N -250 40 -230 40 {lab=vbn}
N 640 -120 660 -120 {lab=sen1}
N 1100 -120 1120 -120 {lab=sen2}
N 500 -120 600 -120 {lab=vss}
N 500 -120 500 140 {lab=vss}
N 770 -120 880 -120 {lab=vss}
N 880 -120 990 -120 {lab=vss}
N 880 -120 880 140 {lab=vss}
N 1160 -120 1260 -120 {lab=vss}
N 1260 -120 1260 140 {lab=vss}
N 600 -90 600 -40 {lab=ct1}
N 600 -40 680 -40 {lab=ct1}
N 680 -40 770 -40 {lab=ct1}
N 770 -90 770 -40 {lab=ct1}
N 680 -40 680 10 {lab=ct1}
N 990 -90 990 -40 {lab=ct2}
N 990 -40 1080 -40 {lab=ct2}
N 1080 -40 1160 -40 {lab=ct2}
N 1160 -90 1160 -40 {lab=ct2}
N 1080 -40 1080 10 {lab=ct2}
N 680 40 680 70 {lab=vss}
N 680 70 680 140 {lab=vss}
N 1080 40 1080 70 {lab=vss}
N 1080 70 1080 140 {lab=vss}
N 880 -410 880 -370 {lab=cm}
N 840 -440 840 -370 {lab=cm}
N 770 -370 840 -370 {lab=cm}
N 840 -370 880 -370 {lab=cm}
N 880 -370 990 -370 {lab=cm}
N 770 -370 770 -150 {lab=cm}
N 990 -370 990 -150 {lab=cm}
N 730 -180 730 -120 {lab=vref}
N 1030 -180 1030 -120 {lab=vref}
C {iopin.sym} -440 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -440 140 0 1 {name=p2 lab=vss}
C {ipin.sym} -30 0 0 0 {name=p3 lab=s1}
C {ipin.sym} 30 0 0 1 {name=p4 lab=s2}
C {opin.sym} -440 -220 0 1 {name=p5 lab=gn1}
C {opin.sym} 440 -220 0 0 {name=p6 lab=gn2}
C {ipin.sym} 660 -120 0 1 {name=p7 lab=sen1}
C {ipin.sym} 1100 -120 0 0 {name=p8 lab=sen2}
C {ipin.sym} -60 -440 0 0 {name=p9 lab=vbp}
C {ipin.sym} -230 40 0 1 {name=p10 lab=vbn}
C {ipin.sym} -230 -120 0 1 {name=p11 lab=vcn}
C {ipin.sym} -230 -280 0 1 {name=p12 lab=vcp}
C {ipin.sym} 730 -180 0 0 {name=p13 lab=vref}
C {lab_pin.sym} -290 -360 0 1 {name=l1 lab=b1}
C {lab_pin.sym} 290 -360 0 0 {name=l2 lab=b2}
C {lab_wire.sym} -170 -40 0 0 {name=l3 lab=a1}
C {lab_wire.sym} 210 -40 0 0 {name=l4 lab=a2}
C {lab_wire.sym} 50 -340 0 0 {name=l5 lab=tl}
C {lab_wire.sym} 660 -40 0 0 {name=l6 lab=ct1}
C {lab_wire.sym} 1140 -40 0 0 {name=l7 lab=ct2}
C {lab_wire.sym} 960 -370 0 0 {name=l8 lab=cm}
C {sky130_fd_pr/pfet_01v8.sym} -20 -440 0 0 {name=Mt L=0.5 W=41.2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {100 uA for
the input pair} 12 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -50 -200 0 1 {name=Mi1 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PMOS input, as
s1 and s2 sit
near 0.25 V,
50 uA each} -82 -165 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 -200 0 0 {name=Mi2 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to Mi1} 82 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -270 40 0 1 {name=Mk1 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {folding sink,
87.5 uA, L=1
for flicker} -302 75 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 270 40 0 0 {name=Mk2 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 40 0 0 {name=l9 lab=vbn}
T {matched to Mk1} 302 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -270 -120 0 1 {name=Mcn1 L=0.35 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode on vcn} -302 -85 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 270 -120 0 0 {name=Mcn2 L=0.35 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -120 0 0 {name=l10 lab=vcn}
T {matched to Mcn1} 302 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -270 -280 0 1 {name=Mcp1 L=0.35 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode on vcp} -302 -245 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 270 -280 0 0 {name=Mcp2 L=0.35 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -280 0 0 {name=l11 lab=vcp}
T {matched to Mcp1} 302 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -270 -440 0 1 {name=Mu1 L=0.5 W=15.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -250 -440 0 1 {name=l12 lab=cm}
T {top source,
mirrors Md} -302 -405 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 270 -440 0 0 {name=Mu2 L=0.5 W=15.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -440 0 0 {name=l13 lab=cm}
T {matched to Mu1} 302 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -440 0 0 {name=Md L=0.5 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {takes the reference sides of
both pairs, so a rising common
mode lowers the top current} 790 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -120 0 1 {name=Mq1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {common-mode sense pair,
holds the output
common mode at vref} 612 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -120 0 0 {name=Mq2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to Mq1} 782 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -120 0 0 {name=Mq3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to Mq1} 1172 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1010 -120 0 1 {name=Mq4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 -180 0 1 {name=l14 lab=vref}
T {matched to Mq1} 978 -85 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 40 0 0 {name=Mqt1 L=1 W=4.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 40 0 0 {name=l15 lab=vbn}
T {19 uA for each
sense pair} 692 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 1 {name=Mqt2 L=1 W=4.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 40 0 1 {name=l16 lab=vbn}
T {matched to Mqt1} 1068 75 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -170 0 1 {name=Cb1 model=cap_mim_m3_1 W=8.66 L=8.66 MF=1 spiceprefix=X}
T {0.15 pF, puts
the booster
unity-gain
frequency at
2 to 3 times
the main loop} -410 -125 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -170 0 0 {name=Cb2 model=cap_mim_m3_1 W=8.66 L=8.66 MF=1 spiceprefix=X}
T {matched to Cb1} 410 -125 0 0 0.2 0.2 {}
