Decabo stage start-up

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board.spice

* stage under test
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 pd stage

* supply ramps from 0 in 1 us; the reference, input and clock levels follow it
vsup vsupi 0 pwl(0 0 1u {vdd})
bramp ramp 0 v = v(vsupi)/{vdd}
bvcm vcmi 0 v = 0.9*v(ramp)
bvinp vinpi 0 v = 1.1*v(ramp)
bvinn vinni 0 v = 0.7*v(ramp)

* powered up
vpd pdi 0 0

* clocks, 100 ns period, scaled by the ramp
vq1 q1 0 pulse(1 0 50n 0.2n 0.2n 49.8n 100n)
vq1e q1e 0 pulse(1 0 49n 0.2n 0.2n 50.8n 100n)
vq2 q2 0 pulse(0 1 52n 0.2n 0.2n 45.8n 100n)
bp1 p1i 0 v = v(q1)*v(vsupi)
bp1e p1ei 0 v = v(q1e)*v(vsupi)
bp2 p2i 0 v = v(q2)*v(vsupi)

.options reltol=1e-4
.save v(voutp) v(voutn) v(p2)

.control
set num_threads=1

* 5 us limit and 0.6 us of reads past it
* A stage that never starts reports the run's length, so the run must outlast the limit.
tran 0.1n 5.6u 0 0.2n uic

* waveform for the settling of every sample
let vd = v(voutp) - v(voutn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.txt vd p2
.endc
.end
