Decabo stack headroom

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board_linear.spice

* output placement through the Cs twins
vsetp setp 0 0.9
vsetn setn 0 0.9

.control
set num_threads=1

* vds - vdsat of every stack device, in mV, at both swing ends
* Devices of the p half (m3, m5, m7, m9, m11) sit on voutp, so _hi is their high end and _lo
* their low end; m4, m6, m8, m10 are the n half. Booster outputs ny (booster_n) and py
* (booster_p) are printed beside the margins of their output cascodes.

* output at +0.8 V
alter vsetp dc = 0.5
alter vsetn dc = 1.3
op
let m3_hi_mv = 1e3*(abs(@m.xdut.xcore.xota.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
echo "m3_hi_mv = $&m3_hi_mv"
let m5_hi_mv = 1e3*(abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m5_hi_mv = $&m5_hi_mv"
let m1_hi_mv = 1e3*(abs(@m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "m1_hi_mv = $&m1_hi_mv"
let m7_hi_mv = 1e3*(abs(@m.xdut.xcore.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m7_hi_mv = $&m7_hi_mv"
let m9_hi_mv = 1e3*(abs(@m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m9_hi_mv = $&m9_hi_mv"
let m11_hi_mv = 1e3*(abs(@m.xdut.xcore.xota.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m11_hi_mv = $&m11_hi_mv"
let mt_hi_mv = 1e3*(abs(@m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mt_hi_mv = $&mt_hi_mv"
let m4_hi_mv = 1e3*(abs(@m.xdut.xcore.xota.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
echo "m4_hi_mv = $&m4_hi_mv"
let m6_hi_mv = 1e3*(abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m6_hi_mv = $&m6_hi_mv"
let m8_hi_mv = 1e3*(abs(@m.xdut.xcore.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m8_hi_mv = $&m8_hi_mv"
let m10_hi_mv = 1e3*(abs(@m.xdut.xcore.xota.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m10_hi_mv = $&m10_hi_mv"
let bn_mt_hi_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bn_mt_hi_mv = $&bn_mt_hi_mv"
let bn_mi1_hi_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmi1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xbn.xmi1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "bn_mi1_hi_mv = $&bn_mi1_hi_mv"
let bn_mk1_hi_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmk1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmk1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bn_mk1_hi_mv = $&bn_mk1_hi_mv"
let bn_mcn1_hi_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmcn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmcn1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bn_mcn1_hi_mv = $&bn_mcn1_hi_mv"
let bn_mcp1_hi_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmcp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmcp1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bn_mcp1_hi_mv = $&bn_mcp1_hi_mv"
let bn_mu1_hi_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmu1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmu1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bn_mu1_hi_mv = $&bn_mu1_hi_mv"
let bn_mcn2_hi_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmcn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmcn2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bn_mcn2_hi_mv = $&bn_mcn2_hi_mv"
let bn_mcp2_hi_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmcp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmcp2.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bn_mcp2_hi_mv = $&bn_mcp2_hi_mv"
let bp_mk1_hi_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmk1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmk1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bp_mk1_hi_mv = $&bp_mk1_hi_mv"
let bp_mcp1_hi_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmcp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmcp1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bp_mcp1_hi_mv = $&bp_mcp1_hi_mv"
let bp_mcn1_hi_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmcn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmcn1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bp_mcn1_hi_mv = $&bp_mcn1_hi_mv"
let bp_mi1_hi_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmi1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmi1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bp_mi1_hi_mv = $&bp_mi1_hi_mv"
let bp_mt_hi_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bp_mt_hi_mv = $&bp_mt_hi_mv"
let bp_mu1_hi_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmu1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmu1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bp_mu1_hi_mv = $&bp_mu1_hi_mv"
let bp_mcp2_hi_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmcp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmcp2.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bp_mcp2_hi_mv = $&bp_mcp2_hi_mv"
let bp_mcn2_hi_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmcn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmcn2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bp_mcn2_hi_mv = $&bp_mcn2_hi_mv"
echo "ny1_hi_v = $&v(ny1)"
echo "ny2_hi_v = $&v(ny2)"
echo "py1_hi_v = $&v(py1)"
echo "py2_hi_v = $&v(py2)"

* output at -0.8 V
alter vsetp dc = 1.3
alter vsetn dc = 0.5
op
let m3_lo_mv = 1e3*(abs(@m.xdut.xcore.xota.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
echo "m3_lo_mv = $&m3_lo_mv"
let m5_lo_mv = 1e3*(abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m5_lo_mv = $&m5_lo_mv"
let m1_lo_mv = 1e3*(abs(@m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "m1_lo_mv = $&m1_lo_mv"
let m7_lo_mv = 1e3*(abs(@m.xdut.xcore.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m7_lo_mv = $&m7_lo_mv"
let m9_lo_mv = 1e3*(abs(@m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m9_lo_mv = $&m9_lo_mv"
let m11_lo_mv = 1e3*(abs(@m.xdut.xcore.xota.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m11_lo_mv = $&m11_lo_mv"
let mt_lo_mv = 1e3*(abs(@m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mt_lo_mv = $&mt_lo_mv"
let m4_lo_mv = 1e3*(abs(@m.xdut.xcore.xota.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
echo "m4_lo_mv = $&m4_lo_mv"
let m6_lo_mv = 1e3*(abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m6_lo_mv = $&m6_lo_mv"
let m8_lo_mv = 1e3*(abs(@m.xdut.xcore.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m8_lo_mv = $&m8_lo_mv"
let m10_lo_mv = 1e3*(abs(@m.xdut.xcore.xota.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m10_lo_mv = $&m10_lo_mv"
let bn_mt_lo_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bn_mt_lo_mv = $&bn_mt_lo_mv"
let bn_mi1_lo_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmi1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xbn.xmi1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "bn_mi1_lo_mv = $&bn_mi1_lo_mv"
let bn_mk1_lo_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmk1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmk1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bn_mk1_lo_mv = $&bn_mk1_lo_mv"
let bn_mcn1_lo_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmcn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmcn1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bn_mcn1_lo_mv = $&bn_mcn1_lo_mv"
let bn_mcp1_lo_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmcp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmcp1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bn_mcp1_lo_mv = $&bn_mcp1_lo_mv"
let bn_mu1_lo_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmu1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmu1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bn_mu1_lo_mv = $&bn_mu1_lo_mv"
let bn_mcn2_lo_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmcn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmcn2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bn_mcn2_lo_mv = $&bn_mcn2_lo_mv"
let bn_mcp2_lo_mv = 1e3*(abs(@m.xdut.xcore.xbn.xmcp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbn.xmcp2.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bn_mcp2_lo_mv = $&bn_mcp2_lo_mv"
let bp_mk1_lo_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmk1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmk1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bp_mk1_lo_mv = $&bp_mk1_lo_mv"
let bp_mcp1_lo_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmcp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmcp1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bp_mcp1_lo_mv = $&bp_mcp1_lo_mv"
let bp_mcn1_lo_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmcn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmcn1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bp_mcn1_lo_mv = $&bp_mcn1_lo_mv"
let bp_mi1_lo_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmi1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmi1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bp_mi1_lo_mv = $&bp_mi1_lo_mv"
let bp_mt_lo_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bp_mt_lo_mv = $&bp_mt_lo_mv"
let bp_mu1_lo_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmu1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmu1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bp_mu1_lo_mv = $&bp_mu1_lo_mv"
let bp_mcp2_lo_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmcp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmcp2.msky130_fd_pr__pfet_01v8[vdsat]))
echo "bp_mcp2_lo_mv = $&bp_mcp2_lo_mv"
let bp_mcn2_lo_mv = 1e3*(abs(@m.xdut.xcore.xbp.xmcn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbp.xmcn2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "bp_mcn2_lo_mv = $&bp_mcn2_lo_mv"
echo "ny1_lo_v = $&v(ny1)"
echo "ny2_lo_v = $&v(ny2)"
echo "py1_lo_v = $&v(py1)"
echo "py2_lo_v = $&v(py2)"

.endc
.end
