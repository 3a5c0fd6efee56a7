Decabo stage offset

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board.spice

* stage under test
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 pd stage

* supply, reference and 100 ns clocks
.include $ROOT/benches/clocks.spice

* zero differential input
vinp vinpi 0 0.9
vinn vinni 0 0.9

* common-mode control starts near its settled level
* The run starts in P1, where the amplifier is open loop. Its outputs are held at vcm for the
* operating point, which otherwise failed on some mismatch seeds, and are released at t = 0.
.ic v(xdut.cmc)=0.77 v(voutp)=0.9 v(voutn)=0.9

* On the merged-finger core two seeds ran out of the default 100 operating-point iterations in
* gmin stepping and fell back to a transient operating point, which moved their offsets by 26 and
* 40 uV.
.options reltol=1e-4 itl1=500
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
