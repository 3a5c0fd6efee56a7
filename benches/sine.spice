Decabo stage coherent sine

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board.spice

* stage under test
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 pd stage

* common-mode control and outputs start near their settled levels
* The run starts in P1 with the amplifier open loop. Its outputs are held at vcm for the
* operating point, so the CMFB sense caps start with their settled charge and no start-up
* tail reaches the measured samples.
.ic v(xdut.cmc)=0.77 v(voutp)=0.9 v(voutn)=0.9

* 7 cycles in 64 samples
* The SFDR sweep sets cycles for each run, and signoff's value follows this default.
.param cycles=7
.param fin={cycles*10meg/64}
.include $ROOT/benches/sine_input.spice
.include $ROOT/benches/sine_drive.spice
.end
