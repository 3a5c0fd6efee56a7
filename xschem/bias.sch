v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -240 -1020 0 0 0.5 0.5 {}
T {Beta multiplier (M1, M2, Rb) with wide-swing cascoded mirrors. Each output is a
diode replica of the device it biases, fed by a mirror of the core current.
The currents therefore follow the constant-gm reference over corners.} -240 -940 0 0 0.25 0.25 {}
T {M3 and M4 are regular Vt. With LVT the diode M4 leaves M4c in triode at ff_hot.
M1c, M2c, M6c, M10c and M12c are LVT while Mx is regular Vt. The Vt difference
keeps M1 and M2 out of triode at low current, which removes a stable state
near 0.2 uA that otherwise appears at ss_cold and 1.6 V.
ngspice picks the model bin from the total W, so every mirror device that sets
an output current is wider than 7 um, like M1 and M3.} 1200 -940 0 0 0.25 0.25 {}
T {Start-up. While ncas and vrefn are low, start is pulled up through MS1, MS6 and
MS2, and MS4 and MS5 pull pbias and pcas down. Once running, MS2 is cut off and MS3
holds start at vss, so the branch draws only leakage.} 4660 -940 0 0 0.25 0.25 {}
C {iopin.sym} -240 -720 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 120 0 1 {name=p2 lab=vss}
C {opin.sym} 1980 -340 0 0 {name=p3 lab=vbn}
C {opin.sym} 3580 -340 0 0 {name=p4 lab=vbp}
C {opin.sym} 2540 -340 0 0 {name=p5 lab=vcn}
C {opin.sym} 4100 -340 0 0 {name=p6 lab=vcp}
C {opin.sym} 2940 -340 0 0 {name=p7 lab=vrefn}
C {opin.sym} 4500 -340 0 0 {name=p8 lab=vrefp}
C {ipin.sym} 6100 -130 0 0 {name=p9 lab=pd}
N -240 -720 8060 -720 {lab=vdd}
N -240 120 9020 120 {lab=vss}
N -20 -530 2680 -530 {lab=pbias}
N -20 -380 2680 -380 {lab=pcas}
N -20 -300 4640 -300 {lab=ncas}
N -60 -150 4240 -150 {lab=nbias}
N 4680 -340 5780 -340 {lab=start}
C {lab_wire.sym} 300 -530 0 0 {name=l1 lab=pbias}
C {lab_wire.sym} 300 -380 0 0 {name=l2 lab=pcas}
C {lab_wire.sym} 300 -300 0 0 {name=l3 lab=ncas}
C {lab_wire.sym} 300 -150 0 0 {name=l4 lab=nbias}
C {lab_wire.sym} 4900 -340 0 0 {name=l5 lab=start}

N 20 -720 20 -630 {lab=vdd}
N 20 -570 20 -470 {lab=p1}
N 20 -410 20 -250 {lab=nbias}
N 20 -190 20 -90 {lab=n1}
N 20 -30 20 120 {lab=vss}
N -20 -600 -20 -530 {lab=pbias}
N -20 -440 -20 -380 {lab=pcas}
N -20 -220 -20 -300 {lab=ncas}
N -20 -60 -20 -150 {lab=nbias}
N 20 -340 -60 -340 {lab=nbias}
N -60 -340 -60 -150 {lab=nbias}
N 20 -600 120 -600 {lab=vdd}
N 20 -440 120 -440 {lab=vdd}
N 120 -720 120 -440 {lab=vdd}
N 20 -220 120 -220 {lab=vss}
N 20 -60 120 -60 {lab=vss}
N 120 -220 120 120 {lab=vss}
C {lab_wire.sym} 20 -480 1 0 {name=l6 lab=p1}
C {lab_wire.sym} 20 -160 1 0 {name=l7 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M3 L=1 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {regular Vt, moderate inversion} 140 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=M3c L=0.5 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {wide for a low Vdsat} 140 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -220 0 0 {name=M1c L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {LVT, see note} 140 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1 L=2 W=10 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=2 for matching and low lambda} 140 -65 0 0 0.2 0.2 {}

N 420 -720 420 -630 {lab=vdd}
N 420 -570 420 -470 {lab=p2}
N 420 -410 420 -250 {lab=pbias}
N 420 -190 420 -90 {lab=n2}
N 420 -30 420 10 {lab=rb}
N 420 70 420 120 {lab=vss}
N 400 40 400 120 {lab=vss}
N 380 -600 380 -530 {lab=pbias}
N 380 -440 380 -380 {lab=pcas}
N 380 -220 380 -300 {lab=ncas}
N 380 -60 380 -150 {lab=nbias}
N 420 -340 340 -340 {lab=pbias}
N 340 -340 340 -530 {lab=pbias}
N 420 -600 520 -600 {lab=vdd}
N 420 -440 520 -440 {lab=vdd}
N 520 -720 520 -440 {lab=vdd}
N 420 -220 520 -220 {lab=vss}
N 420 -60 520 -60 {lab=vss}
N 520 -220 520 120 {lab=vss}
C {lab_wire.sym} 420 -480 1 0 {name=l8 lab=p2}
C {lab_wire.sym} 420 -160 1 0 {name=l9 lab=n2}
C {lab_wire.sym} 420 0 1 0 {name=l10 lab=rb}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M4 L=1 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as M3} 540 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -440 0 0 {name=M4c L=0.5 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M3c} 540 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -220 0 0 {name=M2c L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {same as M1c} 540 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=M2 L=2 W=40 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4x M1} 540 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 40 0 0 {name=Rb
L=26.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {W=1.41 L=26.82, 6.45 kohm at tt,
10 uA} 540 28 0 0 0.2 0.2 {}

N 820 -720 820 -630 {lab=vdd}
N 820 -570 820 -470 {lab=p5}
N 820 -410 820 -300 {lab=ncas}
N 820 -300 820 -250 {lab=ncas}
N 820 -190 820 -90 {lab=rn}
N 780 -600 780 -530 {lab=pbias}
N 780 -440 780 -380 {lab=pcas}
N 780 -220 780 -300 {lab=ncas}
N 820 -600 920 -600 {lab=vdd}
N 820 -440 920 -440 {lab=vdd}
N 920 -720 920 -440 {lab=vdd}
N 820 -220 920 -220 {lab=vss}
N 920 -220 920 120 {lab=vss}
C {lab_wire.sym} 820 -480 1 0 {name=l11 lab=p5}
C {lab_wire.sym} 820 -160 1 0 {name=l12 lab=rn}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M5 L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half of M3} 940 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -440 0 0 {name=M5c L=0.5 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half of M3c} 940 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -220 0 0 {name=Mx L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of M1c, regular Vt} 940 -225 0 0 0.2 0.2 {}

N 1220 -570 1220 -470 {lab=rp}
N 1220 -410 1220 -380 {lab=pcas}
N 1220 -380 1220 -250 {lab=pcas}
N 1220 -190 1220 -90 {lab=n6}
N 1220 -30 1220 120 {lab=vss}
N 1180 -440 1180 -380 {lab=pcas}
N 1180 -220 1180 -300 {lab=ncas}
N 1180 -60 1180 -150 {lab=nbias}
N 1220 -440 1320 -440 {lab=vdd}
N 1320 -720 1320 -440 {lab=vdd}
N 1220 -220 1320 -220 {lab=vss}
N 1220 -60 1320 -60 {lab=vss}
N 1320 -220 1320 120 {lab=vss}
C {lab_wire.sym} 1220 -480 1 0 {name=l14 lab=rp}
C {lab_wire.sym} 1220 -160 1 0 {name=l15 lab=n6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -440 0 0 {name=My L=0.5 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half of M3c} 1340 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -220 0 0 {name=M6c L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {half of M1c} 1340 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=M6 L=2 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of M1 in W,
4.2 uA (model bin)} 1340 -72 0 0 0.2 0.2 {}

N 1620 -720 1620 -630 {lab=vdd}
N 1620 -570 1620 -470 {lab=p7}
N 1620 -410 1620 -250 {lab=vbn}
N 1620 -190 1620 120 {lab=vss}
N 1580 -600 1580 -530 {lab=pbias}
N 1580 -440 1580 -380 {lab=pcas}
N 1580 -220 1560 -220 {lab=vbn}
N 1560 -220 1560 -270 {lab=vbn}
N 1560 -270 1620 -270 {lab=vbn}
N 1620 -600 1720 -600 {lab=vdd}
N 1620 -440 1720 -440 {lab=vdd}
N 1720 -720 1720 -440 {lab=vdd}
N 1620 -220 1720 -220 {lab=vss}
N 1720 -220 1720 120 {lab=vss}
N 1620 -340 1980 -340 {lab=vbn}
N 1920 -340 1920 -90 {lab=vbn}
N 1920 -30 1920 120 {lab=vss}
C {lab_wire.sym} 1620 -480 1 0 {name=l16 lab=p7}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=M7 L=1 W=168 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3.5x M3} 1740 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -440 0 0 {name=M7c L=0.5 W=84 nf=21 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3.5x M3c} 1740 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -220 0 0 {name=Mbn L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {OTA sink density,
4.375 uA/um at L=1} 1740 -232 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -60 0 0 {name=Cbn model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {about 1 pF
against kickback} 2030 -72 0 0 0.2 0.2 {}

N 2320 -720 2320 -630 {lab=vdd}
N 2320 -570 2320 -470 {lab=p8}
N 2320 -410 2320 -250 {lab=vcn}
N 2320 -190 2320 -90 {lab=rcn}
N 2280 -600 2280 -530 {lab=pbias}
N 2280 -440 2280 -380 {lab=pcas}
N 2280 -220 2260 -220 {lab=vcn}
N 2260 -220 2260 -270 {lab=vcn}
N 2260 -270 2320 -270 {lab=vcn}
N 2320 -600 2420 -600 {lab=vdd}
N 2320 -440 2420 -440 {lab=vdd}
N 2420 -720 2420 -440 {lab=vdd}
N 2320 -220 2420 -220 {lab=vss}
N 2420 -220 2420 120 {lab=vss}
N 2320 -340 2540 -340 {lab=vcn}
C {lab_wire.sym} 2320 -480 1 0 {name=l17 lab=p8}
C {lab_wire.sym} 2320 -160 1 0 {name=l18 lab=rcn}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=M8 L=1 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1x M3} 2440 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -440 0 0 {name=M8c L=0.5 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1x M3c} 2440 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -220 0 0 {name=Mcn L=0.35 W=2.67 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {booster NMOS cascode replica} 2440 -225 0 0 0.2 0.2 {}

N 2720 -720 2720 -630 {lab=vdd}
N 2720 -570 2720 -470 {lab=p9}
N 2720 -410 2720 -250 {lab=vrefn}
N 2720 -190 2720 -90 {lab=rrn}
N 2680 -600 2680 -530 {lab=pbias}
N 2680 -440 2680 -380 {lab=pcas}
N 2680 -220 2660 -220 {lab=vrefn}
N 2660 -220 2660 -270 {lab=vrefn}
N 2660 -270 2720 -270 {lab=vrefn}
N 2720 -600 2820 -600 {lab=vdd}
N 2720 -440 2820 -440 {lab=vdd}
N 2820 -720 2820 -440 {lab=vdd}
N 2720 -220 2820 -220 {lab=vss}
N 2820 -220 2820 120 {lab=vss}
N 2720 -340 2940 -340 {lab=vrefn}
C {lab_wire.sym} 2720 -480 1 0 {name=l19 lab=p9}
C {lab_wire.sym} 2720 -160 1 0 {name=l20 lab=rrn}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=M9 L=1 W=50.8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.05x M3, trimmed in W} 2840 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -440 0 0 {name=M9c L=0.5 W=25.2 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1.05x M3c} 2840 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -220 0 0 {name=Mrefn L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {main NMOS cascode replica} 2840 -225 0 0 0.2 0.2 {}

N 3120 -720 3120 -630 {lab=vdd}
N 3120 -570 3120 -250 {lab=vbp}
N 3120 -190 3120 -90 {lab=n10}
N 3120 -30 3120 120 {lab=vss}
N 3080 -600 3080 -550 {lab=vbp}
N 3080 -550 3120 -550 {lab=vbp}
N 3080 -220 3080 -300 {lab=ncas}
N 3080 -60 3080 -150 {lab=nbias}
N 3120 -600 3220 -600 {lab=vdd}
N 3220 -720 3220 -600 {lab=vdd}
N 3120 -220 3220 -220 {lab=vss}
N 3120 -60 3220 -60 {lab=vss}
N 3220 -220 3220 120 {lab=vss}
N 3120 -340 3580 -340 {lab=vbp}
N 3520 -720 3520 -630 {lab=vdd}
N 3520 -570 3520 -340 {lab=vbp}
C {lab_wire.sym} 3120 -160 1 0 {name=l21 lab=n10}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -600 0 0 {name=Mbp L=0.5 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {OTA source density,
2.43 uA/um} 3240 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -220 0 0 {name=M10c L=0.5 W=8.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {same density as M1c} 3240 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -60 0 0 {name=M10 L=2 W=21.72 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.19x M1, trimmed in W} 3240 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 -600 2 1 {name=Cbp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {about 1 pF
against kickback} 3620 -612 0 0 0.2 0.2 {}

N 3880 -570 3880 -470 {lab=rcp}
N 3880 -410 3880 -90 {lab=vcp}
N 3880 -30 3880 120 {lab=vss}
N 3840 -440 3840 -390 {lab=vcp}
N 3840 -390 3880 -390 {lab=vcp}
N 3840 -60 3840 -150 {lab=nbias}
N 3880 -440 3980 -440 {lab=vdd}
N 3980 -720 3980 -440 {lab=vdd}
N 3880 -60 3980 -60 {lab=vss}
N 3980 -60 3980 120 {lab=vss}
N 3880 -340 4100 -340 {lab=vcp}
C {lab_wire.sym} 3880 -480 1 0 {name=l23 lab=rcp}
C {sky130_fd_pr/pfet_01v8.sym} 3860 -440 0 0 {name=Mcp L=0.35 W=5.33 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {booster PMOS cascode replica} 4000 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3860 -60 0 0 {name=M11 L=2 W=9.76 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {no cascode,
W trimmed for its Vds} 4000 -72 0 0 0.2 0.2 {}

N 4280 -570 4280 -470 {lab=rrp}
N 4280 -410 4280 -250 {lab=vrefp}
N 4280 -190 4280 -90 {lab=n12}
N 4280 -30 4280 120 {lab=vss}
N 4240 -440 4240 -390 {lab=vrefp}
N 4240 -390 4280 -390 {lab=vrefp}
N 4240 -220 4240 -300 {lab=ncas}
N 4240 -60 4240 -150 {lab=nbias}
N 4280 -440 4380 -440 {lab=vdd}
N 4380 -720 4380 -440 {lab=vdd}
N 4280 -220 4380 -220 {lab=vss}
N 4280 -60 4380 -60 {lab=vss}
N 4380 -220 4380 120 {lab=vss}
N 4280 -340 4500 -340 {lab=vrefp}
C {lab_wire.sym} 4280 -480 1 0 {name=l25 lab=rrp}
C {lab_wire.sym} 4280 -160 1 0 {name=l26 lab=n12}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4260 -440 0 0 {name=Mrefp L=0.35 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {main PMOS cascode replica,
2.19 uA/um} 4400 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 -220 0 0 {name=M12c L=0.5 W=4.2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1.05x M1c} 4400 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4260 -60 0 0 {name=M12 L=2 W=10.46 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.05x M1, trimmed in W} 4400 -65 0 0 0.2 0.2 {}

N 4680 -720 4680 -630 {lab=vdd}
N 4680 -570 4680 -550 {lab=feed}
N 4680 -490 4680 -470 {lab=pullup}
N 4680 -520 4780 -520 {lab=vdd}
N 4620 -520 4640 -520 {lab=pd}
N 4680 -410 4680 -250 {lab=start}
N 4680 -190 4680 120 {lab=vss}
N 4620 -600 4640 -600 {lab=vss}
N 4620 -440 4640 -440 {lab=vrefn}
N 4640 -220 4640 -300 {lab=ncas}
N 4680 -600 4780 -600 {lab=vdd}
N 4680 -440 4780 -440 {lab=vdd}
N 4780 -720 4780 -440 {lab=vdd}
N 4680 -220 4780 -220 {lab=vss}
N 4780 -220 4780 120 {lab=vss}
C {lab_pin.sym} 4620 -600 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 4620 -440 0 0 {name=l28 lab=vrefn}
C {lab_wire.sym} 4680 -480 1 0 {name=l29 lab=pullup}
C {lab_wire.sym} 4680 -560 1 0 {name=l55 lab=feed}
C {lab_pin.sym} 4620 -520 0 0 {name=l38 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 4660 -520 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off in power-down, minimum size} 4800 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4660 -600 0 0 {name=MS1 L=20 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak, limits the start-up current} 4800 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4660 -440 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {HVT, off once vrefn is up} 4800 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4660 -220 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, releases late} 4800 -225 0 0 0.2 0.2 {}

N 5040 -220 5040 -340 {lab=start}
N 5080 -250 5080 -280 {lab=pbias}
N 5080 -190 5080 120 {lab=vss}
N 5080 -220 5180 -220 {lab=vss}
N 5180 -220 5180 120 {lab=vss}
C {lab_pin.sym} 5080 -280 1 0 {name=l30 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 5060 -220 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls pbias low} 5200 -225 0 0 0.2 0.2 {}

N 5440 -220 5440 -340 {lab=start}
N 5480 -250 5480 -280 {lab=pcas}
N 5480 -190 5480 120 {lab=vss}
N 5480 -220 5580 -220 {lab=vss}
N 5580 -220 5580 120 {lab=vss}
C {lab_pin.sym} 5480 -280 1 0 {name=l31 lab=pcas}
C {sky130_fd_pr/nfet_01v8.sym} 5460 -220 0 0 {name=MS5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls pcas low} 5600 -225 0 0 0.2 0.2 {}

N 5780 -340 5780 -90 {lab=start}
N 5780 -30 5780 120 {lab=vss}
N 5780 -60 5880 -60 {lab=vss}
N 5880 -60 5880 120 {lab=vss}
N 5720 -60 5740 -60 {lab=pd}
C {lab_pin.sym} 5720 -60 0 0 {name=l39 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 5760 -60 0 0 {name=MS7 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds start low in power-down,
long for low leakage} 5900 -72 0 0 0.2 0.2 {}

T {Power-down. While pd is high, pdb is low and the Mpd devices pull pcas, vbp, vcp and
vrefp to vdd and nbias, ncas, vbn, vcn and vrefn to vss, so every branch here and in
the core has a device held off. pbias floats, because every mirror on it feeds a
cascode on pcas, and a pull-up on it kept the operating point from converging at
ss_cold. MS6 opens the start-up supply and MS7 holds
start at vss. When pd falls, the start-up branch restarts the generator from zero
current. The pull devices are minimum size, because in power-down they only hold
the lines against leakage (within 10 uV of their rails at ff_hot, 105 C).} 6100 -940 0 0 0.25 0.25 {}
N 6220 -720 6220 -630 {lab=vdd}
N 6220 -570 6220 -250 {lab=pdb}
N 6220 -190 6220 120 {lab=vss}
N 6180 -600 6180 -220 {lab=pd}
N 6180 -220 6180 -130 {lab=pd}
N 6220 -600 6320 -600 {lab=vdd}
N 6320 -720 6320 -600 {lab=vdd}
N 6220 -220 6320 -220 {lab=vss}
N 6320 -220 6320 120 {lab=vss}
N 6100 -130 7940 -130 {lab=pd}
N 6220 -520 7940 -520 {lab=pdb}
C {lab_wire.sym} 6220 -400 1 0 {name=l40 lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -600 0 0 {name=Minvp L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives gates only} 6340 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -220 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 6340 -225 0 0 0.2 0.2 {}

N 6620 -90 6620 -200 {lab=nbias}
N 6580 -60 6580 -130 {lab=pd}
N 6620 -30 6620 120 {lab=vss}
N 6620 -60 6700 -60 {lab=vss}
N 6700 -60 6700 120 {lab=vss}
C {lab_pin.sym} 6620 -200 1 0 {name=l42 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 6600 -60 0 0 {name=Mpd_nbias L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, holds
nbias at vss} 6720 -72 0 0 0.2 0.2 {}

N 6960 -720 6960 -630 {lab=vdd}
N 6920 -600 6920 -520 {lab=pdb}
N 6960 -570 6960 -460 {lab=pcas}
N 6960 -600 7040 -600 {lab=vdd}
N 7040 -720 7040 -600 {lab=vdd}
C {lab_pin.sym} 6960 -460 3 0 {name=l43 lab=pcas}
C {sky130_fd_pr/pfet_01v8.sym} 6940 -600 0 0 {name=Mpd_pcas L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size, holds
pcas at vdd} 7060 -612 0 0 0.2 0.2 {}
N 6960 -90 6960 -200 {lab=ncas}
N 6920 -60 6920 -130 {lab=pd}
N 6960 -30 6960 120 {lab=vss}
N 6960 -60 7040 -60 {lab=vss}
N 7040 -60 7040 120 {lab=vss}
C {lab_pin.sym} 6960 -200 1 0 {name=l44 lab=ncas}
C {sky130_fd_pr/nfet_01v8.sym} 6940 -60 0 0 {name=Mpd_ncas L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, holds
ncas at vss} 7060 -72 0 0 0.2 0.2 {}

N 7300 -720 7300 -630 {lab=vdd}
N 7260 -600 7260 -520 {lab=pdb}
N 7300 -570 7300 -460 {lab=vbp}
N 7300 -600 7380 -600 {lab=vdd}
N 7380 -720 7380 -600 {lab=vdd}
C {lab_pin.sym} 7300 -460 3 0 {name=l45 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 7280 -600 0 0 {name=Mpd_vbp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size, holds
vbp at vdd} 7400 -612 0 0 0.2 0.2 {}
N 7300 -90 7300 -200 {lab=vbn}
N 7260 -60 7260 -130 {lab=pd}
N 7300 -30 7300 120 {lab=vss}
N 7300 -60 7380 -60 {lab=vss}
N 7380 -60 7380 120 {lab=vss}
C {lab_pin.sym} 7300 -200 1 0 {name=l46 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 7280 -60 0 0 {name=Mpd_vbn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, holds
vbn at vss} 7400 -72 0 0 0.2 0.2 {}

N 7640 -720 7640 -630 {lab=vdd}
N 7600 -600 7600 -520 {lab=pdb}
N 7640 -570 7640 -460 {lab=vcp}
N 7640 -600 7720 -600 {lab=vdd}
N 7720 -720 7720 -600 {lab=vdd}
C {lab_pin.sym} 7640 -460 3 0 {name=l47 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 7620 -600 0 0 {name=Mpd_vcp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size, holds
vcp at vdd} 7740 -612 0 0 0.2 0.2 {}
N 7640 -90 7640 -200 {lab=vcn}
N 7600 -60 7600 -130 {lab=pd}
N 7640 -30 7640 120 {lab=vss}
N 7640 -60 7720 -60 {lab=vss}
N 7720 -60 7720 120 {lab=vss}
C {lab_pin.sym} 7640 -200 1 0 {name=l48 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 7620 -60 0 0 {name=Mpd_vcn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, holds
vcn at vss} 7740 -72 0 0 0.2 0.2 {}

N 7980 -720 7980 -630 {lab=vdd}
N 7940 -600 7940 -520 {lab=pdb}
N 7980 -570 7980 -460 {lab=vrefp}
N 7980 -600 8060 -600 {lab=vdd}
N 8060 -720 8060 -600 {lab=vdd}
C {lab_pin.sym} 7980 -460 3 0 {name=l49 lab=vrefp}
C {sky130_fd_pr/pfet_01v8.sym} 7960 -600 0 0 {name=Mpd_vrefp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size, holds
vrefp at vdd} 8080 -612 0 0 0.2 0.2 {}
N 7980 -90 7980 -200 {lab=vrefn}
N 7940 -60 7940 -130 {lab=pd}
N 7980 -30 7980 120 {lab=vss}
N 7980 -60 8060 -60 {lab=vss}
N 8060 -60 8060 120 {lab=vss}
C {lab_pin.sym} 7980 -200 1 0 {name=l50 lab=vrefn}
C {sky130_fd_pr/nfet_01v8.sym} 7960 -60 0 0 {name=Mpd_vrefn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, holds
vrefn at vss} 8080 -72 0 0 0.2 0.2 {}

T {estimated wire loads} 8300 -220 0 0 0.2 0.2 {}
N 8320 -90 8320 -120 {lab=vbn}
N 8320 -30 8320 120 {lab=vss}
N 8460 -90 8460 -120 {lab=vbp}
N 8460 -30 8460 120 {lab=vss}
N 8600 -90 8600 -120 {lab=vcn}
N 8600 -30 8600 120 {lab=vss}
N 8740 -90 8740 -120 {lab=vcp}
N 8740 -30 8740 120 {lab=vss}
N 8880 -90 8880 -120 {lab=vrefn}
N 8880 -30 8880 120 {lab=vss}
N 9020 -90 9020 -120 {lab=vrefp}
N 9020 -30 9020 120 {lab=vss}
C {capa.sym} 8320 -60 0 0 {name=Cwire_vbn m=1 value=20f}
C {capa.sym} 8460 -60 0 0 {name=Cwire_vbp m=1 value=20f}
C {capa.sym} 8600 -60 0 0 {name=Cwire_vcn m=1 value=20f}
C {capa.sym} 8740 -60 0 0 {name=Cwire_vcp m=1 value=20f}
C {capa.sym} 8880 -60 0 0 {name=Cwire_vrefn m=1 value=20f}
C {capa.sym} 9020 -60 0 0 {name=Cwire_vrefp m=1 value=20f}
C {lab_pin.sym} 8320 -120 1 0 {name=l32 lab=vbn}
C {lab_pin.sym} 8460 -120 1 0 {name=l33 lab=vbp}
C {lab_pin.sym} 8600 -120 1 0 {name=l34 lab=vcn}
C {lab_pin.sym} 8740 -120 1 0 {name=l35 lab=vcp}
C {lab_pin.sym} 8880 -120 1 0 {name=l36 lab=vrefn}
C {lab_pin.sym} 9020 -120 1 0 {name=l37 lab=vrefp}
T {Series resistor pieces (step 1 placement)} -240 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 440 0 0 {name=Rn1
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 0 470 0 490 {lab=rn_1}
C {lab_wire.sym} 0 480 1 0 {name=l101 lab=rn_1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 520 0 0 {name=Rn2
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 0 550 0 570 {lab=rn_2}
C {lab_wire.sym} 0 560 1 0 {name=l102 lab=rn_2}
N -20 440 -20 520 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 600 0 0 {name=Rn3
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 0 630 0 650 {lab=rn_3}
C {lab_wire.sym} 0 640 1 0 {name=l103 lab=rn_3}
N -20 520 -20 600 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 680 0 0 {name=Rn4
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 0 710 0 730 {lab=rn_4}
C {lab_wire.sym} 0 720 1 0 {name=l104 lab=rn_4}
N -20 600 -20 680 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 760 0 0 {name=Rn5
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N -20 680 -20 760 {lab=vss}
N 0 410 0 390 {lab=rn}
C {lab_pin.sym} 0 390 1 0 {name=l105 lab=rn}
N 0 790 0 810 {lab=vss}
C {lab_pin.sym} 0 810 3 0 {name=l106 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 440 0 0 {name=Rp10
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 300 470 300 490 {lab=rp_9}
C {lab_wire.sym} 300 480 1 0 {name=l108 lab=rp_9}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 520 0 0 {name=Rp9
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 300 550 300 570 {lab=rp_8}
C {lab_wire.sym} 300 560 1 0 {name=l109 lab=rp_8}
N 280 440 280 520 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 600 0 0 {name=Rp8
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 300 630 300 650 {lab=rp_7}
C {lab_wire.sym} 300 640 1 0 {name=l110 lab=rp_7}
N 280 520 280 600 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 680 0 0 {name=Rp7
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 300 710 300 730 {lab=rp_6}
C {lab_wire.sym} 300 720 1 0 {name=l111 lab=rp_6}
N 280 600 280 680 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 760 0 0 {name=Rp6
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 300 790 300 810 {lab=rp_5}
C {lab_wire.sym} 300 800 1 0 {name=l112 lab=rp_5}
N 280 680 280 760 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 840 0 0 {name=Rp5
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 300 870 300 890 {lab=rp_4}
C {lab_wire.sym} 300 880 1 0 {name=l113 lab=rp_4}
N 280 760 280 840 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 920 0 0 {name=Rp4
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 300 950 300 970 {lab=rp_3}
C {lab_wire.sym} 300 960 1 0 {name=l114 lab=rp_3}
N 280 840 280 920 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 1000 0 0 {name=Rp3
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 300 1030 300 1050 {lab=rp_2}
C {lab_wire.sym} 300 1040 1 0 {name=l115 lab=rp_2}
N 280 920 280 1000 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 1080 0 0 {name=Rp2
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 300 1110 300 1130 {lab=rp_1}
C {lab_wire.sym} 300 1120 1 0 {name=l116 lab=rp_1}
N 280 1000 280 1080 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 1160 0 0 {name=Rp1
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 280 1080 280 1160 {lab=vss}
N 300 410 300 390 {lab=vdd}
C {lab_pin.sym} 300 390 1 0 {name=l117 lab=vdd}
N 300 1190 300 1210 {lab=rp}
C {lab_pin.sym} 300 1210 3 0 {name=l118 lab=rp}
C {lab_pin.sym} 280 440 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 440 0 0 {name=Rcn1
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 600 470 600 490 {lab=rcn_1}
C {lab_wire.sym} 600 480 1 0 {name=l120 lab=rcn_1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 520 0 0 {name=Rcn2
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 600 550 600 570 {lab=rcn_2}
C {lab_wire.sym} 600 560 1 0 {name=l121 lab=rcn_2}
N 580 440 580 520 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 600 0 0 {name=Rcn3
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 600 630 600 650 {lab=rcn_3}
C {lab_wire.sym} 600 640 1 0 {name=l122 lab=rcn_3}
N 580 520 580 600 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 680 0 0 {name=Rcn4
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 580 600 580 680 {lab=vss}
N 600 410 600 390 {lab=rcn}
C {lab_pin.sym} 600 390 1 0 {name=l123 lab=rcn}
N 600 710 600 730 {lab=vss}
C {lab_pin.sym} 600 730 3 0 {name=l124 lab=vss}
C {lab_pin.sym} 580 440 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 440 0 0 {name=Rcp4
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 900 470 900 490 {lab=rcp_3}
C {lab_wire.sym} 900 480 1 0 {name=l126 lab=rcp_3}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 520 0 0 {name=Rcp3
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 900 550 900 570 {lab=rcp_2}
C {lab_wire.sym} 900 560 1 0 {name=l127 lab=rcp_2}
N 880 440 880 520 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 600 0 0 {name=Rcp2
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 900 630 900 650 {lab=rcp_1}
C {lab_wire.sym} 900 640 1 0 {name=l128 lab=rcp_1}
N 880 520 880 600 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 680 0 0 {name=Rcp1
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 880 600 880 680 {lab=vss}
N 900 410 900 390 {lab=vdd}
C {lab_pin.sym} 900 390 1 0 {name=l129 lab=vdd}
N 900 710 900 730 {lab=rcp}
C {lab_pin.sym} 900 730 3 0 {name=l130 lab=rcp}
C {lab_pin.sym} 880 440 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 440 0 0 {name=Rrn1
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1200 470 1200 490 {lab=rrn_1}
C {lab_wire.sym} 1200 480 1 0 {name=l132 lab=rrn_1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 520 0 0 {name=Rrn2
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1200 550 1200 570 {lab=rrn_2}
C {lab_wire.sym} 1200 560 1 0 {name=l133 lab=rrn_2}
N 1180 440 1180 520 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 600 0 0 {name=Rrn3
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1200 630 1200 650 {lab=rrn_3}
C {lab_wire.sym} 1200 640 1 0 {name=l134 lab=rrn_3}
N 1180 520 1180 600 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 680 0 0 {name=Rrn4
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1180 600 1180 680 {lab=vss}
N 1200 410 1200 390 {lab=rrn}
C {lab_pin.sym} 1200 390 1 0 {name=l135 lab=rrn}
N 1200 710 1200 730 {lab=vss}
C {lab_pin.sym} 1200 730 3 0 {name=l136 lab=vss}
C {lab_pin.sym} 1180 440 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 440 0 0 {name=Rrp4
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1500 470 1500 490 {lab=rrp_3}
C {lab_wire.sym} 1500 480 1 0 {name=l138 lab=rrp_3}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 520 0 0 {name=Rrp3
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1500 550 1500 570 {lab=rrp_2}
C {lab_wire.sym} 1500 560 1 0 {name=l139 lab=rrp_2}
N 1480 440 1480 520 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 600 0 0 {name=Rrp2
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1500 630 1500 650 {lab=rrp_1}
C {lab_wire.sym} 1500 640 1 0 {name=l140 lab=rrp_1}
N 1480 520 1480 600 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 680 0 0 {name=Rrp1
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1480 600 1480 680 {lab=vss}
N 1500 410 1500 390 {lab=vdd}
C {lab_pin.sym} 1500 390 1 0 {name=l141 lab=vdd}
N 1500 710 1500 730 {lab=rrp}
C {lab_pin.sym} 1500 730 3 0 {name=l142 lab=rrp}
C {lab_pin.sym} 1480 440 0 0 {name=l143 lab=vss}
T {Rn: 5 pieces, W=1.41 L=24.82 each, in series:
30.0 kohm at tt, 0.15 V at 5 uA.
L = (128.93 - 4 x 1.207) / 5} 40 340 0 0 0.2 0.2 {}
T {Rp: 10 pieces, W=1.41 L=24.82 each, in series:
60.0 kohm at tt, 0.25 V at 4.2 uA.
L = (259.11 - 9 x 1.207) / 10 = 24.825,
taken as Rn's piece} 340 340 0 0 0.2 0.2 {}
T {Rcn: 4 pieces, W=1.41 L=25.92 each,
in series: 25.0 kohm at tt.
L = (107.28 - 3 x 1.207) / 4} 640 340 0 0 0.2 0.2 {}
T {Rcp: 4 pieces, W=1.41 L=25.92 each,
in series: 25.0 kohm at tt.
L = (107.28 - 3 x 1.207) / 4} 940 340 0 0 0.2 0.2 {}
T {Rrn: 4 pieces, W=1.41 L=24.84 each,
in series: 24.0 kohm at tt.
L = (102.98 - 3 x 1.207) / 4} 1240 340 0 0 0.2 0.2 {}
T {Rrp: 4 pieces, W=1.41 L=24.84 each,
in series: 24.0 kohm at tt.
L = (102.98 - 3 x 1.207) / 4} 1540 340 0 0 0.2 0.2 {}
T {Resistor pieces. Every resistor but Rb is drawn folded, as equal straight pieces near Rb's length,
each piece its own device. The model puts a head of 345.8 ohm / (W + 0.156), 221 ohm at tt, and
0.247 um of extra body in every piece, together worth 1.207 um of body at tt (1.224 um at ss_cold,
1.187 um at ff_hot). Each added piece therefore takes 1.207 um off the summed length, which keeps
every resistor at its value at tt and within 0.09% of it at ss_cold and ff_hot. Split at the
old summed length, the same pieces would simulate 3.3 to 4.2% high.} -240 1320 0 0 0.25 0.25 {}
