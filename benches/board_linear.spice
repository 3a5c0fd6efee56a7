* Decabo amplify-state board

* core on its schematic, with wire loads estimated from the extraction
.include $ROOT/spice/core_open.spice
.include $ROOT/benches/core_wires.spice

* supply, reference and clock levels through their source impedances
vsup vsupi 0 {vdd}
rsup vsupi vdd 1
vcmi vcmi 0 0.9
rvcm vcmi vcm 20
vp1 p1i 0 0
vp1e p1ei 0 0
vp2 p2i 0 {vdd}
rp1 p1i p1 50
rp1e p1ei p1e 50
rp2 p2i p2 50

* powered up
vpd pdi 0 0
rpd pdi pd 50

* inputs idle at vcm
rinp vcm vinp 100
rinn vcm vinn 100

* stage with its loops brought out
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 pd topp topn cmx cmy vbn
+ ox1 ox2 nx1 nx2 ny1 ny2 px1 px2 py1 py2 stage_open
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* loop probes
vmain1 ox1 voutp dc 0 ac 0
vmain2 ox2 voutn dc 0 ac 0
imain1 0 ox1 dc 0 ac 0
imain2 0 ox2 dc 0 ac 0
vbstn1 nx1 ny1 dc 0 ac 0
vbstn2 nx2 ny2 dc 0 ac 0
ibstn1 0 nx1 dc 0 ac 0
ibstn2 0 nx2 dc 0 ac 0
vbstp1 px1 py1 dc 0 ac 0
vbstp2 px2 py2 dc 0 ac 0
ibstp1 0 px1 dc 0 ac 0
ibstp2 0 px2 dc 0 ac 0
vcmfb cmx cmy dc 0 ac 0
icmfb 0 cmx dc 0 ac 0

* noiseless DC paths for the floating nodes
* 100 Mohm twins keep the DC feedback ratio of Cf and Cs. The Cs twins end on setp and
* setn, which the deck drives to place the output. ngspice's 1 pS junction gmin and the
* hot junction leakage move these nodes by under 1 mV through them.
rtwin_fp topp voutp 100meg noisy=0
rtwin_fn topn voutn 100meg noisy=0
rtwin_sp topp setp 100meg noisy=0
rtwin_sn topn setn 100meg noisy=0

* The control node takes the output common mode plus the level that the switched caps
* carry (vbn minus vcm), through 10 Mohm.
bcmlevel cmlevel 0 v = (v(voutp) + v(voutn))/2 + v(vbn) - v(vcm)
rcmlevel cmlevel cmy 10meg noisy=0
