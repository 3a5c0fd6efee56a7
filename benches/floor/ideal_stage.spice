* Ideal stage for the numerical floor

.subckt stage_ideal vdd vss vinp vinn voutp voutn vcm p1 p1e p2

* ideal switches, 1 ohm on
sp1a vinp csp p1 vss swideal
sp1b vinp cfp p1 vss swideal
sp1c vinn csn p1 vss swideal
sp1d vinn cfn p1 vss swideal
se1 topp vcm p1e vss swideal
se2 topn vcm p1e vss swideal
se3 topp topn p1e vss swideal
sa1 csp vcm p2 vss swideal
sa2 csn vcm p2 vss swideal
sa3 cfp voutp p2 vss swideal
sa4 cfn voutn p2 vss swideal
.model swideal sw vt=0.9 vh=0 ron=1 roff=1e13

* Cs, Cf and Co as ideal capacitors
ccsp topp csp 1p
ccfp topp cfp 1p
ccsn topn csn 1p
ccfn topn cfn 1p
ccop voutp vss 2.5p
ccon voutn vss 2.5p

* one-pole amplifier, topp inverting for voutp, output common mode held at vcm
gop voutp vcm topp topn 4.25m
gon voutn vcm topn topp 4.25m
rop voutp vcm 23.5meg
ron voutn vcm 23.5meg
cinp topp vss 0.35p
cinn topn vss 0.35p
.ends stage_ideal
