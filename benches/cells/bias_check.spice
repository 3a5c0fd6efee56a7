Bias generator start-up and levels

* Ramp the supply through 1 ohm
.param tramp=1u
vsup vsupi 0 pwl(0 0 {tramp} {vdd})
rsup vsupi vdd 1

x1 vdd 0 vbn vbp vcn vcp vrefn vrefp pd bias

* Powered up; the last run holds pd high until 5 us
.param pdon=0
vpdwave pdwave 0 pwl(0 1 5u 1 5.01u 0)
bpd pd 0 v = {pdon} * v(vdd) * v(pdwave)

* Load vbn and vbp with 2 pF of gates, the rest with 0.1 pF
xcbn vbn 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xccn vcn 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xccp vcp vdd sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcrp vrefp vdd sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

.control
set num_threads=1

* Keep the reference and start-up device currents
save all @m.x1.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.xms1.msky130_fd_pr__pfet_01v8[id] @m.x1.xms4.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.xms5.msky130_fd_pr__nfet_01v8[id]

echo "bias_check: 1 us ramp"
tran 5n 10u

* Read the levels at the end
meas tran vbn_end find v(vbn) at=10u
meas tran vbp_end find v(vbp) at=10u
meas tran vcn_end find v(vcn) at=10u
meas tran vcp_end find v(vcp) at=10u
meas tran vrefn_end find v(vrefn) at=10u
meas tran vrefp_end find v(vrefp) at=10u

* Read the reference and start-up currents at the end
meas tran iref find @m.x1.xm1.msky130_fd_pr__nfet_01v8[id] at=10u
let istartup = abs(@m.x1.xms1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xms4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xms5.msky130_fd_pr__nfet_01v8[id])
meas tran startup find istartup at=10u

* Time vbn to 95 % of its final value
let vbn_95 = 0.95 * vbn_end
meas tran start when v(vbn)=$&vbn_95 rise=1

* Average the supply current over the last microsecond
meas tran idd avg i(vsup) from=9u to=10u

* Report the figures
let iref_ua = iref / 1u
let startup_ua = startup / 1u
let start_us = start / 1u
let idd_ua = -idd / 1u
echo "vbn = $&vbn_end"
echo "vbp = $&vbp_end"
echo "vcn = $&vcn_end"
echo "vcp = $&vcp_end"
echo "vrefn = $&vrefn_end"
echo "vrefp = $&vrefp_end"
echo "iref_ua = $&iref_ua"
echo "startup_ua = $&startup_ua"
echo "start_us = $&start_us"
echo "idd_ua = $&idd_ua"

* Carry the first vbn as a variable, because vectors do not outlive their plot
set vbn_first = "$&vbn_end"

* Repeat the start with a slow ramp
echo "bias_check: 10 us ramp"
alterparam tramp=10u
reset
tran 5n 30u
meas tran vbn_slow find v(vbn) at=30u
let slow_95 = 0.95 * vbn_slow
meas tran start_slow when v(vbn)=$&slow_95 rise=1
let start_slow_us = start_slow / 1u
let slow_shift_mv = abs(vbn_slow - $vbn_first) / 1m
echo "start_slow_us = $&start_slow_us"
echo "vbn_slow_shift_mv = $&slow_shift_mv"

* Repeat the start with a fast ramp
echo "bias_check: 0.1 us ramp"
alterparam tramp=0.1u
reset
tran 5n 10u
meas tran vbn_fast find v(vbn) at=10u
let fast_95 = 0.95 * vbn_fast
meas tran start_fast when v(vbn)=$&fast_95 rise=1
let start_fast_us = start_fast / 1u
let fast_shift_mv = abs(vbn_fast - $vbn_first) / 1m
echo "start_fast_us = $&start_fast_us"
echo "vbn_fast_shift_mv = $&fast_shift_mv"

* Power down through the ramp, then release at 5 us
echo "bias_check: power-down and release"
alterparam tramp=0.1u
alterparam pdon=1
reset
tran 5n 15u
meas tran idd_pd avg i(vsup) from=4u to=5u
meas tran vbn_pd find v(vbn) at=5u
meas tran vbp_pd find v(vbp) at=5u
meas tran vdd_pd find v(vdd) at=5u
meas tran vbn_wake find v(vbn) at=15u
let wake_95 = 0.95 * vbn_wake
meas tran wake when v(vbn)=$&wake_95 rise=1 td=5u
let pd_idd_ua = -idd_pd / 1u
let pd_vbn_mv = vbn_pd / 1m
let pd_vbp_mv = (vdd_pd - vbp_pd) / 1m
let wake_us = (wake - 5u) / 1u
let wake_shift_mv = abs(vbn_wake - $vbn_first) / 1m
echo "pd_idd_ua = $&pd_idd_ua"
echo "pd_vbn_mv = $&pd_vbn_mv"
echo "pd_vbp_mv = $&pd_vbp_mv"
echo "wake_us = $&wake_us"
echo "vbn_wake_shift_mv = $&wake_shift_mv"
.endc

.end
