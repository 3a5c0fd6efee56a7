v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -1760 -1020 0 0 0.5 0.5 {}
T {The switches are LVT and small. cmc carries only common mode, so their charge moves
only the output common mode. Standard devices would not conduct near 0.9 V at ss_cold.} -1760 -940 0 0 0.25 0.25 {}
C {iopin.sym} -1760 -800 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1760 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -1760 -640 0 0 {name=p3 lab=outp}
C {ipin.sym} 1760 -640 0 1 {name=p4 lab=outn}
C {opin.sym} 0 -760 0 0 {name=p5 lab=cmc}
C {ipin.sym} -1760 -20 0 0 {name=p6 lab=vcm}
C {ipin.sym} -1760 40 0 0 {name=p7 lab=vbref}
C {ipin.sym} -1760 -110 0 0 {name=p8 lab=p1}
C {ipin.sym} -1760 -80 0 0 {name=p9 lab=p1b}
C {ipin.sym} -1760 -580 0 0 {name=p10 lab=p2}
C {ipin.sym} -1760 -600 0 0 {name=p11 lab=p2b}
N -1760 -800 1260 -800 {lab=vdd}
N -1760 200 1620 200 {lab=vss}
N -1760 -640 -1160 -640 {lab=outp}
N 1160 -640 1760 -640 {lab=outn}
N -1160 -700 1160 -700 {lab=cmc}
N 0 -700 0 -760 {lab=cmc}
N -1760 -20 1440 -20 {lab=vcm}
N -1760 40 640 40 {lab=vbref}
N -1760 -580 -1480 -580 {lab=p2}
N -1480 -580 -1480 -500 {lab=p2}
N -1760 -600 -1400 -600 {lab=p2b}
N -1400 -600 -1400 -500 {lab=p2b}
N -1760 -110 -1480 -110 {lab=p1}
N -1480 -110 -1480 -180 {lab=p1}
N -1760 -80 -1400 -80 {lab=p1b}
N -1400 -80 -1400 -180 {lab=p1b}

N -1440 -640 -1440 -530 {lab=outp}
N -1440 -470 -1440 -210 {lab=ap}
N -1440 -150 -1440 -20 {lab=vcm}
N -1440 -320 -1160 -320 {lab=ap}
N -1520 -530 -1360 -530 {lab=outp}
N -1520 -470 -1360 -470 {lab=ap}
N -1520 -210 -1360 -210 {lab=ap}
N -1520 -150 -1360 -150 {lab=vcm}
N -1520 -500 -1620 -500 {lab=vss}
N -1520 -180 -1620 -180 {lab=vss}
N -1620 -500 -1620 200 {lab=vss}
N -1360 -500 -1260 -500 {lab=vdd}
N -1360 -180 -1260 -180 {lab=vdd}
N -1260 -800 -1260 -180 {lab=vdd}
C {lab_wire.sym} -1440 -280 1 0 {name=l1 lab=ap}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1500 -500 2 0 {name=MS5n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {as S1} -1605 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1380 -500 0 0 {name=MS5p L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as S1} -1350 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1500 -180 0 1 {name=MS1n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {LVT, see note} -1605 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1380 -180 2 1 {name=MS1p L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PMOS half, twice the NMOS width} -1350 -135 0 0 0.2 0.2 {}

N -640 -700 -640 -530 {lab=cmc}
N -640 -470 -640 -210 {lab=bp}
N -640 -150 -640 40 {lab=vbref}
N -1160 -380 -640 -380 {lab=bp}
N -720 -530 -560 -530 {lab=cmc}
N -720 -470 -560 -470 {lab=bp}
N -720 -210 -560 -210 {lab=bp}
N -720 -150 -560 -150 {lab=vbref}
N -720 -500 -820 -500 {lab=vss}
N -720 -180 -820 -180 {lab=vss}
N -820 -500 -820 200 {lab=vss}
N -560 -500 -460 -500 {lab=vdd}
N -560 -180 -460 -180 {lab=vdd}
N -460 -800 -460 -180 {lab=vdd}
C {lab_wire.sym} -640 -280 1 0 {name=l6 lab=bp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -500 2 0 {name=MS6n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -500 0 1 {name=l7 lab=p2}
T {as S1} -805 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -580 -500 0 0 {name=MS6p L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -600 -500 0 0 {name=l8 lab=p2b}
T {as S1} -550 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -180 0 1 {name=MS2n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -180 0 1 {name=l9 lab=p1}
T {as S1} -805 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -580 -180 2 1 {name=MS2p L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -600 -180 0 0 {name=l10 lab=p1b}
T {as S1} -550 -135 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} -1160 -670 0 0 {name=Ccp model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
T {0.1 pF sense cap, well under the
0.15 pF an output may carry} -1040 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1160 -350 0 0 {name=Crp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {50 fF refresh cap. A third of the
error leaves cmc each cycle, so
power-up converges in well under
30 cycles.} -1040 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -670 0 1 {name=Ccn model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
T {matched to Ccp} 950 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -350 0 1 {name=Crn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {matched to Crp} 950 -355 0 0 0.2 0.2 {}

N 120 -700 120 90 {lab=cmc}
N 120 150 120 200 {lab=vss}
C {capa.sym} 120 120 0 0 {name=Cwire_cmc m=1 value=10f}
T {estimated wire load} 220 115 0 0 0.2 0.2 {}

N 640 -700 640 -530 {lab=cmc}
N 640 -470 640 -210 {lab=bn}
N 640 -150 640 40 {lab=vbref}
N 640 -380 1160 -380 {lab=bn}
N 560 -530 720 -530 {lab=cmc}
N 560 -470 720 -470 {lab=bn}
N 560 -210 720 -210 {lab=bn}
N 560 -150 720 -150 {lab=vbref}
N 720 -500 820 -500 {lab=vss}
N 720 -180 820 -180 {lab=vss}
N 820 -500 820 200 {lab=vss}
N 560 -500 460 -500 {lab=vdd}
N 560 -180 460 -180 {lab=vdd}
N 460 -800 460 -180 {lab=vdd}
C {lab_wire.sym} 640 -280 3 1 {name=l11 lab=bn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -500 2 1 {name=MS8n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -500 0 0 {name=l12 lab=p2}
T {as S1} 730 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -500 0 1 {name=MS8p L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 -500 0 1 {name=l13 lab=p2b}
T {as S1} 475 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -180 0 0 {name=MS4n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -180 0 0 {name=l14 lab=p1}
T {as S1} 730 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -180 2 0 {name=MS4p L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 -180 0 1 {name=l15 lab=p1b}
T {as S1} 475 -135 0 0 0.2 0.2 {}

N 1440 -640 1440 -530 {lab=outn}
N 1440 -470 1440 -210 {lab=an}
N 1440 -150 1440 -20 {lab=vcm}
N 1160 -320 1440 -320 {lab=an}
N 1360 -530 1520 -530 {lab=outn}
N 1360 -470 1520 -470 {lab=an}
N 1360 -210 1520 -210 {lab=an}
N 1360 -150 1520 -150 {lab=vcm}
N 1520 -500 1620 -500 {lab=vss}
N 1520 -180 1620 -180 {lab=vss}
N 1620 -500 1620 200 {lab=vss}
N 1360 -500 1260 -500 {lab=vdd}
N 1360 -180 1260 -180 {lab=vdd}
N 1260 -800 1260 -180 {lab=vdd}
C {lab_wire.sym} 1440 -280 3 1 {name=l16 lab=an}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -500 2 1 {name=MS7n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -500 0 0 {name=l17 lab=p2}
T {as S1} 1530 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -500 0 1 {name=MS7p L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 -500 0 1 {name=l18 lab=p2b}
T {as S1} 1275 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -180 0 0 {name=MS3n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -180 0 0 {name=l19 lab=p1}
T {as S1} 1530 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -180 2 0 {name=MS3p L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 -180 0 1 {name=l20 lab=p1b}
T {as S1} 1275 -135 0 0 0.2 0.2 {}
