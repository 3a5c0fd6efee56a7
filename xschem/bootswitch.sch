v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch} -400 -780 0 0 0.5 0.5 {}
T {In P2 (clk low) C1 is charged to vdd between ct and cb, and the gate g is held at vss.
In P1 C1 sits between the input and the gate, so the gate stays about 0.9 vdd above the
input while the channel conducts. g and ct reach 2.75 V at most. M1 and M2 see that
from gate to bulk only while their channels are on, and their oxide sees about vdd.
Power-down holds clk low, which is the charging phase, so C1 stays charged.} -400 -720 0 0 0.2 0.2 {}
C {iopin.sym} -400 -320 0 1 {name=p1 lab=a}
C {iopin.sym} -400 440 0 1 {name=p2 lab=b}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 520 0 0 {name=p4 lab=clkb}
C {iopin.sym} -400 -520 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 360 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=w nf=nf mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M1: lvt at the shortest L,
width from the stage (w, nf);
40 um gives 22 to 28 ohm
with the gate boosted} -80 600 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M2: brings cb to the input;
wide, so cb follows it before
the gate charge pulls cb
far below vss; body on cb in
the p-well of M6} 320 600 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M6: pulls x to cb at the P1 edge;
1 um keeps the clock kick
on x under 0.1 V; body on cb
in its own p-well over deep
n-well, because p1t overshoots
vdd by 0.1 V as P1 ends} 720 600 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M3: grounds cb in P2
to recharge C1} 1120 600 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {C1: about 1 pF, ten times
the gate load, so the
gate reaches vin + 0.9 vdd} 1520 600 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M5: puts C1 across gate and
input; small gate at x;
n-well on ct, which
rises above vdd} 1920 600 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M4 L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M4: charges ct to vdd in P2;
wide, so it holds ct while
the gate starts to rise;
n-well on ct} 2320 600 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M7: holds x at vdd in P2;
gate on g, so x takes
no clock charge} 2720 600 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M8: keeps the boosted gate off M9;
body on mid in its own p-well
over deep n-well, so no junction
sees vin + vdd; four times M9,
so mid falls with the gate} 3120 600 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M9: discharges the gate in P2} 3520 600 0 0 0.16 0.16 {}
N -20 0 -60 0 {lab=g}
N 20 0 60 0 {lab=vss}
N 380 0 340 0 {lab=g}
N 420 0 460 0 {lab=vss}
N 780 0 740 0 {lab=clk}
N 820 0 860 0 {lab=cb}
N 1180 0 1140 0 {lab=clkb}
N 1220 0 1260 0 {lab=vss}
N 1980 0 1940 0 {lab=x}
N 2020 0 2060 0 {lab=ct}
N 2380 0 2340 0 {lab=g}
N 2420 0 2460 0 {lab=ct}
N 2780 0 2740 0 {lab=g}
N 2820 0 2860 0 {lab=vdd}
N 3180 0 3140 0 {lab=vdd}
N 3220 0 3260 0 {lab=mid}
N 3580 0 3540 0 {lab=clkb}
N 3620 0 3660 0 {lab=vss}
N 2420 -30 2420 -520 {lab=vdd}
N 2820 -30 2820 -520 {lab=vdd}
N 2860 0 2860 -520 {lab=vdd}
N 3140 0 3140 -520 {lab=vdd}
N -400 -520 2420 -520 {lab=vdd}
N 2420 -520 2820 -520 {lab=vdd}
N 2820 -520 2860 -520 {lab=vdd}
N 2860 -520 3140 -520 {lab=vdd}
N 1600 -30 1600 -480 {lab=ct}
N 2020 -30 2020 -480 {lab=ct}
N 2060 0 2060 -480 {lab=ct}
N 2460 0 2460 -480 {lab=ct}
N 2420 30 2420 160 {lab=ct}
N 1600 -480 2020 -480 {lab=ct}
N 2020 -480 2060 -480 {lab=ct}
N 2060 -480 2460 -480 {lab=ct}
N 2460 -480 4080 -480 {lab=ct}
N 4080 -480 4080 160 {lab=ct}
N 2420 160 4080 160 {lab=ct}
N -60 0 -60 -440 {lab=g}
N 340 0 340 -440 {lab=g}
N 2340 0 2340 -440 {lab=g}
N 2740 0 2740 -440 {lab=g}
N 3220 -30 3220 -440 {lab=g}
N 2020 30 2020 200 {lab=g}
N -60 -440 340 -440 {lab=g}
N 340 -440 2340 -440 {lab=g}
N 2340 -440 2740 -440 {lab=g}
N 2740 -440 3220 -440 {lab=g}
N 3220 -440 4120 -440 {lab=g}
N 4120 -440 4120 200 {lab=g}
N 2020 200 4120 200 {lab=g}
N 820 -30 820 -400 {lab=x}
N 1940 0 1940 -400 {lab=x}
N 2820 30 2820 240 {lab=x}
N 820 -400 1940 -400 {lab=x}
N 1940 -400 4160 -400 {lab=x}
N 4160 -400 4160 240 {lab=x}
N 2820 240 4160 240 {lab=x}
N 740 0 740 -360 {lab=clk}
N -400 -360 740 -360 {lab=clk}
N 20 -30 20 -320 {lab=a}
N 420 -30 420 -320 {lab=a}
N -400 -320 20 -320 {lab=a}
N 20 -320 420 -320 {lab=a}
N 60 0 60 360 {lab=vss}
N 1220 30 1220 360 {lab=vss}
N 1260 0 1260 360 {lab=vss}
N 3620 30 3620 360 {lab=vss}
N 3660 0 3660 360 {lab=vss}
N -400 360 60 360 {lab=vss}
N 60 360 460 360 {lab=vss}
N 460 360 1220 360 {lab=vss}
N 1220 360 1260 360 {lab=vss}
N 1260 360 3620 360 {lab=vss}
N 3620 360 3660 360 {lab=vss}
N 1220 -30 1220 -240 {lab=cb}
N 420 30 420 400 {lab=cb}
N 820 30 820 400 {lab=cb}
N 860 0 860 400 {lab=cb}
N 1600 30 1600 400 {lab=cb}
N 1220 -240 4320 -240 {lab=cb}
N 4320 -240 4320 400 {lab=cb}
N 420 400 820 400 {lab=cb}
N 820 400 860 400 {lab=cb}
N 860 400 1600 400 {lab=cb}
N 1600 400 4320 400 {lab=cb}
N 20 30 20 440 {lab=b}
N -400 440 20 440 {lab=b}
N 3620 -30 3620 -160 {lab=mid}
N 3220 30 3220 480 {lab=mid}
N 3260 0 3260 480 {lab=mid}
N 3620 -160 4400 -160 {lab=mid}
N 4400 -160 4400 480 {lab=mid}
N 3220 480 3260 480 {lab=mid}
N 3260 480 4400 480 {lab=mid}
N 1140 0 1140 520 {lab=clkb}
N 3540 0 3540 520 {lab=clkb}
N -400 520 1140 520 {lab=clkb}
N 1140 520 3540 520 {lab=clkb}
C {lab_wire.sym} -60 -440 0 0 {name=l1 lab=g}
C {lab_wire.sym} 820 -400 0 0 {name=l2 lab=x}
C {lab_wire.sym} 1600 -480 0 0 {name=l3 lab=ct}
C {lab_wire.sym} 1220 -240 0 0 {name=l4 lab=cb}
C {lab_wire.sym} 3620 -160 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 460 0 0 1 {name=l6 sig_type=std_logic lab=cb}
