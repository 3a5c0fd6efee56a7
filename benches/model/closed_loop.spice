Decabo amplify configuration, closed-loop response

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board_linear.spice

* outputs at the common mode
vsetp setp 0 0.9
vsetn setn 0 0.9

.control
set num_threads=1

* differential current into the amplifier's outputs
* The output follows Z/(1 + T) of it, flat at 1/(gm beta) up to the closed-loop poles.
alter imain1 acmag = 0.5
alter imain2 acmag = -0.5
ac dec 50 1k 10g
let closed_db = db(v(voutp) - v(voutn))
let feedback = mag((v(topp) - v(topn))/(v(voutp) - v(voutn)))
meas ac flat_db find closed_db at=1meg
let corner_db = flat_db - 3.0103
meas ac bandwidth_hz when closed_db=corner_db fall=1
meas ac beta find feedback at=1meg
echo "bandwidth_hz = $&bandwidth_hz"
echo "beta = $&beta"
.endc
.end
