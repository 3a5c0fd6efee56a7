Bootstrapped sampling switch on-resistance and device stress

.include $ROOT/spice/stage.spice

* supply ramps from 0 in 1 us with the clocks running
* The switches have their own supply, so i(vcell) carries their current alone.
vsup vdd 0 pwl(0 0 1u {vdd})
vcell vcell 0 pwl(0 0 1u {vdd})
bramp ramp 0 v = v(vdd)/{vdd}

* clocks held low from 3.08 to 7.98 us, as in power-down
vrun run 0 pwl(0 1 3.08u 1 3.081u 0 7.98u 0 7.981u 1)
vq1 q1 0 pulse(1 0 50n 0.2n 0.2n 49.8n 100n)
vq2 q2 0 pulse(0 1 52n 0.2n 0.2n 45.8n 100n)
bp1 p1i 0 v = v(q1)*v(run)*v(vdd)
bp2 p2i 0 v = v(q2)*v(run)*v(vdd)
rp1 p1i p1 50
rp2 p2i p2 50
xk1 p1 p1t p1b vdd 0 clkbuf
xk2 p2 p2t p2b vdd 0 clkbuf

* estimated wire load per clock output, as in the clock buffer bench
cwire_p1t p1t 0 30f
cwire_p1b p1b 0 30f

* stress case: top of the input range, plate reset to 0.5 V in P2
bstress sourcei 0 v = 1.1*v(ramp)
rsource sourcei as 100
xs as bs p1t p1b vcell 0 bootswitch w=sample_w nf=sample_nf
xplate bs 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
breset resetref 0 v = 0.5*v(ramp)
xreset resetref bs p2t p2b vdd 0 tgate wn=40 wp=80 nfn=8 nfp=8

* on-resistance at five input levels, b held 1 mV above a
b07 a07 0 v = 0.7*v(ramp)
b08 a08 0 v = 0.8*v(ramp)
b09 a09 0 v = 0.9*v(ramp)
b10 a10 0 v = 1.0*v(ramp)
b11 a11 0 v = 1.1*v(ramp)
e07 r07 0 a07 0 1
e08 r08 0 a08 0 1
e09 r09 0 a09 0 1
e10 r10 0 a10 0 1
e11 r11 0 a11 0 1
vi07 b07 r07 1m
vi08 b08 r08 1m
vi09 b09 r09 1m
vi10 b10 r10 1m
vi11 b11 r11 1m
x07 a07 b07 p1t p1b vcell 0 bootswitch w=sample_w nf=sample_nf
x08 a08 b08 p1t p1b vcell 0 bootswitch w=sample_w nf=sample_nf
x09 a09 b09 p1t p1b vcell 0 bootswitch w=sample_w nf=sample_nf
x10 a10 b10 p1t p1b vcell 0 bootswitch w=sample_w nf=sample_nf
x11 a11 b11 p1t p1b vcell 0 bootswitch w=sample_w nf=sample_nf

.options reltol=1e-4
.save v(as) v(bs) v(vcell) v(p1t) v(p1b) v(xs.g) v(xs.x) v(xs.ct) v(xs.cb) v(xs.mid)
+ v(x09.ct) v(x09.cb) i(vcell) i(vi07) i(vi08) i(vi09) i(vi10) i(vi11)

.control
set num_threads=1
echo "bootswitch_check: 1 us ramp, power-down from 3.08 to 7.98 us"
tran 0.05n 9u 0 0.2n

* on-resistance averaged from 10 to 45 ns into P1
* Average each current over 35 ns of the on phase, because a single instant moved by up to
* 0.6 ohm between reruns.
echo "bootswitch_check: on-resistance at 0.7 to 1.1 V, mean over 10 to 45 ns into P1"
let ron_vec = vector(5)
let ron_resume_vec = vector(5)
meas tran i07 avg i(vi07) from=2.01u to=2.045u
meas tran i08 avg i(vi08) from=2.01u to=2.045u
meas tran i09 avg i(vi09) from=2.01u to=2.045u
meas tran i10 avg i(vi10) from=2.01u to=2.045u
meas tran i11 avg i(vi11) from=2.01u to=2.045u
meas tran j07 avg i(vi07) from=8.01u to=8.045u
meas tran j08 avg i(vi08) from=8.01u to=8.045u
meas tran j09 avg i(vi09) from=8.01u to=8.045u
meas tran j10 avg i(vi10) from=8.01u to=8.045u
meas tran j11 avg i(vi11) from=8.01u to=8.045u
meas tran k09 avg i(vi09) from=1.01u to=1.045u
let ron_vec[0] = 1m/abs(i07)
let ron_vec[1] = 1m/abs(i08)
let ron_vec[2] = 1m/abs(i09)
let ron_vec[3] = 1m/abs(i10)
let ron_vec[4] = 1m/abs(i11)
let ron_resume_vec[0] = 1m/abs(j07)
let ron_resume_vec[1] = 1m/abs(j08)
let ron_resume_vec[2] = 1m/abs(j09)
let ron_resume_vec[3] = 1m/abs(j10)
let ron_resume_vec[4] = 1m/abs(j11)
let ron_07 = ron_vec[0]
let ron_08 = ron_vec[1]
let ron_09 = ron_vec[2]
let ron_10 = ron_vec[3]
let ron_11 = ron_vec[4]
let ron_max = vecmax(ron_vec)
let ron_change = vecmax(ron_vec) - vecmin(ron_vec)
let ron_resume_max = vecmax(ron_resume_vec)
let ron_first = 1m/abs(k09)
echo "ron_07_ohm = $&ron_07"
echo "ron_08_ohm = $&ron_08"
echo "ron_09_ohm = $&ron_09"
echo "ron_10_ohm = $&ron_10"
echo "ron_11_ohm = $&ron_11"
echo "ron_max_ohm = $&ron_max"
echo "ron_change_ohm = $&ron_change"
echo "ron_resume_max_ohm = $&ron_resume_max"
echo "ron_first_ohm = $&ron_first"

* boost capacitor charge at the end of P2, before and after power-down
meas tran boost_run find v(x09.ct) at=2.099u
meas tran boost_low find v(x09.cb) at=2.099u
meas tran boost_pd find v(x09.ct) at=7.9u
let boost_v = boost_run - boost_low
echo "boost_v = $&boost_v"
echo "boost_pd_v = $&boost_pd"

* switch current from vdd while the clocks are held low
meas tran idd_pd avg i(vcell) from=5u to=7.5u
let idd_pd_na = abs(idd_pd)/1n
echo "idd_pd_na = $&idd_pd_na"

* peaks of the clocks and of the boosted nodes of xs over the whole run
echo "bootswitch_check: clock and boosted node peaks"
let p1t_peak = vecmax(v(p1t))
let p1t_low = vecmin(v(p1t))
let p1b_peak = vecmax(v(p1b))
let p1b_low = vecmin(v(p1b))
let g_peak = vecmax(v(xs.g))
let ct_peak = vecmax(v(xs.ct))
let x_peak = vecmax(v(xs.x))
let cb_peak = vecmax(v(xs.cb))
let cb_low = vecmin(v(xs.cb))
let mid_peak = vecmax(v(xs.mid))
echo "p1t_peak_v = $&p1t_peak"
echo "p1t_low_v = $&p1t_low"
echo "p1b_peak_v = $&p1b_peak"
echo "p1b_low_v = $&p1b_low"
echo "g_peak_v = $&g_peak"
echo "ct_peak_v = $&ct_peak"
echo "x_peak_v = $&x_peak"
echo "cb_peak_v = $&cb_peak"
echo "cb_low_v = $&cb_low"
echo "mid_peak_v = $&mid_peak"

* largest difference between the terminals of each device of xs over the whole run
echo "bootswitch_check: device stress"
define hi(p, q) (p + q + abs(p - q))/2
define lo(p, q) (p + q - abs(p - q))/2
let va = v(as)
let vb = v(bs)
let vg = v(xs.g)
let vx = v(xs.x)
let vct = v(xs.ct)
let vcb = v(xs.cb)
let vmid = v(xs.mid)
let vd = v(vcell)
let vclk = v(p1t)
let vclkb = v(p1b)
let v0 = 0*va
let stress = vector(9)
let stress[0] = hi(vecmax(hi(hi(va, vb), vg) - lo(lo(va, vb), vg)), vecmax(hi(va, vb) - lo(lo(va, vb), v0)))
let stress[1] = vecmax(hi(hi(va, vcb), vg) - lo(lo(va, vcb), vg))
let stress[2] = vecmax(hi(hi(vcb, vclkb), v0) - lo(lo(vcb, vclkb), v0))
let stress[3] = vecmax(hi(hi(vct, vg), vd) - lo(lo(vct, vg), vd))
let stress[4] = vecmax(hi(hi(vg, vx), vct) - lo(lo(vg, vx), vct))
let stress[5] = vecmax(hi(hi(vx, vclk), vcb) - lo(lo(vx, vclk), vcb))
let stress[6] = vecmax(hi(hi(vx, vg), vd) - lo(lo(vx, vg), vd))
let stress[7] = vecmax(hi(hi(vg, vd), vmid) - lo(lo(vg, vd), vmid))
let stress[8] = vecmax(hi(hi(vmid, vclkb), v0) - lo(lo(vmid, vclkb), v0))
let stress_c1 = vecmax(abs(vct - vcb))
let max_stress = hi(vecmax(stress), stress_c1)
let m1_gate_bulk = vecmax(vg)
let m1_gate_channel = vecmax(vg - lo(va, vb))
let stress_m1 = stress[0]
echo "m1_stress_v = $&stress_m1"
let stress_m2 = stress[1]
echo "m2_stress_v = $&stress_m2"
let stress_m3 = stress[2]
echo "m3_stress_v = $&stress_m3"
let stress_m4 = stress[3]
echo "m4_stress_v = $&stress_m4"
let stress_m5 = stress[4]
echo "m5_stress_v = $&stress_m5"
let stress_m6 = stress[5]
echo "m6_stress_v = $&stress_m6"
let stress_m7 = stress[6]
echo "m7_stress_v = $&stress_m7"
let stress_m8 = stress[7]
echo "m8_stress_v = $&stress_m8"
let stress_m9 = stress[8]
echo "m9_stress_v = $&stress_m9"
echo "c1_stress_v = $&stress_c1"
echo "max_stress_v = $&max_stress"
echo "m1_gate_bulk_v = $&m1_gate_bulk"
echo "m1_gate_channel_v = $&m1_gate_channel"
.endc

.end
