v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate} -700 -440 0 0 0.5 0.5 {}
T {Width and finger count come from the instance (wn, nfn, wp, nfp).
The .subckt defaults are the @wn=... tokens in the format string of
tgate.sym, because xschem does not print the template on the top
.subckt line. Keep them equal to the template.} -700 -380 0 0 0.2 0.2 {}
C {iopin.sym} -700 -30 0 1 {name=p1 lab=a}
C {iopin.sym} 560 30 0 0 {name=p2 lab=b}
C {ipin.sym} -700 -100 0 0 {name=p3 lab=en}
C {ipin.sym} -700 -140 0 0 {name=p4 lab=enb}
C {iopin.sym} -700 -260 0 1 {name=p5 lab=vdd}
C {iopin.sym} -700 260 0 1 {name=p6 lab=vss}
N -700 -260 240 -260 {lab=vdd}
N -700 260 -120 260 {lab=vss}
N -700 -30 -20 -30 {lab=a}
N -20 -30 140 -30 {lab=a}
N -20 30 140 30 {lab=b}
N 140 30 560 30 {lab=b}
N -700 -100 20 -100 {lab=en}
N 20 -100 20 0 {lab=en}
N -700 -140 100 -140 {lab=enb}
N 100 -140 100 0 {lab=enb}
N -20 0 -120 0 {lab=vss}
N -120 0 -120 260 {lab=vss}
N 140 0 240 0 {lab=vdd}
N 240 -260 240 0 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 1 {name=M1 L=0.15 W=wn nf=nfn mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt: a standard pair leaves a dead zone near 0.95 V
at ss_cold, where body effect lifts both thresholds
above the 1.71 V gate drive} -460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 0 0 0 {name=M2 L=0.35 W=wp nf=nfp mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt at its shortest L, carries
the upper half of the range} 250 -20 0 0 0.2 0.2 {}
