v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @w=40 @nf=8 @symname w=@w nf=@nf"
template="name=x1 w=40 nf=8"
extra="w nf"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 20 -10 {}
L 4 0 -40 0 -10 {}
L 4 -20 -40 -20 -30 {}
L 4 20 -40 20 -30 {}
L 4 20 30 20 40 {}
L 4 -14 -4 -14 4 {}
L 4 -18 0 -10 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -22.5 -42.5 -17.5 -37.5 {name=clk dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=clkb dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {@symname} -40 -25 0 0 0.2 0.2 {}
T {n @w/@nf, boosted} -40 15 0 0 0.15 0.15 {}
T {a} -37 -12 0 0 0.15 0.15 {}
T {b} 32 -12 0 0 0.15 0.15 {}
T {clk} -30 -38 0 0 0.15 0.15 {}
T {clkb} 3 -38 0 0 0.15 0.15 {}
T {vdd} 23 -38 0 0 0.15 0.15 {}
T {vss} 23 28 0 0 0.15 0.15 {}
