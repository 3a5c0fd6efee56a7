v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 1120 0 1 {name=p2 lab=vss}
C {opin.sym} 2560 360 0 0 {name=p3 lab=vbn}
C {opin.sym} 4160 360 0 0 {name=p4 lab=vbp}
C {opin.sym} 3060 360 0 0 {name=p5 lab=vcn}
C {opin.sym} 4620 360 0 0 {name=p6 lab=vcp}
C {opin.sym} 3560 360 0 0 {name=p7 lab=vrefn}
C {opin.sym} 5120 360 0 0 {name=p8 lab=vrefp}
C {ipin.sym} 1800 1840 0 0 {name=p9 lab=pd}
T {Bias generator} -240 -1130 0 0 0.8 0.8 {}
T {Beta multiplier (M1, M2, Rb) with wide-swing cascoded mirrors. Each output is a
diode replica of the device it biases, fed by a mirror of the core current.
The currents therefore follow the constant-gm reference over corners.} -240 -1030 0 0 0.3 0.3 {}
P 3 5 -130 -560 2110 -560 2110 1200 -130 1200 -130 -560 {dash=12}
T {Constant-gm core} -100 -540 0 0 0.6 0.6 {}
T {M3 and M4 are regular Vt. With LVT the diode M4 leaves M4c in triode at ff_hot.
M1c, M2c, M6c, M10c and M12c are LVT while Mx is regular Vt. The Vt difference
keeps M1 and M2 out of triode at low current, which removes a stable state
near 0.2 uA that otherwise appears at ss_cold and 1.6 V.
ngspice picks the model bin from the total W, so every mirror device that sets
an output current is wider than 7 um, like M1 and M3.} 700 -540 0 0 0.25 0.25 {}
N 20 -400 20 -30 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=1 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 0 -20 120 {lab=}
T {regular Vt, moderate inversion} 140 -5 0 0 0.2 0.2 {}
N 20 30 20 210 {lab=p1}
C {lab_wire.sym} 20 70 1 0 {name=l1 lab=p1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=M3c L=0.5 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -20 240 -20 140 {lab=}
T {wide for a low Vdsat} 140 235 0 0 0.2 0.2 {}
N 20 270 20 450 {lab=nbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M1c L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 480 -20 570 {lab=}
T {LVT, see note} 140 475 0 0 0.2 0.2 {}
N 20 510 20 650 {lab=n1}
C {lab_wire.sym} 20 640 1 0 {name=l2 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M1 L=2 W=10 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 680 -20 590 {lab=}
T {L=2 for matching and low lambda} 140 675 0 0 0.2 0.2 {}
N 20 710 20 1120 {lab=vss}
N 20 360 -60 360 {lab=nbias}
N -60 360 -60 590 {lab=nbias}
N 20 0 110 0 {lab=vdd}
N 20 240 110 240 {lab=vdd}
N 110 -400 110 0 {lab=vdd}
N 110 0 110 240 {lab=vdd}
N 20 480 110 480 {lab=vss}
N 20 680 110 680 {lab=vss}
N 110 480 110 680 {lab=vss}
N 110 680 110 1120 {lab=vss}
N 460 -400 460 -30 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=M4 L=1 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 0 420 120 {lab=}
T {same as M3} 580 -5 0 0 0.2 0.2 {}
N 460 30 460 210 {lab=p2}
C {lab_wire.sym} 460 70 1 0 {name=l3 lab=p2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 240 0 0 {name=M4c L=0.5 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 240 420 140 {lab=}
T {same as M3c} 580 235 0 0 0.2 0.2 {}
N 460 270 460 450 {lab=pbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 480 0 0 {name=M2c L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 480 420 570 {lab=}
T {same as M1c} 580 475 0 0 0.2 0.2 {}
N 460 510 460 650 {lab=n2}
C {lab_wire.sym} 460 640 1 0 {name=l4 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 440 680 0 0 {name=M2 L=2 W=40 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 680 420 590 {lab=}
T {4x M1} 580 675 0 0 0.2 0.2 {}
N 460 360 400 360 {lab=pbias}
N 400 360 400 120 {lab=pbias}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 820 0 1 {name=Rb
L=26.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 460 710 460 790 {lab=rb}
C {lab_wire.sym} 460 760 1 0 {name=l5 lab=rb}
N 460 850 460 1120 {lab=vss}
N 480 820 550 820 {lab=vss}
T {W=1.41 L=26.82, 6.45 kohm at tt,
10 uA} 580 800 0 0 0.2 0.2 {}
N 460 0 550 0 {lab=vdd}
N 460 240 550 240 {lab=vdd}
N 550 -400 550 0 {lab=vdd}
N 550 0 550 240 {lab=vdd}
N 460 480 550 480 {lab=vss}
N 460 680 550 680 {lab=vss}
N 550 480 550 680 {lab=vss}
N 550 680 550 1120 {lab=vss}
N 900 -400 900 -30 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=M5 L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 860 0 860 120 {lab=}
T {half of M3} 1020 -5 0 0 0.2 0.2 {}
N 900 30 900 210 {lab=p5}
C {lab_wire.sym} 900 70 1 0 {name=l6 lab=p5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 240 0 0 {name=M5c L=0.5 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 860 240 860 140 {lab=}
T {half of M3c} 1020 235 0 0 0.2 0.2 {}
N 900 270 900 450 {lab=ncas}
C {sky130_fd_pr/nfet_01v8.sym} 880 480 0 0 {name=Mx L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 860 480 860 570 {lab=}
T {half of M1c, regular Vt} 1080 475 0 0 0.2 0.2 {}
N 860 480 860 420 {lab=}
N 860 420 900 420 {lab=}
N 900 510 900 620 {lab=rn}
C {lab_wire.sym} 900 550 1 0 {name=l7 lab=rn}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 650 0 0 {name=Rn1
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 750 0 0 {name=Rn2
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 850 0 0 {name=Rn3
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 950 0 0 {name=Rn4
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 1050 0 0 {name=Rn5
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 900 680 900 720 {lab=rn_1}
C {lab_wire.sym} 900 716 1 0 {name=l8 lab=rn_1}
N 900 780 900 820 {lab=rn_2}
C {lab_wire.sym} 900 816 1 0 {name=l9 lab=rn_2}
N 900 880 900 920 {lab=rn_3}
C {lab_wire.sym} 900 916 1 0 {name=l10 lab=rn_3}
N 900 980 900 1020 {lab=rn_4}
C {lab_wire.sym} 900 1016 1 0 {name=l11 lab=rn_4}
N 880 650 880 750 {lab=vss}
N 880 750 880 850 {lab=vss}
N 880 850 880 950 {lab=vss}
N 880 950 880 1050 {lab=vss}
N 900 1080 900 1120 {lab=vss}
N 880 1050 880 1120 {lab=vss}
T {Rn: 5 pieces, W=1.41 L=24.82 each, in series:
30.0 kohm at tt, 0.15 V at 5 uA.
L = (128.93 - 4 x 1.207) / 5} 1080 720 0 0 0.2 0.2 {}
N 900 0 990 0 {lab=vdd}
N 900 240 990 240 {lab=vdd}
N 990 -400 990 0 {lab=vdd}
N 990 0 990 240 {lab=vdd}
N 900 480 1060 480 {lab=vss}
N 1060 480 1060 1120 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 0 0 0 {name=Rp1
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 -100 0 0 {name=Rp2
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 -200 0 0 {name=Rp3
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1660 -30 1660 -70 {lab=rp_1}
C {lab_wire.sym} 1660 -34 1 0 {name=l12 lab=rp_1}
N 1660 -130 1660 -170 {lab=rp_2}
C {lab_wire.sym} 1660 -134 1 0 {name=l13 lab=rp_2}
N 1640 -200 1640 -100 {lab=vss}
N 1640 -100 1640 0 {lab=vss}
N 1660 -230 1660 -250 {lab=rp_3}
N 1660 -250 1490 -250 {lab=rp_3}
N 1490 -250 1490 -230 {lab=rp_3}
C {lab_wire.sym} 1590 -250 0 0 {name=l14 lab=rp_3}
C {sky130_fd_pr/res_high_po_1p41.sym} 1490 -200 2 1 {name=Rp4
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1490 -100 2 1 {name=Rp5
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1490 0 2 1 {name=Rp6
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1490 -170 1490 -130 {lab=rp_4}
C {lab_wire.sym} 1490 -134 1 0 {name=l15 lab=rp_4}
N 1490 -70 1490 -30 {lab=rp_5}
C {lab_wire.sym} 1490 -34 1 0 {name=l16 lab=rp_5}
N 1470 -200 1470 -100 {lab=vss}
N 1470 -100 1470 0 {lab=vss}
N 1490 30 1490 50 {lab=rp_6}
N 1490 50 1320 50 {lab=rp_6}
N 1320 50 1320 30 {lab=rp_6}
C {lab_wire.sym} 1420 50 0 0 {name=l17 lab=rp_6}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 0 0 0 {name=Rp7
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 -100 0 0 {name=Rp8
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 -200 0 0 {name=Rp9
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 -300 0 0 {name=Rp10
L=24.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1320 -30 1320 -70 {lab=rp_7}
C {lab_wire.sym} 1320 -34 1 0 {name=l18 lab=rp_7}
N 1320 -130 1320 -170 {lab=rp_8}
C {lab_wire.sym} 1320 -134 1 0 {name=l19 lab=rp_8}
N 1320 -230 1320 -270 {lab=rp_9}
C {lab_wire.sym} 1320 -234 1 0 {name=l20 lab=rp_9}
N 1300 -300 1300 -200 {lab=vss}
N 1300 -200 1300 -100 {lab=vss}
N 1300 -100 1300 0 {lab=vss}
N 1320 -330 1320 -400 {lab=vdd}
N 1300 0 1300 80 {lab=vss}
N 1470 0 1470 80 {lab=vss}
N 1640 0 1640 80 {lab=vss}
N 1300 80 1470 80 {lab=vss}
N 1470 80 1640 80 {lab=vss}
C {lab_pin.sym} 1300 80 0 0 {name=l21 lab=vss}
T {Rp: 10 pieces, W=1.41 L=24.82 each,
in series: 60.0 kohm at tt, 0.25 V at
4.2 uA. L = (259.11 - 9 x 1.207) / 10
= 24.825, taken as Rn's piece} 1010 -390 0 0 0.2 0.2 {}
N 1660 30 1660 210 {lab=rp}
C {lab_wire.sym} 1660 190 1 0 {name=l22 lab=rp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 240 0 0 {name=My L=0.5 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1620 240 1620 140 {lab=}
T {half of M3c} 1840 235 0 0 0.2 0.2 {}
N 1620 240 1620 300 {lab=}
N 1620 300 1660 300 {lab=}
N 1660 270 1660 450 {lab=pcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 480 0 0 {name=M6c L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1620 480 1620 570 {lab=}
T {half of M1c} 1840 475 0 0 0.2 0.2 {}
N 1660 510 1660 650 {lab=n6}
C {lab_wire.sym} 1660 640 1 0 {name=l23 lab=n6}
C {sky130_fd_pr/nfet_01v8.sym} 1640 680 0 0 {name=M6 L=2 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 680 1620 590 {lab=}
T {half of M1 in W,
4.2 uA (model bin)} 1840 675 0 0 0.2 0.2 {}
N 1660 710 1660 1120 {lab=vss}
N 1660 240 1820 240 {lab=vdd}
N 1820 -400 1820 240 {lab=vdd}
N 1660 480 1820 480 {lab=vss}
N 1660 680 1820 680 {lab=vss}
N 1820 480 1820 680 {lab=vss}
N 1820 680 1820 1120 {lab=vss}
N -20 120 3280 120 {lab=pbias}
C {lab_wire.sym} 200 120 0 0 {name=l24 lab=pbias}
N -20 140 3280 140 {lab=pcas}
C {lab_wire.sym} 260 140 0 0 {name=l25 lab=pcas}
N -20 570 4840 570 {lab=ncas}
C {lab_wire.sym} 200 570 0 0 {name=l26 lab=ncas}
N -60 590 4840 590 {lab=nbias}
C {lab_wire.sym} 260 590 0 0 {name=l27 lab=nbias}
P 3 5 2150 -560 5340 -560 5340 1200 2150 1200 2150 -560 {dash=12}
T {Bias lines} 2180 -540 0 0 0.6 0.6 {}
T {Resistor pieces. Every resistor but Rb is drawn folded, as equal straight pieces near Rb's length,
each piece its own device. The model puts a head of 345.8 ohm / (W + 0.156), 221 ohm at tt, and
0.247 um of extra body in every piece, together worth 1.207 um of body at tt (1.224 um at ss_cold,
1.187 um at ff_hot). Each added piece therefore takes 1.207 um off the summed length, which keeps
every resistor at its value at tt and within 0.09% of it at ss_cold and ff_hot. Split at the
old summed length, the same pieces would simulate 3.3 to 4.2% high.} 2900 -540 0 0 0.25 0.25 {}
N 2220 -400 2220 -30 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M7 L=1 W=168 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2180 0 2180 120 {lab=}
T {3.5x M3} 2340 -5 0 0 0.2 0.2 {}
N 2220 30 2220 210 {lab=p7}
C {lab_wire.sym} 2220 70 1 0 {name=l28 lab=p7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 240 0 0 {name=M7c L=0.5 W=84 nf=21 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2180 240 2180 140 {lab=}
T {3.5x M3c} 2340 235 0 0 0.2 0.2 {}
N 2220 270 2220 650 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 2200 680 0 0 {name=Mbn L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {OTA sink density,
4.375 uA/um at L=1} 2340 675 0 0 0.2 0.2 {}
N 2180 680 2180 620 {lab=}
N 2180 620 2220 620 {lab=}
N 2220 710 2220 1120 {lab=vss}
N 2220 0 2310 0 {lab=vdd}
N 2220 240 2310 240 {lab=vdd}
N 2310 -400 2310 0 {lab=vdd}
N 2310 0 2310 240 {lab=vdd}
N 2220 680 2310 680 {lab=vss}
N 2310 680 2310 1120 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 840 0 0 {name=Cbn model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2500 360 2500 810 {lab=vbn}
N 2500 870 2500 1120 {lab=vss}
T {about 1 pF
against kickback} 2620 820 0 0 0.2 0.2 {}
N 2220 360 2500 360 {lab=vbn}
N 2500 360 2560 360 {lab=vbn}
N 2820 -400 2820 -30 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M8 L=1 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2780 0 2780 120 {lab=}
T {1x M3} 2940 -5 0 0 0.2 0.2 {}
N 2820 30 2820 210 {lab=p8}
C {lab_wire.sym} 2820 70 1 0 {name=l29 lab=p8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 240 0 0 {name=M8c L=0.5 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2780 240 2780 140 {lab=}
T {1x M3c} 2940 235 0 0 0.2 0.2 {}
N 2820 270 2820 450 {lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=Mcn L=0.35 W=2.67 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {booster NMOS cascode replica} 3000 475 0 0 0.2 0.2 {}
N 2780 480 2780 420 {lab=}
N 2780 420 2820 420 {lab=}
N 2820 510 2820 620 {lab=rcn}
C {lab_wire.sym} 2820 550 1 0 {name=l30 lab=rcn}
C {sky130_fd_pr/res_high_po_1p41.sym} 2820 650 0 0 {name=Rcn1
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2820 750 0 0 {name=Rcn2
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2820 850 0 0 {name=Rcn3
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2820 950 0 0 {name=Rcn4
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 2820 680 2820 720 {lab=rcn_1}
C {lab_wire.sym} 2820 716 1 0 {name=l31 lab=rcn_1}
N 2820 780 2820 820 {lab=rcn_2}
C {lab_wire.sym} 2820 816 1 0 {name=l32 lab=rcn_2}
N 2820 880 2820 920 {lab=rcn_3}
C {lab_wire.sym} 2820 916 1 0 {name=l33 lab=rcn_3}
N 2800 650 2800 750 {lab=vss}
N 2800 750 2800 850 {lab=vss}
N 2800 850 2800 950 {lab=vss}
N 2820 980 2820 1120 {lab=vss}
N 2800 950 2800 1120 {lab=vss}
T {Rcn: 4 pieces, W=1.41 L=25.92 each,
in series: 25.0 kohm at tt.
L = (107.28 - 3 x 1.207) / 4} 3000 720 0 0 0.2 0.2 {}
N 2820 0 2910 0 {lab=vdd}
N 2820 240 2910 240 {lab=vdd}
N 2910 -400 2910 0 {lab=vdd}
N 2910 0 2910 240 {lab=vdd}
N 2820 480 2980 480 {lab=vss}
N 2980 480 2980 1120 {lab=vss}
N 2820 360 3060 360 {lab=vcn}
N 3320 -400 3320 -30 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M9 L=1 W=50.8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3280 0 3280 120 {lab=}
T {1.05x M3, trimmed in W} 3440 -5 0 0 0.2 0.2 {}
N 3320 30 3320 210 {lab=p9}
C {lab_wire.sym} 3320 70 1 0 {name=l34 lab=p9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 240 0 0 {name=M9c L=0.5 W=25.2 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3280 240 3280 140 {lab=}
T {1.05x M3c} 3440 235 0 0 0.2 0.2 {}
N 3320 270 3320 450 {lab=vrefn}
C {sky130_fd_pr/nfet_01v8.sym} 3300 480 0 0 {name=Mrefn L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {main NMOS cascode replica} 3500 475 0 0 0.2 0.2 {}
N 3280 480 3280 420 {lab=}
N 3280 420 3320 420 {lab=}
N 3320 510 3320 620 {lab=rrn}
C {lab_wire.sym} 3320 550 1 0 {name=l35 lab=rrn}
C {sky130_fd_pr/res_high_po_1p41.sym} 3320 650 0 0 {name=Rrn1
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3320 750 0 0 {name=Rrn2
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3320 850 0 0 {name=Rrn3
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3320 950 0 0 {name=Rrn4
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 3320 680 3320 720 {lab=rrn_1}
C {lab_wire.sym} 3320 716 1 0 {name=l36 lab=rrn_1}
N 3320 780 3320 820 {lab=rrn_2}
C {lab_wire.sym} 3320 816 1 0 {name=l37 lab=rrn_2}
N 3320 880 3320 920 {lab=rrn_3}
C {lab_wire.sym} 3320 916 1 0 {name=l38 lab=rrn_3}
N 3300 650 3300 750 {lab=vss}
N 3300 750 3300 850 {lab=vss}
N 3300 850 3300 950 {lab=vss}
N 3320 980 3320 1120 {lab=vss}
N 3300 950 3300 1120 {lab=vss}
T {Rrn: 4 pieces, W=1.41 L=24.84 each,
in series: 24.0 kohm at tt.
L = (102.98 - 3 x 1.207) / 4} 3500 720 0 0 0.2 0.2 {}
N 3320 0 3410 0 {lab=vdd}
N 3320 240 3410 240 {lab=vdd}
N 3410 -400 3410 0 {lab=vdd}
N 3410 0 3410 240 {lab=vdd}
N 3320 480 3480 480 {lab=vss}
N 3480 480 3480 1120 {lab=vss}
N 3320 360 3560 360 {lab=vrefn}
N 3820 -400 3820 -30 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=Mbp L=0.5 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {OTA source density,
2.43 uA/um} 3940 -5 0 0 0.2 0.2 {}
N 3780 0 3780 60 {lab=}
N 3780 60 3820 60 {lab=}
N 3820 30 3820 450 {lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 480 0 0 {name=M10c L=0.5 W=8.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3780 480 3780 570 {lab=}
T {same density as M1c} 3940 475 0 0 0.2 0.2 {}
N 3820 510 3820 650 {lab=n10}
C {lab_wire.sym} 3820 640 1 0 {name=l39 lab=n10}
C {sky130_fd_pr/nfet_01v8.sym} 3800 680 0 0 {name=M10 L=2 W=21.72 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3780 680 3780 590 {lab=}
T {2.19x M1, trimmed in W} 3940 675 0 0 0.2 0.2 {}
N 3820 710 3820 1120 {lab=vss}
N 3820 0 3910 0 {lab=vdd}
N 3910 -400 3910 0 {lab=vdd}
N 3820 480 3910 480 {lab=vss}
N 3820 680 3910 680 {lab=vss}
N 3910 480 3910 680 {lab=vss}
N 3910 680 3910 1120 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 200 2 1 {name=Cbp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 4100 230 4100 360 {lab=vbp}
N 4100 170 4100 -400 {lab=vdd}
T {about 1 pF
against kickback} 4220 180 0 0 0.2 0.2 {}
N 3820 360 4100 360 {lab=vbp}
N 4100 360 4160 360 {lab=vbp}
C {sky130_fd_pr/res_high_po_1p41.sym} 4380 0 0 0 {name=Rcp1
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4380 -100 0 0 {name=Rcp2
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4380 -200 0 0 {name=Rcp3
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4380 -300 0 0 {name=Rcp4
L=25.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 4380 -30 4380 -70 {lab=rcp_1}
C {lab_wire.sym} 4380 -34 1 0 {name=l40 lab=rcp_1}
N 4380 -130 4380 -170 {lab=rcp_2}
C {lab_wire.sym} 4380 -134 1 0 {name=l41 lab=rcp_2}
N 4380 -230 4380 -270 {lab=rcp_3}
C {lab_wire.sym} 4380 -234 1 0 {name=l42 lab=rcp_3}
N 4360 -300 4360 -200 {lab=vss}
N 4360 -200 4360 -100 {lab=vss}
N 4360 -100 4360 0 {lab=vss}
N 4380 -330 4380 -400 {lab=vdd}
N 4360 0 4360 50 {lab=vss}
C {lab_pin.sym} 4360 50 3 0 {name=l43 lab=vss}
T {Rcp: 4 pieces, W=1.41 L=25.92 each,
in series: 25.0 kohm at tt.
L = (107.28 - 3 x 1.207) / 4} 4560 -380 0 0 0.2 0.2 {}
N 4380 30 4380 210 {lab=rcp}
C {lab_wire.sym} 4380 190 1 0 {name=l44 lab=rcp}
C {sky130_fd_pr/pfet_01v8.sym} 4360 240 0 0 {name=Mcp L=0.35 W=5.33 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {booster PMOS cascode replica} 4560 235 0 0 0.2 0.2 {}
N 4340 240 4340 300 {lab=}
N 4340 300 4380 300 {lab=}
N 4380 270 4380 650 {lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 4360 680 0 0 {name=M11 L=2 W=9.76 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4340 680 4340 590 {lab=}
T {no cascode,
W trimmed for its Vds} 4560 675 0 0 0.2 0.2 {}
N 4380 710 4380 1120 {lab=vss}
N 4380 240 4540 240 {lab=vdd}
N 4540 -400 4540 240 {lab=vdd}
N 4380 680 4540 680 {lab=vss}
N 4540 680 4540 1120 {lab=vss}
N 4380 360 4620 360 {lab=vcp}
C {sky130_fd_pr/res_high_po_1p41.sym} 4880 0 0 0 {name=Rrp1
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4880 -100 0 0 {name=Rrp2
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4880 -200 0 0 {name=Rrp3
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4880 -300 0 0 {name=Rrp4
L=24.84
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 4880 -30 4880 -70 {lab=rrp_1}
C {lab_wire.sym} 4880 -34 1 0 {name=l45 lab=rrp_1}
N 4880 -130 4880 -170 {lab=rrp_2}
C {lab_wire.sym} 4880 -134 1 0 {name=l46 lab=rrp_2}
N 4880 -230 4880 -270 {lab=rrp_3}
C {lab_wire.sym} 4880 -234 1 0 {name=l47 lab=rrp_3}
N 4860 -300 4860 -200 {lab=vss}
N 4860 -200 4860 -100 {lab=vss}
N 4860 -100 4860 0 {lab=vss}
N 4880 -330 4880 -400 {lab=vdd}
N 4860 0 4860 50 {lab=vss}
C {lab_pin.sym} 4860 50 3 0 {name=l48 lab=vss}
T {Rrp: 4 pieces, W=1.41 L=24.84 each,
in series: 24.0 kohm at tt.
L = (102.98 - 3 x 1.207) / 4} 5060 -380 0 0 0.2 0.2 {}
N 4880 30 4880 210 {lab=rrp}
C {lab_wire.sym} 4880 190 1 0 {name=l49 lab=rrp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4860 240 0 0 {name=Mrefp L=0.35 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {main PMOS cascode replica,
2.19 uA/um} 5060 235 0 0 0.2 0.2 {}
N 4840 240 4840 300 {lab=}
N 4840 300 4880 300 {lab=}
N 4880 270 4880 450 {lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4860 480 0 0 {name=M12c L=0.5 W=4.2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 4840 480 4840 570 {lab=}
T {1.05x M1c} 5060 475 0 0 0.2 0.2 {}
N 4880 510 4880 650 {lab=n12}
C {lab_wire.sym} 4880 640 1 0 {name=l50 lab=n12}
C {sky130_fd_pr/nfet_01v8.sym} 4860 680 0 0 {name=M12 L=2 W=10.46 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4840 680 4840 590 {lab=}
T {1.05x M1, trimmed in W} 5060 675 0 0 0.2 0.2 {}
N 4880 710 4880 1120 {lab=vss}
N 4880 240 5040 240 {lab=vdd}
N 5040 -400 5040 240 {lab=vdd}
N 4880 480 5040 480 {lab=vss}
N 4880 680 5040 680 {lab=vss}
N 5040 480 5040 680 {lab=vss}
N 5040 680 5040 1120 {lab=vss}
N 4880 360 5120 360 {lab=vrefp}
N -240 -400 5380 -400 {lab=vdd}
N -240 1120 5380 1120 {lab=vss}
N -200 1120 -200 2060 {lab=vss}
N -200 2060 5380 2060 {lab=vss}
C {lab_pin.sym} -100 1400 0 0 {name=l51 lab=vdd}
P 3 5 -130 1240 1560 1240 1560 2160 -130 2160 -130 1240 {dash=12}
T {Start-up} -100 1260 0 0 0.6 0.6 {}
T {While ncas and vrefn are low, start is pulled up through MS1, MS6 and
MS2, and MS4 and MS5 pull pbias and pcas down. Once running, MS2 is
cut off and MS3 holds start at vss, so the branch draws only leakage.} 600 1480 0 0 0.25 0.25 {}
N 220 1400 220 1470 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MS1 L=20 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak, limits the start-up current} 340 1495 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1500 0 0 {name=l52 lab=vss}
N 220 1530 220 1630 {lab=feed}
C {lab_wire.sym} 220 1580 1 0 {name=l53 lab=feed}
C {sky130_fd_pr/pfet_01v8.sym} 200 1660 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off in power-down, minimum size} 340 1655 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1660 0 0 {name=l54 lab=pd}
N 220 1690 220 1790 {lab=pullup}
C {lab_wire.sym} 220 1740 1 0 {name=l55 lab=pullup}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1820 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {HVT, off once vrefn is up} 340 1815 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1820 0 0 {name=l56 lab=vrefn}
N 220 1500 310 1500 {lab=vdd}
N 220 1660 310 1660 {lab=vdd}
N 220 1820 310 1820 {lab=vdd}
N 310 1400 310 1500 {lab=vdd}
N 310 1500 310 1660 {lab=vdd}
N 310 1660 310 1820 {lab=vdd}
N 220 1850 220 1900 {lab=start}
N 220 1900 220 1950 {lab=start}
C {lab_wire.sym} 220 1930 1 0 {name=l57 lab=start}
C {sky130_fd_pr/nfet_01v8.sym} 200 1980 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, releases late} 340 1975 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1980 0 0 {name=l58 lab=ncas}
N 220 2010 220 2060 {lab=vss}
N 220 1980 310 1980 {lab=vss}
N 310 1980 310 2060 {lab=vss}
N 220 1900 1220 1900 {lab=start}
C {sky130_fd_pr/nfet_01v8.sym} 560 1980 0 0 {name=MS7 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds start low in power-down,
long for low leakage} 700 1975 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1980 0 0 {name=l59 lab=pd}
N 580 1900 580 1950 {lab=start}
N 580 2010 580 2060 {lab=vss}
N 580 1980 670 1980 {lab=vss}
N 670 1980 670 2060 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1980 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 880 1900 880 1980 {lab=start}
N 920 1950 920 1930 {lab=pbias}
N 920 1930 960 1930 {lab=pbias}
C {lab_pin.sym} 960 1930 2 0 {name=l60 lab=pbias}
N 920 2010 920 2060 {lab=vss}
N 920 1980 1010 1980 {lab=vss}
N 1010 1980 1010 2060 {lab=vss}
T {pulls pbias low} 1040 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1980 0 0 {name=MS5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 1900 1220 1980 {lab=start}
N 1260 1950 1260 1930 {lab=pcas}
N 1260 1930 1300 1930 {lab=pcas}
C {lab_pin.sym} 1300 1930 2 0 {name=l61 lab=pcas}
N 1260 2010 1260 2060 {lab=vss}
N 1260 1980 1350 1980 {lab=vss}
N 1350 1980 1350 2060 {lab=vss}
T {pulls pcas low} 1380 1975 0 0 0.2 0.2 {}
T {Power-down} 1770 1260 0 0 0.6 0.6 {}
T {While pd is high, pdb is low and the Mpd devices pull pcas, vbp, vcp and vrefp to vdd
and nbias, ncas, vbn, vcn and vrefn to vss, so every branch here and in the core has
a device held off. pbias floats, because every mirror on it feeds a cascode on pcas,
and a pull-up on it kept the operating point from converging at ss_cold. MS6 opens
the start-up supply and MS7 holds start at vss. When pd falls, the start-up branch
restarts the generator from zero current. The pull devices are minimum size, because
in power-down they only hold the lines against leakage (within 10 uV of their rails
at ff_hot, 105 C).} 1820 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1980 0 0 {name=Mpd_nbias L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1940 1840 1940 1980 {lab=pd}
N 1980 1950 1980 1930 {lab=nbias}
N 1980 1930 2020 1930 {lab=nbias}
C {lab_pin.sym} 2020 1930 2 0 {name=l62 lab=nbias}
N 1980 2010 1980 2060 {lab=vss}
N 1980 1980 2070 1980 {lab=vss}
N 2070 1980 2070 2060 {lab=vss}
T {minimum size, holds
nbias at vss} 2090 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1980 0 0 {name=Mpd_ncas L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 1840 2220 1980 {lab=pd}
N 2260 1950 2260 1930 {lab=ncas}
N 2260 1930 2300 1930 {lab=ncas}
C {lab_pin.sym} 2300 1930 2 0 {name=l63 lab=ncas}
N 2260 2010 2260 2060 {lab=vss}
N 2260 1980 2350 1980 {lab=vss}
N 2350 1980 2350 2060 {lab=vss}
T {minimum size, holds
ncas at vss} 2370 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1980 0 0 {name=Mpd_vbn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2500 1840 2500 1980 {lab=pd}
N 2540 1950 2540 1930 {lab=vbn}
N 2540 1930 2580 1930 {lab=vbn}
C {lab_pin.sym} 2580 1930 2 0 {name=l64 lab=vbn}
N 2540 2010 2540 2060 {lab=vss}
N 2540 1980 2630 1980 {lab=vss}
N 2630 1980 2630 2060 {lab=vss}
T {minimum size, holds
vbn at vss} 2650 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1980 0 0 {name=Mpd_vcn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2780 1840 2780 1980 {lab=pd}
N 2820 1950 2820 1930 {lab=vcn}
N 2820 1930 2860 1930 {lab=vcn}
C {lab_pin.sym} 2860 1930 2 0 {name=l65 lab=vcn}
N 2820 2010 2820 2060 {lab=vss}
N 2820 1980 2910 1980 {lab=vss}
N 2910 1980 2910 2060 {lab=vss}
T {minimum size, holds
vcn at vss} 2930 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 1980 0 0 {name=Mpd_vrefn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3060 1840 3060 1980 {lab=pd}
N 3100 1950 3100 1930 {lab=vrefn}
N 3100 1930 3140 1930 {lab=vrefn}
C {lab_pin.sym} 3140 1930 2 0 {name=l66 lab=vrefn}
N 3100 2010 3100 2060 {lab=vss}
N 3100 1980 3190 1980 {lab=vss}
N 3190 1980 3190 2060 {lab=vss}
T {minimum size, holds
vrefn at vss} 3210 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 1520 0 0 {name=Minvp L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 1980 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3400 1520 3400 1840 {lab=pd}
N 3400 1840 3400 1980 {lab=pd}
N 3440 1400 3440 1490 {lab=vdd}
N 3440 2010 3440 2060 {lab=vss}
N 3440 1550 3440 1620 {lab=pdb}
N 3440 1620 3440 1950 {lab=pdb}
C {lab_wire.sym} 3440 1760 1 0 {name=l67 lab=pdb}
N 3440 1520 3530 1520 {lab=vdd}
N 3530 1400 3530 1520 {lab=vdd}
N 3440 1980 3530 1980 {lab=vss}
N 3530 1980 3530 2060 {lab=vss}
T {drives gates only} 3550 1515 0 0 0.2 0.2 {}
T {minimum size} 3550 1975 0 0 0.2 0.2 {}
N 1800 1840 1940 1840 {lab=pd}
N 1940 1840 2220 1840 {lab=pd}
N 2220 1840 2500 1840 {lab=pd}
N 2500 1840 2780 1840 {lab=pd}
N 2780 1840 3060 1840 {lab=pd}
N 3060 1840 3400 1840 {lab=pd}
N 3440 1620 3760 1620 {lab=pdb}
N 3760 1620 4040 1620 {lab=pdb}
N 4040 1620 4320 1620 {lab=pdb}
N 4320 1620 4600 1620 {lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 3780 1520 0 0 {name=Mpd_pcas L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3760 1520 3760 1620 {lab=pdb}
N 3800 1400 3800 1490 {lab=vdd}
N 3800 1550 3800 1570 {lab=pcas}
N 3800 1570 3840 1570 {lab=pcas}
C {lab_pin.sym} 3840 1570 2 0 {name=l68 lab=pcas}
N 3800 1520 3890 1520 {lab=vdd}
N 3890 1400 3890 1520 {lab=vdd}
T {minimum size, holds
pcas at vdd} 3910 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4060 1520 0 0 {name=Mpd_vbp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4040 1520 4040 1620 {lab=pdb}
N 4080 1400 4080 1490 {lab=vdd}
N 4080 1550 4080 1570 {lab=vbp}
N 4080 1570 4120 1570 {lab=vbp}
C {lab_pin.sym} 4120 1570 2 0 {name=l69 lab=vbp}
N 4080 1520 4170 1520 {lab=vdd}
N 4170 1400 4170 1520 {lab=vdd}
T {minimum size, holds
vbp at vdd} 4190 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4340 1520 0 0 {name=Mpd_vcp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4320 1520 4320 1620 {lab=pdb}
N 4360 1400 4360 1490 {lab=vdd}
N 4360 1550 4360 1570 {lab=vcp}
N 4360 1570 4400 1570 {lab=vcp}
C {lab_pin.sym} 4400 1570 2 0 {name=l70 lab=vcp}
N 4360 1520 4450 1520 {lab=vdd}
N 4450 1400 4450 1520 {lab=vdd}
T {minimum size, holds
vcp at vdd} 4470 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 1520 0 0 {name=Mpd_vrefp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4600 1520 4600 1620 {lab=pdb}
N 4640 1400 4640 1490 {lab=vdd}
N 4640 1550 4640 1570 {lab=vrefp}
N 4640 1570 4680 1570 {lab=vrefp}
C {lab_pin.sym} 4680 1570 2 0 {name=l71 lab=vrefp}
N 4640 1520 4730 1520 {lab=vdd}
N 4730 1400 4730 1520 {lab=vdd}
T {minimum size, holds
vrefp at vdd} 4750 1510 0 0 0.2 0.2 {}
N -100 1400 4730 1400 {lab=vdd}
P 3 7 1640 1240 4980 1240 4980 1700 3660 1700 3660 2160 1640 2160 1640 1240 {dash=12}
P 3 5 3700 1740 5340 1740 5340 2160 3700 2160 3700 1740 {dash=12}
T {Estimated wire loads} 3730 1760 0 0 0.4 0.4 {}
C {capa.sym} 3820 1960 0 0 {name=Cwire_vbn m=1 value=20f}
C {lab_pin.sym} 3820 1880 1 0 {name=l72 lab=vbn}
N 3820 1880 3820 1930 {lab=vbn}
N 3820 1990 3820 2060 {lab=vss}
C {capa.sym} 4020 1960 0 0 {name=Cwire_vbp m=1 value=20f}
C {lab_pin.sym} 4020 1880 1 0 {name=l73 lab=vbp}
N 4020 1880 4020 1930 {lab=vbp}
N 4020 1990 4020 2060 {lab=vss}
C {capa.sym} 4220 1960 0 0 {name=Cwire_vcn m=1 value=20f}
C {lab_pin.sym} 4220 1880 1 0 {name=l74 lab=vcn}
N 4220 1880 4220 1930 {lab=vcn}
N 4220 1990 4220 2060 {lab=vss}
C {capa.sym} 4420 1960 0 0 {name=Cwire_vcp m=1 value=20f}
C {lab_pin.sym} 4420 1880 1 0 {name=l75 lab=vcp}
N 4420 1880 4420 1930 {lab=vcp}
N 4420 1990 4420 2060 {lab=vss}
C {capa.sym} 4620 1960 0 0 {name=Cwire_vrefn m=1 value=20f}
C {lab_pin.sym} 4620 1880 1 0 {name=l76 lab=vrefn}
N 4620 1880 4620 1930 {lab=vrefn}
N 4620 1990 4620 2060 {lab=vss}
C {capa.sym} 4820 1960 0 0 {name=Cwire_vrefp m=1 value=20f}
C {lab_pin.sym} 4820 1880 1 0 {name=l77 lab=vrefp}
N 4820 1880 4820 1930 {lab=vrefp}
N 4820 1990 4820 2060 {lab=vss}
