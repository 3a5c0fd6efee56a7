Decabo boosted amplifier DC gain

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board_linear.spice

* output placement through the Cs twins, with the AC drive for the gain
vsetp setp 0 dc 0.9 ac 0.5
vsetn setn 0 dc 0.9 ac -0.5

.control
set num_threads=1
setplot const
let gain_min = 1000
let gain_at_zero = 0

* the amplifier's own gain at 10 Hz over the output range
* The ratio of differential output to differential top-plate voltage is the open-loop
* gain whatever closes the loop, so the twins do not enter it.
foreach vod -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  let setp_v = 0.9 - $vod/2
  let setn_v = 0.9 + $vod/2
  alter vsetp dc = setp_v
  alter vsetn dc = setn_v
  op
  let vod_now = v(voutp) - v(voutn)
  let vod_error = abs(vod_now - $vod)
  if vod_error > 0.01
    echo "gain: the loop could not hold the output at $vod (it sits at $&vod_now)"
  end
  ac lin 1 10 10
  let gain_now = db(mag((v(voutp) - v(voutn))/(v(topp) - v(topn))))
  echo "vod $vod gain_db $&gain_now"
  if gain_now < const.gain_min
    let const.gain_min = gain_now
  end
end
setplot const
echo "min_gain_db = $&gain_min"

* operating point at +0.8 V, the stage bench's last sample
alter vsetp dc = 0.5
alter vsetn dc = 1.3
op
let out_cm_v = (v(voutp) + v(voutn))/2
let top_cm_v = (v(topp) + v(topn))/2
let cmc_v = v(cmy)
let gn1_v = v(ny1)
let gn2_v = v(ny2)
let gp1_v = v(py1)
let gp2_v = v(py2)
echo "out_cm_v = $&out_cm_v"
echo "top_cm_v = $&top_cm_v"
echo "cmc_v = $&cmc_v"
echo "gn1_v = $&gn1_v"
echo "gn2_v = $&gn2_v"
echo "gp1_v = $&gp1_v"
echo "gp2_v = $&gp2_v"
.endc
.end
