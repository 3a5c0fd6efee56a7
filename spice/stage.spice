* Decabo stage

* sampling switch and top-plate gate sizes
* The model's sampling deck sizes its switches and gate from these too.
.param sample_w=40 sample_nf=8
.param top_wn=10 top_wp=20 top_nfn=2 top_nfp=2

* Stage as the ADC sees it, on the drawn core
.subckt stage vdd vss vinp vinn voutp voutn vcm p1 p1e p2 pd
xring vdd vss vinp vinn voutp voutn vcm p1 p1e p2 pd topp topn csp csn cfp cfn cmc
+ vbp vbn vcn vcp vrefn vrefp stage_ring
xcore vdd vss topp topn voutp voutn csp csn cfp cfn cmc vbp vbn vcn vcp vrefn vrefp core
.ends stage

* Stage with its loops brought out in pairs, for the linear benches
* cmx drives and cmy is driven in the output common-mode loop; topp, topn and vbn are taps.
* The other pairs are those of core_open.
.subckt stage_open vdd vss vinp vinn voutp voutn vcm p1 p1e p2 pd topp topn cmx cmy vbn
+ ox1 ox2 nx1 nx2 ny1 ny2 px1 px2 py1 py2
xring vdd vss vinp vinn voutp voutn vcm p1 p1e p2 pd topp topn csp csn cfp cfn cmx
+ vbp vbn vcn vcp vrefn vrefp stage_ring
xcore vdd vss topp topn voutp voutn csp csn cfp cfn cmy vbp vbn vcn vcp vrefn vrefp
+ ox1 ox2 nx1 nx2 ny1 ny2 px1 px2 py1 py2 core_open
.ends stage_open

* Bias, clock drivers, switches and common-mode feedback around the core
.subckt stage_ring vdd vss vinp vinn voutp voutn vcm p1 p1e p2 pd topp topn csp csn cfp cfn cmc
+ vbp vbn vcn vcp vrefn vrefp

* bias
xbias vdd vss vbn vbp vcn vcp vrefn vrefp pd bias

* clock drivers
xk1 p1 p1t p1b vdd vss clkbuf
xk2 p1e p1et p1eb vdd vss clkbuf
xk3 p2 p2t p2b vdd vss clkbuf

* bootstrapped sampling switches, P1
xs1 vinp csp p1t p1b vdd vss bootswitch w=sample_w nf=sample_nf
xs2 vinp cfp p1t p1b vdd vss bootswitch w=sample_w nf=sample_nf
xs3 vinn csn p1t p1b vdd vss bootswitch w=sample_w nf=sample_nf
xs4 vinn cfn p1t p1b vdd vss bootswitch w=sample_w nf=sample_nf

* top plates to vcm and to each other, P1E
* The short keeps the amplifier's inputs equal while it runs open loop, so only its own
* offset drives the outputs during P1.
xe1 topp vcm p1et p1eb vdd vss tgate wn=top_wn wp=top_wp nfn=top_nfn nfp=top_nfp
xe2 topn vcm p1et p1eb vdd vss tgate wn=top_wn wp=top_wp nfn=top_nfn nfp=top_nfp
xe3 topp topn p1et p1eb vdd vss tgate wn=top_wn wp=top_wp nfn=top_nfn nfp=top_nfp

* flip-around, P2
xa1 csp vcm p2t p2b vdd vss tgate wn=40 wp=80 nfn=8 nfp=8
xa2 csn vcm p2t p2b vdd vss tgate wn=40 wp=80 nfn=8 nfp=8
xa3 cfp voutp p2t p2b vdd vss tgate wn=40 wp=80 nfn=8 nfp=8
xa4 cfn voutn p2t p2b vdd vss tgate wn=40 wp=80 nfn=8 nfp=8

* output common-mode feedback
xcm vdd vss voutp voutn cmc vcm vbn p1t p1b p2t p2b cmfb
.ends stage_ring
