v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA main stage} -640 -620 0 0 0.5 0.5 {}
C {iopin.sym} -600 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -310 0 0 {name=p3 lab=inp}
C {ipin.sym} 300 -310 0 1 {name=p4 lab=inn}
C {opin.sym} -600 -170 0 1 {name=p5 lab=outp}
C {opin.sym} 600 -170 0 0 {name=p6 lab=outn}
C {ipin.sym} -260 50 0 0 {name=p7 lab=cmc}
C {ipin.sym} -300 -460 0 0 {name=p8 lab=vbp}
C {ipin.sym} -60 -150 0 0 {name=p9 lab=vbn}
C {ipin.sym} -520 -110 0 0 {name=p10 lab=gn1}
C {ipin.sym} 520 -110 0 1 {name=p11 lab=gn2}
C {ipin.sym} -520 -310 0 0 {name=p12 lab=gp1}
C {ipin.sym} 520 -310 0 1 {name=p13 lab=gp2}
C {opin.sym} -600 -40 0 1 {name=p14 lab=s1}
C {opin.sym} 600 -40 0 0 {name=p15 lab=s2}
C {opin.sym} -600 -370 0 1 {name=p16 lab=f1}
C {opin.sym} 600 -370 0 0 {name=p17 lab=f2}
N -600 -520 240 -520 {lab=vdd}
N -240 -520 -240 -490 {lab=vdd}
N 240 -520 240 -490 {lab=vdd}
N -600 160 460 160 {lab=vss}
N -460 80 -460 160 {lab=vss}
N -200 80 -200 160 {lab=vss}
N 0 -120 0 160 {lab=vss}
N 200 80 200 160 {lab=vss}
N 460 80 460 160 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -260 -460 0 0 {name=M3 L=0.5 W=539 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -300 -460 -280 -460 {lab=vbp}
N -240 -460 -200 -460 {lab=vdd}
C {lab_pin.sym} -200 -460 0 1 {name=l1 lab=vdd}
T {1.19 mA, 8% over the tail so f1 stays up
while slewing. Wide for low Vdsat so outp can
swing high at fast, hot, low supply} -230 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -460 0 1 {name=M4 L=0.5 W=539 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -460 0 1 {name=l2 lab=vbp}
N 200 -460 240 -460 {lab=vdd}
C {lab_pin.sym} 200 -460 0 0 {name=l3 lab=vdd}
T {matched to M3} 230 -420 0 1 0.2 0.2 {}
N -240 -430 -240 -370 {lab=f1}
N -240 -370 -240 -340 {lab=f1}
N -460 -370 -240 -370 {lab=f1}
N -600 -370 -460 -370 {lab=f1}
N -460 -370 -460 -340 {lab=f1}
N 240 -430 240 -370 {lab=f2}
N 240 -370 240 -340 {lab=f2}
N 240 -370 460 -370 {lab=f2}
N 460 -370 600 -370 {lab=f2}
N 460 -370 460 -340 {lab=f2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 -310 0 0 {name=M5 L=0.35 W=240 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -520 -310 -500 -310 {lab=gp1}
N -460 -310 -420 -310 {lab=vdd}
C {lab_pin.sym} -420 -310 0 1 {name=l4 lab=vdd}
T {lvt so the booster_p output
stays in its range at ss_cold.
Not widened, because in triode
(ss, 105 C, low passives) a
larger gate slows the recovery
of booster_p} -450 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -310 0 1 {name=M6 L=0.35 W=240 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 500 -310 520 -310 {lab=gp2}
N 420 -310 460 -310 {lab=vdd}
C {lab_pin.sym} 420 -310 0 0 {name=l5 lab=vdd}
T {matched to M5} 450 -270 0 1 0.2 0.2 {}
N -460 -280 -460 -170 {lab=outp}
N -460 -170 -460 -140 {lab=outp}
N -600 -170 -460 -170 {lab=outp}
N 460 -280 460 -170 {lab=outn}
N 460 -170 460 -140 {lab=outn}
N 460 -170 600 -170 {lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 -310 0 0 {name=M1 L=0.4 W=173 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -300 -310 -280 -310 {lab=inp}
N -240 -310 -200 -310 {lab=vss}
C {lab_pin.sym} -200 -310 0 1 {name=l6 lab=vss}
T {lvt keeps the tail saturated at 0.9 V input
common mode at ss_cold. gm/Id near 17 for
noise and GBW, 48 um2 for offset} -230 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -310 0 1 {name=M2 L=0.4 W=173 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 280 -310 300 -310 {lab=inn}
N 200 -310 240 -310 {lab=vss}
C {lab_pin.sym} 200 -310 0 0 {name=l7 lab=vss}
T {matched to M1} 230 -270 0 1 0.2 0.2 {}
N -240 -280 -240 -210 {lab=tail}
N -240 -210 0 -210 {lab=tail}
N 0 -210 240 -210 {lab=tail}
N 240 -210 240 -280 {lab=tail}
N 0 -210 0 -180 {lab=tail}
C {lab_wire.sym} -120 -210 0 0 {name=l8 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 -150 0 0 {name=Mt L=1 W=254 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -60 -150 -40 -150 {lab=vbn}
N 0 -150 40 -150 {lab=vss}
C {lab_pin.sym} 40 -150 0 1 {name=l9 lab=vss}
T {1.1 mA sets the slew current, which
holds the full-scale step under 20 ns
at ss_cold. Long L for flicker and
matching with the sinks} 10 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 -110 0 0 {name=M7 L=0.35 W=143 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -520 -110 -500 -110 {lab=gn1}
N -460 -110 -420 -110 {lab=vss}
C {lab_pin.sym} -420 -110 0 1 {name=l10 lab=vss}
T {640 uA, widened with its current
so the gate stays near 1.0 V
from booster_n} -450 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -110 0 1 {name=M8 L=0.35 W=143 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -110 520 -110 {lab=gn2}
N 420 -110 460 -110 {lab=vss}
C {lab_pin.sym} 420 -110 0 0 {name=l11 lab=vss}
T {matched to M7} 450 -70 0 1 0.2 0.2 {}
N -460 -80 -460 -40 {lab=s1}
N -460 -40 -460 -10 {lab=s1}
N -460 -10 -460 20 {lab=s1}
N -600 -40 -460 -40 {lab=s1}
N -460 -10 -200 -10 {lab=s1}
N -200 -10 -200 20 {lab=s1}
N 460 -80 460 -40 {lab=s2}
N 460 -40 460 -10 {lab=s2}
N 460 -10 460 20 {lab=s2}
N 460 -40 600 -40 {lab=s2}
N 200 -10 460 -10 {lab=s2}
N 200 -10 200 20 {lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} -480 50 0 0 {name=M9 L=1 W=94.2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 50 0 0 {name=l12 lab=vbn}
N -460 50 -420 50 {lab=vss}
C {lab_pin.sym} -420 50 0 1 {name=l13 lab=vss}
T {400 uA fixed, trimmed so that cmc
sits near vbn at tt. L=1 cuts the
flicker that dominated the noise
at L=0.5} -450 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 50 0 1 {name=M10 L=1 W=94.2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 50 0 1 {name=l14 lab=vbn}
N 420 50 460 50 {lab=vss}
C {lab_pin.sym} 420 50 0 0 {name=l15 lab=vss}
T {matched to M9} 450 90 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 50 0 0 {name=M11 L=1 W=58 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -260 50 -240 50 {lab=cmc}
N -200 50 -160 50 {lab=vss}
C {lab_pin.sym} -160 50 0 1 {name=l16 lab=vss}
T {240 uA set by the common-mode
feedback, L=1 as for M9. 58 um,
not 57.4, because 57 to 57.6 um
fails via1 enclosure in layout} -190 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 50 0 1 {name=M12 L=1 W=58 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 50 0 1 {name=l17 lab=cmc}
N 160 50 200 50 {lab=vss}
C {lab_pin.sym} 160 50 0 0 {name=l18 lab=vss}
T {matched to M11} 190 90 0 1 0.2 0.2 {}
