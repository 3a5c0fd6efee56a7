v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer} -200 -420 0 0 0.5 0.5 {}
T {Both outputs come from one path split at in_buf. The outb driver is one inverter
shorter, and its heavier load (the long pfet gates of the switches) takes up the
delay of the extra stage on the out side.} -200 -360 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 1300 0 0 0 {name=p2 lab=out}
C {opin.sym} 1900 0 0 0 {name=p3 lab=outb}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p5 lab=vss}
N -200 -200 1680 -200 {lab=vdd}
N -200 200 1680 200 {lab=vss}

N -200 0 -20 0 {lab=in}
N -20 -60 -20 60 {lab=in}
N 20 -200 20 -90 {lab=vdd}
N 20 -30 20 30 {lab=in_inv}
N 20 90 20 200 {lab=vss}
N 20 -60 120 -60 {lab=vdd}
N 120 -200 120 -60 {lab=vdd}
N 20 60 120 60 {lab=vss}
N 120 60 120 200 {lab=vss}
N 20 0 340 0 {lab=in_inv}
C {lab_wire.sym} 300 0 0 0 {name=l1 lab=in_inv}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.5 times the nfet,
switches near mid-supply} 130 -82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, keeps the clock
input under 10 fF} 130 48 0 0 0.2 0.2 {}

N 340 -60 340 60 {lab=in_inv}
N 380 -200 380 -90 {lab=vdd}
N 380 -30 380 30 {lab=in_buf}
N 380 90 380 200 {lab=vss}
N 380 -60 480 -60 {lab=vdd}
N 480 -200 480 -60 {lab=vdd}
N 380 60 480 60 {lab=vss}
N 480 60 480 200 {lab=vss}
N 380 0 700 0 {lab=in_buf}
C {lab_wire.sym} 660 0 0 0 {name=l2 lab=in_buf}
C {sky130_fd_pr/pfet_01v8.sym} 360 -60 0 0 {name=M3 L=0.15 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.5 times the nfet} 490 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 60 0 0 {name=M4 L=0.15 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fanout of about 5
into both branches} 490 48 0 0 0.2 0.2 {}

N 700 -140 700 60 {lab=in_buf}
N 700 -140 1540 -140 {lab=in_buf}
N 740 -200 740 -90 {lab=vdd}
N 740 -30 740 30 {lab=out_pre}
N 740 90 740 200 {lab=vss}
N 740 -60 840 -60 {lab=vdd}
N 840 -200 840 -60 {lab=vdd}
N 740 60 840 60 {lab=vss}
N 840 60 840 200 {lab=vss}
N 740 0 1060 0 {lab=out_pre}
C {lab_wire.sym} 1020 0 0 0 {name=l3 lab=out_pre}
C {sky130_fd_pr/pfet_01v8.sym} 720 -60 0 0 {name=M5 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {trimmed with M9 to align
the falling edges} 850 -82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 60 0 0 {name=M6 L=0.15 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {trimmed with M10 to align
the rising edges} 850 48 0 0 0.2 0.2 {}

N 1060 -60 1060 60 {lab=out_pre}
N 1100 -200 1100 -90 {lab=vdd}
N 1100 -30 1100 30 {lab=out}
N 1100 90 1100 200 {lab=vss}
N 1100 -60 1200 -60 {lab=vdd}
N 1200 -200 1200 -60 {lab=vdd}
N 1100 60 1200 60 {lab=vss}
N 1200 60 1200 200 {lab=vss}
N 1100 0 1300 0 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -60 0 0 {name=M7 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {out rise under 0.09 ns
into the nfet gates} 1210 -82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 60 0 0 {name=M8 L=0.15 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {out fall near 0.07 ns} 1210 55 0 0 0.2 0.2 {}

N 1540 -140 1540 60 {lab=in_buf}
N 1580 -200 1580 -90 {lab=vdd}
N 1580 -30 1580 30 {lab=outb}
N 1580 90 1580 200 {lab=vss}
N 1580 -60 1680 -60 {lab=vdd}
N 1680 -200 1680 -60 {lab=vdd}
N 1580 60 1680 60 {lab=vss}
N 1680 60 1680 200 {lab=vss}
N 1580 0 1900 0 {lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -60 0 0 {name=M9 L=0.15 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {outb rise under 0.12 ns into
the 0.35 um pfet gates} 1690 -82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 60 0 0 {name=M10 L=0.15 W=28 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {outb fall, slowest at ff_hot
(0.14 ns) because the pfet
channels form in its lower part} 1690 48 0 0 0.2 0.2 {}
