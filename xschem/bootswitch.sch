v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch} -200 -740 0 0 0.5 0.5 {}
T {In P2 (clk low) C1 is charged to vdd between ct and cb, and the gate g is held at vss.
In P1 C1 sits between the input and the gate, so the gate stays about 0.9 vdd above the
input while the channel conducts. g and ct reach 2.75 V at most. M1 sees that from
gate to bulk only while its channel is on, and its oxide sees about vdd.
Power-down holds clk low, which is the charging phase, so C1 stays charged.} 1260 -620 0 0 0.2 0.2 {}
C {iopin.sym} -200 320 0 1 {name=p1 lab=a}
C {iopin.sym} 1700 320 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=clkb}
C {iopin.sym} -200 -640 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 440 0 1 {name=p6 lab=vss}
N -200 -640 100 -640 {lab=vdd}
N 100 -640 1000 -640 {lab=vdd}
N 1000 -640 1040 -640 {lab=vdd}
N -200 -120 60 -120 {lab=clkb}
N -200 -240 -120 -240 {lab=clk}
C {lab_pin.sym} -120 -240 0 1 {name=l1 sig_type=std_logic lab=clk}
N -200 440 -120 440 {lab=vss}
C {lab_pin.sym} -120 440 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 -520 0 0 {name=M4 L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 100 -640 100 -550 {lab=vdd}
N 100 -490 100 -440 {lab=ct}
N 100 -520 160 -520 {lab=ct}
N 160 -520 160 -440 {lab=ct}
N 0 -520 60 -520 {lab=g}
C {lab_pin.sym} 0 -520 0 0 {name=l3 sig_type=std_logic lab=g}
T {M4: charges ct to vdd in P2;
wide, so it holds ct while
the gate starts to rise;
n-well on ct, shared with M5} -200 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -120 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 100 -200 100 -150 {lab=cb}
N 100 -90 100 -40 {lab=vss}
N 100 -120 160 -120 {lab=vss}
N 160 -120 160 -40 {lab=vss}
N 100 -40 160 -40 {lab=vss}
C {lab_pin.sym} 100 -40 0 0 {name=l4 sig_type=std_logic lab=vss}
T {M3: grounds cb in P2
to recharge C1; body
on vss (substrate)} -200 -60 0 0 0.16 0.16 {}
N 100 -440 160 -440 {lab=ct}
N 160 -440 400 -440 {lab=ct}
N 400 -440 400 -330 {lab=ct}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 400 -270 400 -200 {lab=cb}
N 100 -200 400 -200 {lab=cb}
N 400 -200 400 -40 {lab=cb}
N 400 -40 400 180 {lab=cb}
C {lab_wire.sym} 400 -380 0 0 {name=l5 sig_type=std_logic lab=ct}
C {lab_wire.sym} 400 -120 0 0 {name=l6 sig_type=std_logic lab=cb}
T {C1: about 1 pF, ten times
the gate load, so the
gate reaches vin + 0.9 vdd} 200 -340 0 0 0.16 0.16 {}
N 400 -440 800 -440 {lab=ct}
C {sky130_fd_pr/pfet_01v8.sym} 780 -410 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 -440 840 -440 {lab=ct}
N 800 -410 840 -410 {lab=ct}
N 840 -410 840 -440 {lab=ct}
N 700 -410 760 -410 {lab=x}
N 700 -410 700 -150 {lab=x}
C {lab_wire.sym} 700 -280 0 0 {name=l7 sig_type=std_logic lab=x}
T {M5: puts C1 across gate and
input; small gate at x;
n-well on ct, shared with
M4, since ct rises above vdd} 440 -420 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -120 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 -120 660 -120 {lab=clk}
C {lab_pin.sym} 600 -120 0 0 {name=l8 sig_type=std_logic lab=clk}
N 400 -40 700 -40 {lab=cb}
N 700 -90 700 -40 {lab=cb}
N 700 -120 740 -120 {lab=cb}
N 740 -120 740 -40 {lab=cb}
N 700 -40 740 -40 {lab=cb}
T {M6: pulls x to cb at the P1 edge;
1 um keeps the clock kick on x
under 0.1 V; body on cb in a
p-well of its own over deep
n-well, which keeps the clock
overshoot off a gate-to-bulk
pair} 440 -10 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -560 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1000 -640 1000 -590 {lab=vdd}
N 1000 -560 1040 -560 {lab=vdd}
N 1040 -560 1040 -640 {lab=vdd}
N 1000 -530 1000 -480 {lab=x}
C {lab_pin.sym} 1000 -480 0 0 {name=l9 sig_type=std_logic lab=x}
N 900 -560 960 -560 {lab=g}
T {M7: holds x at vdd in P2;
gate on g, so x takes
no clock charge; n-well
on vdd} 1060 -620 0 0 0.16 0.16 {}
N 800 -380 800 -300 {lab=g}
N 800 -300 900 -300 {lab=g}
N 900 -300 900 -560 {lab=g}
N 900 -300 1000 -300 {lab=g}
N 1000 -300 1000 -230 {lab=g}
N 800 -300 800 100 {lab=g}
N 800 100 800 240 {lab=g}
C {lab_wire.sym} 800 -200 0 0 {name=l10 sig_type=std_logic lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 980 -200 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 960 -200 920 -200 {lab=vdd}
C {lab_pin.sym} 920 -200 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 1000 -170 1000 -140 {lab=mid}
N 1000 -200 1040 -200 {lab=mid}
N 1040 -200 1040 -140 {lab=mid}
N 1000 -140 1040 -140 {lab=mid}
N 1000 -140 1000 -90 {lab=mid}
C {lab_wire.sym} 1000 -120 0 0 {name=l12 sig_type=std_logic lab=mid}
T {M8: keeps the boosted gate
off M9; body on mid in a
p-well of its own over deep
n-well, so no junction sees
vin + vdd; four times M9,
so mid falls with the gate} 1060 -290 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -60 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 -60 960 -60 {lab=clkb}
C {lab_pin.sym} 920 -60 0 0 {name=l13 sig_type=std_logic lab=clkb}
N 1000 -30 1000 20 {lab=vss}
N 1000 -60 1040 -60 {lab=vss}
N 1040 -60 1040 20 {lab=vss}
N 1000 20 1040 20 {lab=vss}
C {lab_pin.sym} 1000 20 0 0 {name=l14 sig_type=std_logic lab=vss}
T {M9: discharges the gate
in P2; body on vss} 1100 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 160 1 0 {name=M2 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 400 180 470 180 {lab=cb}
N 500 100 800 100 {lab=g}
N 500 100 500 140 {lab=g}
N 530 180 560 180 {lab=a}
N 560 180 560 320 {lab=a}
N 500 180 500 220 {lab=cb}
N 400 220 500 220 {lab=cb}
N 400 180 400 220 {lab=cb}
T {M2: brings cb to the input;
wide, so cb follows it before
the gate charge pulls cb
far below vss; body on cb in
the p-well of M6, so its gate
sees the boost voltage alone} 140 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 3 1 {name=M1 L=0.15 W=w nf=nf mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -200 320 560 320 {lab=a}
N 560 320 670 320 {lab=a}
N 730 320 1700 320 {lab=b}
N 700 240 800 240 {lab=g}
N 700 240 700 280 {lab=g}
N 700 320 700 420 {lab=vss}
C {lab_pin.sym} 700 420 0 0 {name=l16 sig_type=std_logic lab=vss}
T {M1: lvt at the shortest L,
width from the stage (w, nf);
40 um gives 22 to 28 ohm
with the gate boosted;
body on vss} 760 360 0 0 0.16 0.16 {}
