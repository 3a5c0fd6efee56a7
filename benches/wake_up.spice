Decabo stage wake-up from power-down

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board.spice

* stage under test
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 pd stage

* supply and reference up from the start
vsup vsupi 0 {vdd}
vcmi vcmi 0 0.9

* powered down until 100 ns
vpd pdi 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)

* clocks held low while powered down, then 100 ns periods from the start of P1
vp1 p1i 0 pulse(0 {vdd} 100n 0.2n 0.2n 49.8n 100n)
vp1e p1ei 0 pulse(0 {vdd} 100n 0.2n 0.2n 48.8n 100n)
vp2 p2i 0 pulse(0 {vdd} 152n 0.2n 0.2n 45.8n 100n)

* +0.4 V differential input
vinp vinpi 0 1.1
vinn vinni 0 0.7

.options reltol=1e-4
.save v(voutp) v(voutn) v(p2) v(pd)

.control
set num_threads=1

* 5 us limit and 0.5 us of reads past it
tran 0.1n 5.6u 0 0.2n

* waveform for the settling of every sample
let vd = v(voutp) - v(voutn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.txt vd p2 pd
.endc
.end
