Decabo loop gains

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board_linear.spice

* outputs at the common mode
vsetp setp 0 0.9
vsetn setn 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* Tian's method at each break: one run with the series voltage probe, one with the
* shunt current probe, then T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)).
* Differential loops drive the two halves in antiphase and read half the difference;
* common-mode loops drive them in phase and read the mean.

* main, differential
alter vmain1 acmag = 1
alter vmain2 acmag = -1
ac dec 40 10k 10g
let probe_v = (v(ox1) - v(ox2))/2
let probe_i = (i(vmain1) - i(vmain2))/2
alter vmain1 acmag = 0
alter vmain2 acmag = 0
alter imain1 acmag = 1
alter imain2 acmag = -1
ac dec 40 10k 10g
let probe_v = (v(ox1) - v(ox2))/2
let probe_i = (i(vmain1) - i(vmain2))/2
alter imain1 acmag = 0
alter imain2 acmag = 0
let tian = 2*(ac1.probe_i*ac2.probe_v - ac1.probe_v*ac2.probe_i) + ac1.probe_v + ac2.probe_i
let loop_gain = -1/(1 - 1/tian)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
wrdata loop_main.txt loop_db loop_deg
meas ac ugf_main_hz when loop_db=0 fall=1
meas ac phase_main find loop_deg when loop_db=0 fall=1
let pm_main_deg = 180 + phase_main
echo "pm_main_deg = $&pm_main_deg"

* boost_n, differential
alter vbstn1 acmag = 1
alter vbstn2 acmag = -1
ac dec 40 10k 10g
let probe_v = (v(nx1) - v(nx2))/2
let probe_i = (i(vbstn1) - i(vbstn2))/2
alter vbstn1 acmag = 0
alter vbstn2 acmag = 0
alter ibstn1 acmag = 1
alter ibstn2 acmag = -1
ac dec 40 10k 10g
let probe_v = (v(nx1) - v(nx2))/2
let probe_i = (i(vbstn1) - i(vbstn2))/2
alter ibstn1 acmag = 0
alter ibstn2 acmag = 0
let tian = 2*(ac3.probe_i*ac4.probe_v - ac3.probe_v*ac4.probe_i) + ac3.probe_v + ac4.probe_i
let loop_gain = -1/(1 - 1/tian)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
wrdata loop_boost_n.txt loop_db loop_deg
meas ac ugf_boost_n_hz when loop_db=0 fall=1
meas ac phase_boost_n find loop_deg when loop_db=0 fall=1
let pm_boost_n_deg = 180 + phase_boost_n
echo "pm_boost_n_deg = $&pm_boost_n_deg"

* boost_p, differential
alter vbstp1 acmag = 1
alter vbstp2 acmag = -1
ac dec 40 10k 10g
let probe_v = (v(px1) - v(px2))/2
let probe_i = (i(vbstp1) - i(vbstp2))/2
alter vbstp1 acmag = 0
alter vbstp2 acmag = 0
alter ibstp1 acmag = 1
alter ibstp2 acmag = -1
ac dec 40 10k 10g
let probe_v = (v(px1) - v(px2))/2
let probe_i = (i(vbstp1) - i(vbstp2))/2
alter ibstp1 acmag = 0
alter ibstp2 acmag = 0
let tian = 2*(ac5.probe_i*ac6.probe_v - ac5.probe_v*ac6.probe_i) + ac5.probe_v + ac6.probe_i
let loop_gain = -1/(1 - 1/tian)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
wrdata loop_boost_p.txt loop_db loop_deg
meas ac ugf_boost_p_hz when loop_db=0 fall=1
meas ac phase_boost_p find loop_deg when loop_db=0 fall=1
let pm_boost_p_deg = 180 + phase_boost_p
echo "pm_boost_p_deg = $&pm_boost_p_deg"

* cmfb, single-ended
alter vcmfb acmag = 1
ac dec 40 10k 10g
let probe_v = v(cmx)
let probe_i = i(vcmfb)
alter vcmfb acmag = 0
alter icmfb acmag = 1
ac dec 40 10k 10g
let probe_v = v(cmx)
let probe_i = i(vcmfb)
alter icmfb acmag = 0
let tian = 2*(ac7.probe_i*ac8.probe_v - ac7.probe_v*ac8.probe_i) + ac7.probe_v + ac8.probe_i
let loop_gain = -1/(1 - 1/tian)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
wrdata loop_cmfb.txt loop_db loop_deg
meas ac ugf_cmfb_hz when loop_db=0 fall=1
meas ac phase_cmfb find loop_deg when loop_db=0 fall=1
let pm_cmfb_deg = 180 + phase_cmfb
echo "pm_cmfb_deg = $&pm_cmfb_deg"

* boost_n_cm, common mode
alter vbstn1 acmag = 1
alter vbstn2 acmag = 1
ac dec 40 10k 10g
let probe_v = (v(nx1) + v(nx2))/2
let probe_i = (i(vbstn1) + i(vbstn2))/2
alter vbstn1 acmag = 0
alter vbstn2 acmag = 0
alter ibstn1 acmag = 1
alter ibstn2 acmag = 1
ac dec 40 10k 10g
let probe_v = (v(nx1) + v(nx2))/2
let probe_i = (i(vbstn1) + i(vbstn2))/2
alter ibstn1 acmag = 0
alter ibstn2 acmag = 0
let tian = 2*(ac9.probe_i*ac10.probe_v - ac9.probe_v*ac10.probe_i) + ac9.probe_v + ac10.probe_i
let loop_gain = -1/(1 - 1/tian)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
wrdata loop_boost_n_cm.txt loop_db loop_deg
meas ac ugf_boost_n_cm_hz when loop_db=0 fall=1
meas ac phase_boost_n_cm find loop_deg when loop_db=0 fall=1
let pm_boost_n_cm_deg = 180 + phase_boost_n_cm
echo "pm_boost_n_cm_deg = $&pm_boost_n_cm_deg"

* boost_p_cm, common mode
alter vbstp1 acmag = 1
alter vbstp2 acmag = 1
ac dec 40 10k 10g
let probe_v = (v(px1) + v(px2))/2
let probe_i = (i(vbstp1) + i(vbstp2))/2
alter vbstp1 acmag = 0
alter vbstp2 acmag = 0
alter ibstp1 acmag = 1
alter ibstp2 acmag = 1
ac dec 40 10k 10g
let probe_v = (v(px1) + v(px2))/2
let probe_i = (i(vbstp1) + i(vbstp2))/2
alter ibstp1 acmag = 0
alter ibstp2 acmag = 0
let tian = 2*(ac11.probe_i*ac12.probe_v - ac11.probe_v*ac12.probe_i) + ac11.probe_v + ac12.probe_i
let loop_gain = -1/(1 - 1/tian)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
wrdata loop_boost_p_cm.txt loop_db loop_deg
meas ac ugf_boost_p_cm_hz when loop_db=0 fall=1
meas ac phase_boost_p_cm find loop_deg when loop_db=0 fall=1
let pm_boost_p_cm_deg = 180 + phase_boost_p_cm
echo "pm_boost_p_cm_deg = $&pm_boost_p_cm_deg"

.endc
.end
