v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer} -200 -500 0 0 0.5 0.5 {}
T {Both outputs come from one path split at in_buf. The outb driver is one inverter
shorter, and its heavier load (the long pfet gates of the switches) takes up the
delay of the extra stage on the out side.
M8 has its own gate driver (M11, M12), so it conducts before M7's gate rises
and takes the charge that M7's gate capacitance pushes into out as out falls.
With one gate node for both, out peaked 0.10 V above vdd at ff_hot under the
light load of the bootstrapped switches.} -200 -420 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 1660 0 0 0 {name=p2 lab=out}
C {opin.sym} 2260 0 0 0 {name=p3 lab=outb}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p5 lab=vss}
N -200 -200 2040 -200 {lab=vdd}
N -200 200 2040 200 {lab=vss}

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
N 700 -140 1900 -140 {lab=in_buf}
N 740 -200 740 -90 {lab=vdd}
N 740 -30 740 30 {lab=out_pre}
N 740 90 740 200 {lab=vss}
N 740 -60 840 -60 {lab=vdd}
N 840 -200 840 -60 {lab=vdd}
N 740 60 840 60 {lab=vss}
N 840 60 840 200 {lab=vss}
N 740 0 980 0 {lab=out_pre}
C {lab_pin.sym} 980 0 0 1 {name=l3 sig_type=std_logic lab=out_pre}
C {sky130_fd_pr/pfet_01v8.sym} 720 -60 0 0 {name=M5 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak, so M7 turns off
after M8 conducts} 850 -82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 60 0 0 {name=M6 L=0.15 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {trimmed with M10 to align
the rising edges} 850 48 0 0 0.2 0.2 {}

N 1060 -140 1060 60 {lab=in_buf}
N 1100 -200 1100 -90 {lab=vdd}
N 1100 -30 1100 30 {lab=out_pre_n}
N 1100 90 1100 200 {lab=vss}
N 1100 -60 1200 -60 {lab=vdd}
N 1200 -200 1200 -60 {lab=vdd}
N 1100 60 1200 60 {lab=vss}
N 1200 60 1200 200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -60 0 0 {name=M11 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {turns M8 on first} 1210 -82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 60 0 0 {name=M12 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {turns M8 off first} 1210 55 0 0 0.2 0.2 {}
N 1360 -60 1420 -60 {lab=out_pre}
C {lab_pin.sym} 1360 -60 0 0 {name=l4 sig_type=std_logic lab=out_pre}
N 1100 0 1360 0 {lab=out_pre_n}
N 1360 0 1360 60 {lab=out_pre_n}
N 1360 60 1420 60 {lab=out_pre_n}
C {lab_wire.sym} 1300 0 0 0 {name=l5 lab=out_pre_n}
N 1460 -200 1460 -90 {lab=vdd}
N 1460 -30 1460 30 {lab=out}
N 1460 90 1460 200 {lab=vss}
N 1460 -60 1560 -60 {lab=vdd}
N 1560 -200 1560 -60 {lab=vdd}
N 1460 60 1560 60 {lab=vss}
N 1560 60 1560 200 {lab=vss}
N 1460 0 1660 0 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -60 0 0 {name=M7 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {out rise under 0.09 ns
into the nfet gates} 1570 -82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 60 0 0 {name=M8 L=0.15 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {out fall near 0.07 ns} 1570 55 0 0 0.2 0.2 {}

N 1900 -140 1900 60 {lab=in_buf}
N 1940 -200 1940 -90 {lab=vdd}
N 1940 -30 1940 30 {lab=outb}
N 1940 90 1940 200 {lab=vss}
N 1940 -60 2040 -60 {lab=vdd}
N 2040 -200 2040 -60 {lab=vdd}
N 1940 60 2040 60 {lab=vss}
N 2040 60 2040 200 {lab=vss}
N 1940 0 2260 0 {lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -60 0 0 {name=M9 L=0.15 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {outb rise under 0.12 ns into
the 0.35 um pfet gates} 2050 -82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 60 0 0 {name=M10 L=0.15 W=28 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {outb fall, slowest at ff_hot
(0.14 ns) because the pfet
channels form in its lower part} 2050 48 0 0 0.2 0.2 {}
