* Decabo core

* Core as drawn: amplifier, both boosters and the capacitor array
.subckt core vdd vss inp inn outp outn csp csn cfp cfn cmc vbp vbn vcn vcp vrefn vrefp
xota vdd vss inp inn outp outn cmc vbp vbn gn1 gn2 gp1 gp2 s1 s2 f1 f2 ota_main
xbn vdd vss s1 s2 gn1 gn2 gn1 gn2 vbp vbn vcn vcp vrefn booster_n
xbp vdd vss f1 f2 gp1 gp2 gp1 gp2 vbp vbn vcn vcp vrefp booster_p
xarray vss inp inn outp outn csp csn cfp cfn core_array
.ends core

* Capacitor array
.subckt core_array vss inp inn outp outn csp csn cfp cfn

* Cs, p half: 4 units of 250 fF, top plate on the amplifier input
xcsp1 inp csp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsp2 inp csp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsp3 inp csp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsp4 inp csp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* Cf, p half
xcfp1 inp cfp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcfp2 inp cfp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcfp3 inp cfp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcfp4 inp cfp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* Cs, n half
xcsn1 inn csn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsn2 inn csn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsn3 inn csn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsn4 inn csn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* Cf, n half
xcfn1 inn cfn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcfn2 inn cfn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcfn3 inn cfn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcfn4 inn cfn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* Co, 10 units (2.5 pF) a side
* It sets the amplify-phase noise bandwidth, so the kT/C-like amplifier noise stays under budget.
xcop1 outp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcop2 outp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcop3 outp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcop4 outp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcop5 outp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcop6 outp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcop7 outp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcop8 outp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcop9 outp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcop10 outp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcon1 outn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcon2 outn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcon3 outn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcon4 outn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcon5 outn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcon6 outn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcon7 outn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcon8 outn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcon9 outn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcon10 outn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
.ends core_array
