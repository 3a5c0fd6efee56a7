Clock buffer edges

.include $ROOT/spice/stage.spice

* Power the buffer on its own source
* The switch bodies get a second source so that i(vdd) carries the buffer current alone.
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}

* Drive the clock through 50 ohm
vclk clk 0 pulse(0 {vdd} 5n 0.2n 0.2n 49.8n 100n)
rclk clk in 50

x1 in out outb vdd 0 clkbuf

* Load with the four P1 sampling switches onto 1 pF each
vmid mid 0 0.9
xs1 mid s1 out outb vdd_load 0 bootswitch w=sample_w nf=sample_nf
xs2 mid s2 out outb vdd_load 0 bootswitch w=sample_w nf=sample_nf
xs3 mid s3 out outb vdd_load 0 bootswitch w=sample_w nf=sample_nf
xs4 mid s4 out outb vdd_load 0 bootswitch w=sample_w nf=sample_nf
cs1 s1 0 1p
cs2 s2 0 1p
cs3 s3 0 1p
cs4 s4 0 1p

* Add the four common-mode feedback switches
xc1 mid c1 out outb vdd_load 0 tgate wn=1 wp=2 nfn=1 nfp=1
xc2 mid c2 out outb vdd_load 0 tgate wn=1 wp=2 nfn=1 nfp=1
xc3 mid c3 out outb vdd_load 0 tgate wn=1 wp=2 nfn=1 nfp=1
xc4 mid c4 out outb vdd_load 0 tgate wn=1 wp=2 nfn=1 nfp=1
cc1 c1 0 50f
cc2 c2 0 50f
cc3 c3 0 50f
cc4 c4 0 50f

* Estimated wire load per output
cwire_out out 0 30f
cwire_outb outb 0 30f

.control
set num_threads=1
tran 10p 200n 90n

* Set thresholds from the supply
let vhalf = 0.5 * v(vdd)[0]
let vlow = 0.1 * v(vdd)[0]
let vhigh = 0.9 * v(vdd)[0]

* Measure crossings on the second period
meas tran out_rise when v(out)=$&vhalf rise=1
meas tran outb_fall when v(outb)=$&vhalf fall=1
meas tran out_fall when v(out)=$&vhalf fall=1
meas tran outb_rise when v(outb)=$&vhalf rise=1
meas tran tr_out trig v(out) val=$&vlow rise=1 targ v(out) val=$&vhigh rise=1
meas tran tr_outb trig v(outb) val=$&vlow rise=1 targ v(outb) val=$&vhigh rise=1
meas tran tf_out trig v(out) val=$&vhigh fall=1 targ v(out) val=$&vlow fall=1
meas tran tf_outb trig v(outb) val=$&vhigh fall=1 targ v(outb) val=$&vlow fall=1

* Measure how far the outputs pass the rails
meas tran out_high max v(out) from=95n to=195n
meas tran outb_high max v(outb) from=95n to=195n
meas tran out_low min v(out) from=95n to=195n
meas tran outb_low min v(outb) from=95n to=195n

* Measure input charge on one rising edge and supply current over a period
meas tran q_in integ i(vclk) from=104n to=110n
meas tran i_vdd avg i(vdd) from=95n to=195n

* Report skew, the worst edges, input capacitance and current
let skew_rise = abs(out_rise - outb_fall) / 1n
let skew_fall = abs(out_fall - outb_rise) / 1n
let tr = max(tr_out, tr_outb) / 1n
let tf = max(tf_out, tf_outb) / 1n
let cin = abs(q_in) / v(vdd)[0] / 1f
let idd = abs(i_vdd) / 1u
let over = (max(out_high, outb_high) - v(vdd)[0]) / 1m
let under = -min(out_low, outb_low) / 1m
echo "overshoot_mv = $&over"
echo "undershoot_mv = $&under"
echo "skew_rise_ns = $&skew_rise"
echo "skew_fall_ns = $&skew_fall"
echo "tr_ns = $&tr"
echo "tf_ns = $&tf"
echo "cin_ff = $&cin"
echo "idd_ua = $&idd"
.endc

.end
