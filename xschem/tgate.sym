v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @wn=80 @wp=160 @nfn=16 @nfp=16 @symname wn=@wn wp=@wp nfn=@nfn nfp=@nfp"
template="name=x1 wn=80 wp=160 nfn=16 nfp=16"
extra="wn wp nfn nfp"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
L 4 20 -40 20 -30 {}
L 4 20 30 20 40 {}
A 4 0 14 4 0 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=en dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=enb dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {@symname} -40 -25 0 0 0.2 0.2 {}
T {n @wn/@nfn  p @wp/@nfp} -40 15 0 0 0.15 0.15 {}
T {a} -37 -12 0 0 0.15 0.15 {}
T {b} 32 -12 0 0 0.15 0.15 {}
T {en} 3 -38 0 0 0.15 0.15 {}
T {enb} 3 28 0 0 0.15 0.15 {}
T {vdd} 23 -38 0 0 0.15 0.15 {}
T {vss} 23 28 0 0 0.15 0.15 {}
