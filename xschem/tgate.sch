v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate} -160 -260 0 0 0.5 0.5 {}
T {Width and finger count come from the instance (wn, nfn, wp, nfp).
The .subckt defaults are the @wn=... tokens in the format string of
tgate.sym, because xschem does not print the template on the top
.subckt line. Keep them equal to the template.} -160 -210 0 0 0.2 0.2 {}
C {iopin.sym} -120 -80 0 1 {name=p1 lab=a}
C {iopin.sym} -120 -60 0 1 {name=p2 lab=b}
C {ipin.sym} -120 -40 0 0 {name=p3 lab=en}
C {ipin.sym} -120 -20 0 0 {name=p4 lab=enb}
C {iopin.sym} -120 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} -120 20 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 0 0 0 {name=M1 L=0.15 W=wn nf=nfn mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 80 30 0 1 {name=l2 lab=b}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vss}
T {lvt: a standard pair leaves a dead zone near 0.95 V
at ss_cold, where body effect lifts both thresholds
above the 1.71 V gate drive} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=M2 L=0.35 W=wp nf=nfp mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=b}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {lvt at its shortest L, carries the upper half of the range} 260 50 0 0 0.2 0.2 {}
