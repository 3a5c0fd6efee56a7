* Decabo core wire loads for the linear benches

* The linear benches run the core on its schematic, which has no wiring. These lumped loads
* stand in for it, estimated from the extraction of the drawn core.
.subckt core_wires vss inp inn outp outn f1 f2 s1 s2 gn1 gn2 gp1 gp2
cinp inp vss 30f
cinn inn vss 30f
coutp outp vss 80f
coutn outn vss 80f
cf1 f1 vss 15f
cf2 f2 vss 15f
cs1 s1 vss 10f
cs2 s2 vss 10f
cgn1 gn1 vss 10f
cgn2 gn2 vss 10f
cgp1 gp1 vss 10f
cgp2 gp2 vss 10f
.ends core_wires
