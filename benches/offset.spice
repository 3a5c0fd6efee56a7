Decabo stage offset

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board.spice

* stage under test
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 stage

* supply and reference
vsup vsupi 0 {vdd}
vcmi vcmi 0 0.9

* clocks, 100 ns period, starting inside P1
vp1 p1i 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vp1e p1ei 0 pulse({vdd} 0 49n 0.2n 0.2n 50.8n 100n)
vp2 p2i 0 pulse(0 {vdd} 52n 0.2n 0.2n 45.8n 100n)

* zero differential input
vinp vinpi 0 0.9
vinn vinni 0 0.9

* common-mode control starts near its settled level
.ic v(xdut.cmc)=0.77

.options reltol=1e-5
.save v(voutp) v(voutn) v(p2)

.control
set num_threads=1
tran 0.05n 500n 0 0.1n

* waveform for the sampled output
let vd = v(voutp) - v(voutn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata offset.txt vd p2
.endc
.end
