v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 -20 40 -20 {}
L 4 20 20 40 20 {}
L 4 -20 -30 -20 30 {}
L 4 -20 -30 20 0 {}
L 4 -20 30 20 0 {}
L 4 20 0 20 -20 {}
L 4 20 0 20 20 {}
L 4 0 -40 0 -15 {}
L 4 0 15 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 37.5 -22.5 42.5 -17.5 {name=out dir=out}
B 5 37.5 17.5 42.5 22.5 {name=outb dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} 25 -45 0 0 0.2 0.2 {}
T {@symname} -40 35 0 0 0.2 0.2 {}
T {in} -37 -12 0 0 0.15 0.15 {}
T {out} 25 -32 0 0 0.15 0.15 {}
T {outb} 22 8 0 0 0.15 0.15 {}
T {vdd} 3 -38 0 0 0.15 0.15 {}
T {vss} 3 28 0 0 0.15 0.15 {}
