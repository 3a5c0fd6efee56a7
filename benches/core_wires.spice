* Decabo core wire loads for the linear benches

.subckt core_wires vss inp inn outp outn csp csn cfp cfn f1 f2 s1 s2 gn1 gn2 gp1 gp2

* Couplings across the array
ccsp inp csp 51.4f
ccfp inp cfp 50.9f
ccsn inn csn 51.1f
ccfn inn cfn 50.9f
cin inp inn 14.1f
cout outp outn 8.7f

* Loads to ground
cinp inp vss 43.9f
cinn inn vss 43.9f
coutp outp vss 254.8f
coutn outn vss 262.7f
cf1 f1 vss 284.8f
cf2 f2 vss 278.8f
cs1 s1 vss 126.3f
cs2 s2 vss 123.4f
cgn1 gn1 vss 55.8f
cgn2 gn2 vss 55.4f
cgp1 gp1 vss 66.6f
cgp2 gp2 vss 66.2f
.ends core_wires
